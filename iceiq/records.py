"""Writes the model records of a signoff sim run into doc/records.md, with their plots.

python3 -m iceiq.records irr|twotone RUN_FOLDER COMMAND_STATUS "COMMAND"
"""

import sys
from pathlib import Path

import numpy as np

from . import MeasurementError
from .ngspice import ROOT, figures
from .results import replace_between_markers

CORNERS = ("tt", "slow_cold", "fast_hot")
BENCHES = {"irr": "record_irr", "twotone": "record_twotone"}
RECORDS = ROOT / "doc" / "records.md"
TEMPS = (("m40", -40), ("27", 27), ("85", 85))
LEVELS_MV = ("5", "10", "20", "40", "80")


def corner_logs(folder, bench):
    logs = {}
    for corner in CORNERS:
        path = Path(folder) / "spec" / bench / corner / "command.log"
        if not path.is_file():
            raise MeasurementError(f"{path}: missing")
        logs[corner] = path.read_text()
    return logs


def irr_table(logs):
    lines = ["| Corner | Temperature | " + " | ".join(f"{code:03b}" for code in range(8)) + " |",
             "|---|---|" + "---|" * 8]
    values = {}
    for corner, log in logs.items():
        found = figures(log)
        for label, temp in TEMPS:
            row = []
            for code in range(8):
                name = f"irr_{label}_c{code}"
                if name not in found:
                    raise MeasurementError(f"{corner}: no {name} in the record")
                row.append(found[name])
            values[(corner, temp)] = row
            lines.append(f"| {corner} | {temp} C | " + " | ".join(f"{value:.1f}" for value in row) + " |")
    return "\n".join(lines), values


def plot_irr(values, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    styles = {"tt": "-", "slow_cold": "--", "fast_hot": ":"}
    colours = {-40: "tab:blue", 27: "tab:green", 85: "tab:red"}
    for (corner, temp), row in values.items():
        axes.plot(range(8), row, styles[corner], color=colours[temp], marker="o", markersize=3,
                  label=f"{corner}, {temp} C")
    axes.axhline(35, color="black", linewidth=0.8)
    axes.set_xticks(range(8), [f"{code:03b}" for code in range(8)])
    axes.set_xlabel("trim code")
    axes.set_ylabel("image rejection (dB)")
    axes.set_title("Behavioural model, image rejection at 1.625 MHz", fontsize=10)
    axes.legend(fontsize=6, ncol=3)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def twotone_table(logs):
    lines = ["| Corner | Level per tone at the source (mV peak) | IM3 (dBc) | IIP3 per tone at the pins (mV peak) |", "|---|---|---|---|"]
    for corner, log in logs.items():
        found = figures(log)
        for level in LEVELS_MV:
            im3 = found.get(f"im3_dbc_{level}mv")
            iip3 = found.get(f"iip3_mv_{level}mv")
            if im3 is None or iip3 is None:
                raise MeasurementError(f"{corner}: no two-tone figures at {level} mV")
            lines.append(f"| {corner} | {level.replace('p', '.')} | {im3:.1f} | {iip3:.0f} |")
    return "\n".join(lines)


def plot_twotone(folder, path, level="80"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    source = Path(folder) / "spec" / "record_twotone" / "tt" / f"twotone_{level}mV_spectrum.txt"
    if not source.is_file():
        raise MeasurementError(f"{source}: missing")
    data = np.loadtxt(source)
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    level_db = 20 * np.log10(np.maximum(data[:, 1], 1e-12))
    axes.vlines(data[:, 0] / 1e6, -160, level_db, linewidth=0.6)
    axes.set_xlim(0.5, 2.8)
    axes.set_ylim(-160, 0)
    axes.set_xlabel("complex output frequency (MHz), bins 25 kHz apart")
    axes.set_ylabel("amplitude (dBV)")
    axes.set_title(f"Behavioural model at tt, two tones of {level} mV peak at the source", fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def error_lines(path):
    """The last error lines of a command.log, for the record of a failed run."""
    if not path.is_file():
        return f"no {path.name}"
    tail = [line for line in path.read_text().splitlines() if "failed" in line or "rror" in line]
    return "; ".join(tail[-3:]) or "no error line in command.log"


def failure_lines(folder, bench):
    return "\n".join(f"- {corner}: " + error_lines(Path(folder) / "spec" / bench / corner / "command.log")
                     for corner in CORNERS)


def replace_section(text, name, body):
    return replace_between_markers(text, body + "\n", str(RECORDS),
                                   f"<!-- record {name}: generated -->",
                                   f"<!-- end of record {name} -->")


def main():
    if len(sys.argv) != 5 or sys.argv[1] not in BENCHES:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    kind, folder, status, command = sys.argv[1], sys.argv[2], int(sys.argv[3]), sys.argv[4]
    bench = BENCHES[kind]
    header = (f"Generated by `python3 -m iceiq.records {kind}` from the run of `{command}` "
              f"(exit status {status}).")
    try:
        logs = corner_logs(folder, bench)
        if kind == "irr":
            table, values = irr_table(logs)
            plot_irr(values, ROOT / "doc" / "record_irr.png")
        else:
            table = twotone_table(logs)
            plot_twotone(folder, ROOT / "doc" / "record_twotone.png")
        body = f"{header}\n\n{table}"
    except MeasurementError as error:
        body = f"{header}\n\nThe record failed: {error}.\n\n{failure_lines(folder, bench)}"
        status = status or 1
    RECORDS.write_text(replace_section(RECORDS.read_text(), kind, body))
    print(body)
    return status


if __name__ == "__main__":
    sys.exit(main())

"""Table of results from the figures that signoff leaves in spec/values.csv.

python3 -m iceiq.results --run TEXT [--values CSV ...] [--write FILE ...] CONFIG ... prints one
Markdown table for the rows of every configuration, or puts it between the marker lines of each
FILE. Min and Max run over the corners and mismatch samples. Typ is the judged (worst) figure at
tt, or the median of the samples at tt for a row that has only samples."""

import argparse
import csv
import fnmatch
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import MeasurementError

TYPICAL = "tt"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
START_MARKER = "<!-- results table: generated -->"
END_MARKER = "<!-- end of results table -->"
HEADINGS = ("Row", "Limit", "Min", "Typ", "Max", "Unit", "Source", "Status")
SOURCE_NOTE = ("values.csv labels a figure \"schematic\" as soon as any cell of its bench is on the "
               "schematic, so Source is taken from the configuration, and \"extracted core\" marks a "
               "bench that simulates the drawn core from its extraction.")


@dataclass
class Configuration:
    path: Path
    name: str
    rows: list
    corners: list
    benches: dict
    drawn_cells: set


@dataclass
class Figure:
    corner: str
    sample: int | None
    value: float
    counted: int = 0


@dataclass
class Result:
    row: str
    limit: str
    minimum: float | None
    typical: float | None
    maximum: float | None
    unit: str
    source: str
    status: str


# configuration

def read_toml(path, root, seen=()):
    """The configuration with its includes, lists concatenated and tables merged."""
    path = Path(path)
    if path.resolve() in seen:
        raise MeasurementError(f"{path}: included twice")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None

    includes = data.pop("include", [])
    if isinstance(includes, str):
        includes = [includes]
    merged = {}
    for include in includes:
        merge(merged, read_toml(Path(root) / include, root, seen + (path.resolve(),)))
    merge(merged, data)
    return merged


def merge(into, data):
    for key, value in data.items():
        if isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into.get(key), dict):
            into[key] = {**into[key], **value}
        else:
            into[key] = value


def as_list(value):
    if value is None:
        return []
    return [value] if isinstance(value, str) else list(value)


def load_configuration(path, root="."):
    data = read_toml(path, root)
    name = data.get("name", Path(path).stem)
    for variable, value in data.get("vars", {}).items():
        name = name.replace(f"${variable}", str(value))

    drawn = {cell["name"] for cell in data.get("cell", []) if "layout" in cell}
    library = data.get("library", {})
    if "layout" in library:
        drawn.update(as_list(library.get("cells")))

    return Configuration(path=Path(path), name=name, rows=data.get("spec", []),
                         corners=[corner["name"] for corner in data.get("corner", [])],
                         benches={bench["name"]: bench for bench in data.get("bench", [])},
                         drawn_cells=drawn)


def source(configuration, figure):
    bench, _, quantity = figure.partition(".")
    held = as_list(configuration.benches.get(bench, {}).get("cell"))
    netlist = "extracted core" if set(held) & configuration.drawn_cells else "schematic"
    if quantity == "model_error_db":
        return f"model against {netlist}"
    if bench.startswith("model_") or quantity.startswith("model_"):
        return "model"
    return netlist


# figures

def parse_where(where, path, number):
    """Corner, sample number and the count behind a statistic, from signoff's point names."""
    point, _, statistic = where.partition(", ")
    words = point.split()
    if not words:
        raise MeasurementError(f"{path}:{number}: empty where")
    sample = None
    if "sample" in words:
        position = words.index("sample")
        try:
            sample = int(words[position + 1])
        except (IndexError, ValueError):
            raise MeasurementError(f"{path}:{number}: unparsed sample in {where!r}") from None
    counted = re.search(r"\bof (\d+) samples$", statistic)
    return words[0], sample, int(counted.group(1)) if counted else 0


def read_values(path):
    """Figures of every row, in the order of the file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != COLUMNS:
        raise MeasurementError(f"{path}: header is not {','.join(COLUMNS)}")

    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        row, where, text, unit, _ = fields
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: value {text} is not finite")
        corner, sample, counted = parse_where(where, path, number)
        values.setdefault(row, {"unit": unit, "figures": []})
        if values[row]["unit"] != unit:
            raise MeasurementError(f"{path}:{number}: unit {unit!r} differs from "
                                   f"{values[row]['unit']!r} earlier in the file")
        values[row]["figures"].append(Figure(corner, sample, value, counted))
    return values


def read_pending(path):
    """Keys and reasons of signoff/pending, in order."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    pending = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        pending.append((key, reason.strip()))
    return pending


def first_clause(reason):
    return re.split(r"[,;:]\s|\s\(|\s-\s", reason, maxsplit=1)[0].strip()


# judgement

def limit_words(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        if low == -high:
            words = f"within {high:g}"
        else:
            words = f"{low:g} to {high:g}"
    elif low is not None:
        words = f"at least {low:g}"
    elif high is not None:
        words = f"at most {high:g}"
    else:
        return "none"
    return f"{words} {unit}".strip()


def margin(row, value):
    """Distance inside the nearer limit, negative outside; None without a limit."""
    distances = []
    if row.get("min") is not None:
        distances.append(value - row["min"])
    if row.get("max") is not None:
        distances.append(row["max"] - value)
    return min(distances) if distances else None


def worst(row, values):
    if margin(row, values[0]) is None:
        return max(values, key=abs)
    return min(values, key=lambda value: margin(row, value))


def typical(row, figures):
    nominal = [figure.value for figure in figures
               if figure.corner == TYPICAL and figure.sample is None]
    if nominal:
        return worst(row, nominal)
    samples = [figure.value for figure in figures if figure.corner == TYPICAL]
    return statistics.median(samples) if samples else None


def missing(row, configuration, figures):
    """What the figures lack against the row's corners or samples, in words."""
    if row.get("samples"):
        drawn = {(figure.corner, figure.sample) for figure in figures if figure.sample is not None}
        count = max([len(drawn)] + [figure.counted for figure in figures])
        if count < row["samples"]:
            return f"{count} of {row['samples']} samples"
        return ""
    corners = row.get("corners") or configuration.corners
    found = {figure.corner for figure in figures}
    absent = [corner for corner in corners if corner not in found]
    return f"no value at {', '.join(absent)}" if absent else ""


def judge(configuration, row, values, pending):
    name = row["name"]
    figures = values.get(name, {}).get("figures", [])
    unit = row.get("unit", "")
    if figures and values[name]["unit"] not in ("", unit):
        raise MeasurementError(f"{configuration.name}: row {name} is in {values[name]['unit']!r}, "
                               f"the configuration says {unit!r}")

    key = f"{configuration.name}:spec:{name}"
    reasons = [reason for pattern, reason in pending if fnmatch.fnmatchcase(key, pattern)]
    numbers = [figure.value for figure in figures]
    if reasons:
        status = f"pending: {first_clause(reasons[0])}"
    elif not figures:
        status = "not run"
    else:
        margins = [margin(row, value) for value in numbers]
        if margins[0] is None:
            status = "measured"
        else:
            status = "met" if min(margins) >= 0 else "not met"
        gap = missing(row, configuration, figures)
        if gap:
            status = f"not met, {gap}"
    if row.get("stretch") and not reasons:
        status = f"{status} (stretch)"

    return Result(row=name, limit=limit_words(row),
                  minimum=min(numbers) if numbers else None,
                  typical=typical(row, figures) if figures else None,
                  maximum=max(numbers) if numbers else None,
                  unit=unit, source=source(configuration, row["figure"]), status=status)


def results(configurations, value_paths, pending):
    table = []
    for configuration, path in zip(configurations, value_paths):
        values = read_values(path)
        unknown = sorted(set(values) - {row["name"] for row in configuration.rows})
        if unknown:
            raise MeasurementError(f"{path}: rows {', '.join(unknown)} are not in "
                                   f"{configuration.path}")
        table.extend(judge(configuration, row, values, pending) for row in configuration.rows)
    return table


# text

def engineering(value):
    """Four significant digits; outside 0.001 to 10000 with an exponent that is a multiple of 3."""
    if value is None:
        return ""
    if value == 0:
        return "0"
    if 1e-3 <= abs(value) < 1e4:
        return f"{value:.4g}"
    exponent = 3 * math.floor(math.floor(math.log10(abs(value))) / 3)
    mantissa = value / 10 ** exponent if exponent >= 0 else value * 10 ** -exponent
    mantissa = round(mantissa, 3 - math.floor(math.log10(abs(mantissa))))
    if abs(mantissa) >= 1000:
        exponent += 3
        mantissa /= 1000
    digits = math.floor(math.log10(abs(mantissa))) + 1
    text = f"{mantissa:.{4 - digits}f}"
    if 4 - digits > max(0, 3 - digits) and text.endswith("0"):
        text = text[:-1]
    text = text.rstrip(".")
    return f"{text}e{exponent}" if exponent else text


def markdown(table, command, run):
    lines = [f"This table is generated by `{command}` from the figures of one run ({run}). "
             + SOURCE_NOTE, ""]
    lines.append("| " + " | ".join(HEADINGS) + " |")
    lines.append("|" + "---|" * len(HEADINGS))
    for result in table:
        cells = (result.row, result.limit, engineering(result.minimum),
                 engineering(result.typical), engineering(result.maximum), result.unit,
                 result.source, result.status)
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def replace_between_markers(text, table, name="text", start_marker=START_MARKER,
                            end_marker=END_MARKER):
    lines = text.splitlines(keepends=True)
    starts = [number for number, line in enumerate(lines) if line.strip() == start_marker]
    ends = [number for number, line in enumerate(lines) if line.strip() == end_marker]
    if len(starts) != 1 or len(ends) != 1:
        raise ValueError(f"{name}: needs exactly one line {start_marker} and one line "
                         f"{end_marker}, found {len(starts)} and {len(ends)}")
    start, end = starts[0], ends[0]
    if end < start:
        raise ValueError(f"{name}: {end_marker} comes before {start_marker}")
    ending = "" if lines[start].endswith("\n") else "\n"
    return "".join(lines[:start + 1]) + ending + table + "".join(lines[end:])


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m iceiq.results")
    parser.add_argument("--run", required=True, help="the run that the figures come from")
    parser.add_argument("--values", action="append", default=[],
                        help="values.csv of each configuration, in the same order")
    parser.add_argument("--write", action="append", default=[],
                        help="file whose marked table is replaced")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("configs", nargs="+")
    options = parser.parse_args(arguments)
    if options.values and len(options.values) != len(options.configs):
        parser.error(f"{len(options.values)} --values for {len(options.configs)} configurations")

    try:
        configurations = [load_configuration(path) for path in options.configs]
        value_paths = options.values or [Path("build/signoff") / configuration.name / "spec" /
                                         "values.csv" for configuration in configurations]
        table = results(configurations, value_paths, read_pending(options.pending))
        text = markdown(table, "python3 -m iceiq.results " + " ".join(options.configs), options.run)

        # every file is checked before any is written
        updated = {}
        for path in options.write:
            path = Path(path)
            if not path.is_file():
                raise MeasurementError(f"{path}: missing")
            updated[path] = replace_between_markers(path.read_text(), text, str(path))
    except ValueError as error:
        print(f"results failed: {error}", file=sys.stderr)
        return 1

    for path, content in updated.items():
        path.write_text(content)
        print(f"wrote the results table into {path}")
    if not options.write:
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

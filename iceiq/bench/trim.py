"""Trim bench: code chosen at 27 C, centre error at the corner temperature.

python3 -m iceiq.bench.trim, started by signoff once per corner."""

import sys

from .. import MeasurementError
from ..ngspice import Run
from ..trim import DEFAULT_CODE, centre_frequency, error_pct, worst_held_error_pct
from .filter_ac import code_sweeps, production_trim


def main():
    try:
        run = Run.from_environment()
        trimmed = production_trim(run)
        sweeps = code_sweeps(run, run.header, "corner")
        use_centres = {code: centre_frequency(*sweep) for code, sweep in sweeps.items()}
        held = error_pct(use_centres[trimmed.code])
        untrimmed = error_pct(use_centres[DEFAULT_CODE])
        worst = worst_held_error_pct(trimmed.centres, use_centres)
    except MeasurementError as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1

    print(f"code {trimmed.code:03b} chosen at 27 C, residue there {trimmed.error_pct:+.2f} %")
    for code in sorted(use_centres):
        print(f"  code {code:03b}: centre {use_centres[code] / 1e6:.4f} MHz "
              f"at {run.temp:g} C")
    print(f"centre_error_pct = {held:.3f}")
    print(f"centre_untrimmed_pct = {untrimmed:.3f}")
    print("worst part in the trim range, code chosen at 27 C and held:")
    print(f"held_worst_pct = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Phase margins and in-place GBW from the stability deck's loop-gain tables.

python3 -m iceiq.bench.stability_post, run by signoff after the stability deck."""

import os
import sys
from pathlib import Path

from .. import MeasurementError
from ..loop import phase_margin
from ..table import read_table

AMPLIFIERS = ("1i", "1q", "2i", "2q")
CODES = ("000", "111")
MODES = (("180", "pm_diff_deg"), ("0", "pm_cm_deg"))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    lines = []
    try:
        for code in CODES:
            for amplifier in AMPLIFIERS:
                for mode, figure in MODES:
                    path = folder / f"loop_{amplifier}_{mode}_{code}.txt"
                    table = read_table(path, ("frequency", "loop"))
                    try:
                        margin, crossover = phase_margin(table["frequency"].real, table["loop"])
                    except MeasurementError as error:
                        raise MeasurementError(f"{path.name}: {error}") from None
                    lines.append(f"ota {amplifier} code {code} {mode}: unity gain at "
                                 f"{crossover / 1e6:.1f} MHz")
                    lines.append(f"{figure} = {margin:.2f}")
                    if mode == "180":
                        lines.append(f"gbw_mhz = {crossover / 1e6:.2f}")
    except MeasurementError as error:
        print(f"stability post failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

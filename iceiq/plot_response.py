"""Filter response of every trim code, drawn from a trim bench run folder.

python3 -m iceiq.plot_response RUN_FOLDER OUTPUT.png reads the eight 27 C sweeps that the trim
bench leaves in RUN_FOLDER and draws abs(H) against frequency, with the centre of each code."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import LOW_IF_HZ, MeasurementError
from .trim import CODES, centre_frequency, read_sweep


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m iceiq.plot_response RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = Path(arguments[0]), Path(arguments[1])
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    try:
        for code in CODES:
            frequency, response = read_sweep(folder / f"trim_27C_{code}.txt")
            centre = centre_frequency(frequency, response)
            axes.plot(frequency / 1e6, 20 * np.log10(np.abs(response)), linewidth=1,
                      label=f"{code:03b}: {centre / 1e6:.3f} MHz")
    except (MeasurementError, OSError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    axes.axvline(LOW_IF_HZ / 1e6, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("frequency (MHz), I and Q driven in quadrature")
    axes.set_ylabel("abs(H) (dB)")
    axes.set_title(f"filter response per trim code, {folder.name}, 27 C", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, title="code: centre", title_fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

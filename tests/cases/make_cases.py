"""Writes the sweep files of the trim tests that are not typed in by hand.

python3 tests/cases/make_cases.py, from the project root."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
HEADER = "frequency v(i) v(i) v(q) v(q)"


def flat_top(frequency):
    return 1 / np.sqrt(1 + ((frequency - 1.625e6) / 0.3e6) ** 4)


def main():
    frequency = np.arange(1.3e6, 1.95e6 + 1, 5e3)
    magnitude = flat_top(frequency)

    rows = [HEADER]
    for index, (point, value) in enumerate(zip(frequency, magnitude)):
        real = "nan" if index == 70 else f"{value:.6e}"
        rows.append(f"{point:.8e} {real} 0.000000e+00 0.000000e+00 {-value:.6e}")
    (HERE / "sweep_nan.txt").write_text("\n".join(rows) + "\n")

    rows = ["frequency v(i) v(i)"]
    rows += [f"{point:.8e} {value:.6e} 0.0" for point, value in zip(frequency, magnitude)]
    (HERE / "sweep_columns.txt").write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    main()

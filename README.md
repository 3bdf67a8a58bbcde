# iceiqdownconverter

iceiqdownconverter is a trimmed quadrature IF down-converter IP on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 85 C). A 143 MHz clock is divided into a 71.5 MHz quadrature LO, two passive mixer quads turn a 73.125 MHz IF into a 1.625 MHz low-IF I/Q pair, and a complex active-RC bandpass filter passes +1.625 MHz and rejects the image at -1.625 MHz. Three static pins trim the filter's centre frequency. The outputs are meant for a 13 MHz discrete-time sigma-delta converter.

```
 CLK_P/N 143 MHz ─► lo_divider (/2) ─► lo_driver x4 ─► LO_I, LO_IB, LO_Q, LO_QB (71.5 MHz)
                                                              │
 IF_P/N 73.125 MHz ─┬─► mixer_quad (I) ─► I± ─┐               │
                    └─► mixer_quad (Q) ─► Q± ─┤   (iq_core: divider, drivers and both quads)
                                              ▼
 TRIM2..0 ─────────────► cb_filter: section 1 (2 OTAs, 80 pF) ─► section 2 (2 OTAs, 20 pF) ─► OUT_IP/IN, OUT_QP/QN
 IREF 20 uA ─► bias_tree ─► OTA bias, VCM 0.30 V
```

## Results

Every figure below comes from the transistor-level schematic (no drawn or extracted layout yet), from the bench and corner named, run with `signoff sim signoff/iceiq.toml BENCH --corner CORNER` on the design as committed. Rows that are not met are listed in signoff/pending with their figures.

RESULTS_TABLE

Run times of every bench and of the whole CI, the Ron bench of the mixer switch and the trim and drift figures are recorded in doc/runs.md. The review of the plan and the project's own checks are in doc/design_review.rst, and each design failure met so far, with its cause and fix, in doc/failures.md.

## Use

The main job, the downconvert bench at the typical corner (about 15 minutes):

    make downconvert

The tests of the measurement and trim package:

    make test

`make signoff` runs the whole sign-off, and `make bench BENCH=trim CORNER=fast_hot` runs one bench at one corner. `.ci/run` installs the Python packages it needs (numpy, pytest, matplotlib), runs the tests and then the whole sign-off.

The project needs ngspice 45 with the IHP SG13G2 PDK's OSDI models under `$PDK_ROOT`, Python 3.11, and the sign-off command `signoff`, which judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit file per block, with the reason for each size beside the device |
| benches/ | ngspice decks of the stability, startup and Ron benches |
| iceiq/ | measurement, trim and the command benches (downconvert, trim, mismatch), in Python |
| tests/ | pytest tests of the package, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked specification rows and the pending list |
| doc/ | design review, design failures and recorded runs |

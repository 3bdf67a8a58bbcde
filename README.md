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

## Ports of iq_downconverter

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK_P, CLK_N | input | 143 MHz complementary full-swing clock |
| IF_P, IF_N | input | IF input, AC-coupled; biased inside at a quarter of VDD through 4 kohm per pin, so a coupling capacitor of up to 100 pF settles within the start-up time |
| IREF | input | 20 uA sunk into a diode-connected NMOS |
| TRIM2, TRIM1, TRIM0 | input | static CMOS trim code; 011 puts the centre on 1.625 MHz at the typical corner, and each code step scales every filter conductance by 6.5 % |
| OUT_IP, OUT_IN, OUT_QP, OUT_QN | output | differential low-IF I and Q at the common mode VCM (a quarter of VDD), for a sampling load of 1 pF |

## Results

Every figure below comes from the transistor-level schematic (no drawn or extracted layout yet), from the bench and corner named, run with `signoff sim signoff/iceiq.toml BENCH --corner CORNER` on the design as committed. Rows that are not met are listed in signoff/pending with their figures.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| function_tt: image rejection after trim | at least 35 dB | 41.35 dB | | | downconvert |
| irr_trimmed: image rejection after trim | at least 35 dB | 41.35 dB | 41.46 dB | 40.99 dB | downconvert |
| gain: conversion gain | 6 to 12 dB | 9.25 dB | 8.93 dB | 9.27 dB | downconvert |
| power at 1.2 V and 27 C | at most 4 mW | 2.37 mW | | | downconvert |
| noise, input-referred estimate (stretch) | at most 20 nV/rtHz | 45.0 | 42.2 | 55.6 | downconvert, not met |
| centre_trimmed: centre error after trim | within 4 % | +0.04 % | -2.46 % | +3.53 % | trim |
| centre_untrimmed: centre error at code 011 | none | +0.04 % | -19.11 % | +24.32 % | trim |
| irr_mismatch: image rejection, 30 samples | at least 30 dB | 41.11 dB (lowest) | | | mismatch |
| pm_diff: differential phase margin | at least 55 deg | 76.3 deg | 79.3 deg | 74.1 deg | stability |
| pm_cm: common-mode phase margin | at least 45 deg | 101.8 deg | 106.0 deg | 97.5 deg | stability |
| startup: settling after the supply ramp | at most 5 us | 0.29 us | 0.29 us | 0.26 us | startup |
| model_gain: model less transistors | within 0.5 dB | not built | | | downconvert |
| centre_held_worst (the project's own row) | within 4 % | 3.29 % | 4.13 % | 4.20 % | trim, not met |

The image rejection of the filter alone is 41.1 to 41.5 dB over the 30 mismatch samples and the LO's quadrature error stays below 0.2 degrees in every run, so the image rejection is the filter's. The divider and drivers draw 0.054 to 0.070 mA from the supply (lo_current_ma), and the in-place GBW of the OTAs lies between 37.5 and 114.8 MHz. Phase margins are the lowest of the four OTAs at codes 000 and 111. The filter's response at each code is drawn in doc/filter_response_tt.png, which `make plots` generates from the trim bench at tt.

![Filter response per trim code at tt](doc/filter_response_tt.png)

Every filter resistor is a trim array whose segments are rppd with 12 % of their value in rhigh in series, which cancels the resistors' own temperature drift at a held code and part of the OTAs' (doc/runs.md, Trim and temperature drift). The wider resistor spread that rhigh brings leaves a part at the fast corner +4.24 % off at 27 C at code 000 (trim bench at fast_hot, schematic), which no row of the specification judges; it is listed with the row centre_held_worst in signoff/pending.

Run times of every bench and of the whole CI, the Ron bench of the mixer switch and the trim and drift figures are recorded in doc/runs.md. The review of the plan and the project's own checks are in doc/design_review.rst, and each design failure met so far, with its cause and fix, in doc/failures.md.

## Use

The main job, the downconvert bench at the typical corner (about 8 minutes on eight cores):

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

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

The table below is generated from the spec/values.csv of a whole sign-off run, and the datasheet (doc/datasheet.md) carries the same table with the pins, operating conditions, trim procedure, behavioural model and main curves. Benches that hold the core (downconvert, mismatch, startup) simulate iq_core from its extraction (drawn by layout/iq_core.py, capacitance only) with the filter and bias tree on the schematic. signoff's own table (spec/table.md) labels every row of this configuration "on the schematic", while the cells.spice of each such run holds the Magic extraction of iq_core, so the Source column is taken from the configuration. Rows that are not met are listed in signoff/pending with their figures.

<!-- results table: generated -->
<!-- end of results table -->

The drawn core passes the kit's DRC with no error and matches its schematic in LVS. It measures 109.7 by 41.3 um (4524 um2), with 385 fF of extracted wiring. The eight quad switches are interleaved finger by finger in one common-centroid row with a dummy at each end, and the divider and drivers are drawn as mirrored halves. The image rejection of the filter alone is 40.9 to 41.5 dB over the 30 mismatch samples, and the LO's quadrature error between the differential gate pairs stays within 0.28 deg in every run, so the image rejection is the filter's. The divider and drivers draw 0.069 to 0.093 mA from the supply (lo_current_ma). Phase margins are the lowest of the four OTAs at codes 000 and 111. The filter's response at each code is drawn in doc/filter_response_tt.png, which `make plots` generates from the trim bench at tt, and the core's layout in doc/iq_core_layout.png, which `make layout-plot` draws from the GDS.

![Filter response per trim code at tt](doc/filter_response_tt.png)

![Drawn core](doc/iq_core_layout.png)

Every filter resistor is a trim array whose segments are rppd with 9.8 % of their value in rhigh in series, which cancels most of the centre's temperature drift at a held code (doc/runs.md, Trim and temperature drift). Code 000 leaves a part at the fast corner +3.69 % off at 27 C (trim bench at fast_hot, schematic), which no row judges. The crossings of process, supply, temperature and passives that the specification's ranges allow are run by `make crossings`, outside CI, and recorded in doc/runs.md.

Run times of every bench and of the whole CI, the Ron bench of the mixer switch and the trim and drift figures are recorded in doc/runs.md. The review of the plan and the project's own checks are in doc/design_review.rst, and each design failure met so far, with its cause and fix, in doc/failures.md.

## Use

The main job, the downconvert bench at the typical corner, with the transistors and the behavioural model side by side (about 10 minutes on eight cores):

    make downconvert

The tests of the measurement, trim, fit and results package and of the behavioural model:

    make test

Both install the Python packages of requirements.txt first (numpy, pytest, matplotlib) and build what they need (the Verilog-A model, and the core's layout for the main job). `make` alone lists every target. `make signoff` runs the whole sign-off, `make bench BENCH=trim CORNER=fast_hot` runs one bench at one corner, `make record-irr` and `make record-twotone` run the model's records into doc/records.md, and `make results RUN="..."` writes the table of results from a sign-off run into this file and the datasheet. `.ci/run` installs the same requirements, runs the tests, draws the core and runs the whole sign-off.

The project needs KLayout, Magic and Netgen, OpenVAF, ngspice 45 with the IHP SG13G2 PDK's OSDI models under `$PDK_ROOT`, Python 3.11, and the sign-off command `signoff`, which judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit file per block, with the reason for each size beside the device |
| benches/ | ngspice decks of the stability and Ron benches |
| layout/ | the KLayout script that draws iq_core from the kit's PCells, and its plot |
| crossings/ | the configuration of the crossings, run by `make crossings` outside CI |
| records/ | the configuration of the model's records, run by `make record-irr` and `make record-twotone` outside CI |
| models/ | the Verilog-A behavioural model |
| iceiq/ | measurement, trim, the model's parameter fits, the table of results and the command benches (downconvert, trim, mismatch, startup, model_irr, core_quadrature, records), in Python |
| tests/ | pytest tests of the package and the model, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked specification rows and the pending list |
| doc/ | design review, design failures and recorded runs |

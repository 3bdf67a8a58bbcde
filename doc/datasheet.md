# iq_downconverter datasheet

iq_downconverter is a trimmed quadrature IF down-converter for IHP SG13G2 (sg13_lv devices only). It takes a 73.125 MHz IF and a 143 MHz complementary clock, corrects the clock's duty, divides the clock into a 71.5 MHz quadrature LO, mixes the IF in two passive quads, and passes the resulting 1.625 MHz low-IF I/Q pair through a complex active-RC bandpass filter. The filter passes +1.625 MHz and rejects the image, which lands at -1.625 MHz. Three static pins trim the filter's centre frequency. The outputs are meant for a 13 MHz discrete-time sigma-delta converter with a sampling load of 1 pF per output.

```
 CLK_P/N 143 MHz ─► clock receiver, duty loop ─► lo_divider (/2) ─► lo_driver x4 ─► LO_I, LO_IB, LO_Q, LO_QB (71.5 MHz)
                                                                                           │
 IF_P/N 73.125 MHz ─┬─► mixer_quad (I) ─► I± ─┐                                            │
                    └─► mixer_quad (Q) ─► Q± ─┤   (iq_core: receiver, divider, drivers and both quads, drawn)
                                              ▼
 TRIM2..0 ─────────────► cb_filter: section 1 (2 OTAs, 80 pF) ─► section 2 (2 OTAs, 20 pF) ─► OUT_IP/IN, OUT_QP/QN
 IREF 20 uA ─► bias_tree ─► OTA bias, VCM 0.30 V
```

LO_Q leads LO_I by a quarter of the LO period, so an IF above the LO comes out at positive complex frequency (Q lagging I) and the image below the LO at negative frequency. Each filter section is a pair of lossy integrators cross-coupled from I to Q, with one complex pole. The two poles form a second-order Butterworth response of 0.6 MHz bandwidth centred on +1.625 MHz, which alone rejects the image by about 41 dB.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK_P, CLK_N | input | 143 MHz complementary full-swing clock. The divider's two latches are transparent on opposite phases, so the duty of the differential clock sets the LO's quadrature, and a clock receiver in the core corrects it. A skew between the pins is not corrected by the duty loop (section Clock). |
| IF_P, IF_N | input | IF input, AC-coupled. Each pin is biased inside at a quarter of VDD through 4 kohm, so a coupling capacitor of up to 100 pF settles within the start-up time. |
| IREF | input | 20 uA sunk into a diode-connected NMOS |
| TRIM2, TRIM1, TRIM0 | input | static CMOS trim code, 011 by default |
| OUT_IP, OUT_IN, OUT_QP, OUT_QN | output | differential low-IF I and Q at the common mode VCM (a quarter of VDD) |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 85 | C |
| Clock frequency | | 143 | | MHz |
| Clock duty (CLK_P high at half supply, share of the period) | 45 | 50 | 55 | % |
| Skew between CLK_P and CLK_N (either pin late) | | | 50 | ps |
| Clock source impedance (each phase) | | 50 | | ohm |
| Clock edges (0 to 100 %) | | 0.1 | | ns |
| IF frequency | | 73.125 | | MHz |
| IF source impedance (differential) | | 100 | | ohm |
| IF level used for the results (differential peak at the source) | | 10 | | mV |
| IREF | | 20 | | uA |
| Output load (sampling switch and hold capacitor per output) | | 1 | | pF |

The results are judged at three corners: tt (typical process and passives, 1.2 V, 27 C), slow_cold (ss, high-RC passives, 1.08 V, -40 C) and fast_hot (ff, low-RC passives, 1.32 V, 85 C). The clock's duty and edges are those that the benches apply, with CLK_N the exact complement of CLK_P unless a skew is set. Duty from 45 to 55 % was run at every corner and at the crossings, and a skew of 50 ps either way at every corner, on the extracted core with its ibias sunk by an ideal 10 uA source in place of the bias tree; the whole circuit, with the bias tree, was run at 45 and 55 % at tt only (section Clock). Only edges of 0.1 ns were run.

## Clock

The LO's quadrature rests on the crossing points of CLK_P and CLK_N lying half a clock period apart, because the divider's two latches are transparent on opposite phases, so a duty error of the differential clock moves one latch against the other. On the extracted core without duty correction, a complementary clock of 52/48 % gave 3.6 deg of quadrature error at tt (core_quadrature bench with the clock changed), about 1.8 deg per percent of duty, and the whole chain at 51/49 % gave 35.25 dB of image rejection against 41.37 dB at 50 % (downconvert bench at tt). A skew moves both latches alike, and CLK_N late by 20 and 50 ps gave only 0.08 and 0.14 deg in the same core bench.

The core therefore places a clock receiver on each pin, ahead of the divider. Each receiver has an adjustable inverter, whose PMOS and NMOS current limits set its rising and falling delays, followed by three plain inverters that give the divider edges near 35 ps. The duty of the two internal clocks is sensed where they drive the divider, by two equal two-section RC low-passes, so the receivers' own asymmetry is corrected too. A folded integrator turns the difference of the low-passes into a control voltage, and a voltage-to-current stage with mirrors sets the four current limits from it, in opposite senses in the two receivers, so the internal clocks stay complementary and settle at 50 %. A skew between the pins changes the duty of neither internal clock, so the loop leaves it to the divider. With CLK_N 50 ps early or late, the core's bench, which sinks the core's ibias with an ideal 10 uA source, gives 0.07 to 0.58 deg of quadrature error at every corner and at 45, 50 and 55 % duty, about 0.4 deg more than without the skew. With the core biased from the bias tree, as in iq_downconverter, the error is larger, and the bound of 0.58 deg fails at 45 and 55 % duty.

| Figure | Value | Rows of the core |
|---|---|---|
| Quadrature error at the quad gates, clock at 50 % | 0.027 to 0.065 deg | quadrature_error |
| Quadrature error at the quad gates, clock at 45 and 55 % | 0.024 to 0.162 deg | quadrature_error_duty |
| Loop phase margin | 70.6 to 76.9 deg | loop_phase_margin |
| Loop settling from either rail of its control, duty within 0.1 % | 0.30 to 0.41 us | loop_settling |
| Supply current of the receivers and loop at tt | 0.132 mA | loop_current |
| Quadrature error with CLK_N 50 ps early or late, clock at 45, 50 and 55 % | 0.07 to 0.58 deg | none; `make clock-skew` (Recorded runs, Clock skew on the core) |
| Image rejection of the whole circuit at tt, clock at 45 and 55 % | 41.11 and 41.19 dB | none; `make duty-chain` (Recorded runs, Clock duty on the whole chain) |

The figures of the rows are the extremes over the three corners of the core's sign-off (core_quadrature, core_loop and core_hold benches on the extracted core), in the run named under Results; the last two come from the make targets named, on the extracted core of the same commit. The quadrature figures at 45 and 55 % duty and with skew hold for the core's bench, which sinks the core's ibias with an ideal 10 uA source. The bias tree gives the core less current at slow_cold and tt, and the loop then leaves a larger residue, as the whole circuit's -0.258 and +0.393 deg at 45 and 55 % (tt, Recorded runs, Clock duty on the whole chain) show. The quadrature error is taken once the loop has settled, and the clock's duty is the share of the period for which CLK_P is above half supply, with CLK_N its exact complement. Over mismatch the loop's own offset counts: in the mismatch bench of the same run (30 samples at tt, 50 % clock, extracted core), the quadrature error at the quad gates reaches 1.04 deg in one sample and 0.89 to 0.91 deg in two more, against at most 0.28 deg before the core had its duty loop (CI run of commit 4399e0c), and the image rejection of the whole circuit falls to 38.1 dB in the worst sample. The core's budget in the iceiqdownconverter architecture (section Clock duty correction) is 1 deg, so this is listed as open in signoff/pending.

## Results

Every figure in the table comes from a whole sign-off run (`signoff run`), at each of the three corners, with the source of each figure in its own column. Benches that hold iq_core simulate it from its extraction (drawn by layout/iq_core.py, capacitance only) with the filter and bias tree on the schematic. Rows that are not met stand in the table as unmet with their best figure, and in signoff/pending.

<!-- results table: generated -->
This table is generated by `python3 -m iceiq.results signoff/iceiq.toml signoff/iq_core.toml` from the figures of one run (clean-clone .ci/run of commit 6651975, 2124 s). values.csv labels a figure "schematic" as soon as any cell of its bench is on the schematic, so Source is taken from the configuration, and "extracted core" marks a bench that simulates the drawn core from its extraction.

| Row | Limit | Min | Typ | Max | Unit | Source | Status |
|---|---|---|---|---|---|---|---|
| function_tt | at least 35 dB | 41.4 | 41.4 | 41.4 | dB | extracted core | met |
| irr_trimmed | at least 35 dB | 40.91 | 41.4 | 41.41 | dB | extracted core | met |
| gain | 6 to 12 dB | 9.395 | 9.653 | 9.679 | dB | extracted core | met |
| power | at most 4 mW | 3.555 | 3.555 | 3.555 | mW | extracted core | met |
| noise | at most 20 nV/rtHz | 38.27 | 43.3 | 45.27 | nV/rtHz | extracted core | not met (stretch) |
| centre_trimmed | within 4 % | -1.736 | 0.01 | 3.184 | % | schematic | met |
| centre_untrimmed | none | -18.85 | 0.01 | 24.37 | % | schematic | measured (stretch) |
| irr_mismatch | at least 30 dB | 38.13 | 40.87 | 41.41 | dB | extracted core | met |
| pm_diff | at least 55 deg | 70.04 | 75.73 | 82.09 | deg | schematic | met |
| pm_cm | at least 45 deg | 74.83 | 76.31 | 101.5 | deg | schematic | met |
| startup | at most 5 us | 0.125 | 0.176 | 0.243 | us | extracted core | met |
| model_gain | within 0.5 dB | -0.013 | 0.007 | 0.008 | dB | model against extracted core | met |
| centre_held_worst | at most 4 % | 3.255 | 3.255 | 3.905 | % | schematic | met |
| model_irr_trimmed | at least 35 dB | 41.02 | 41.34 | 41.44 | dB | model | met |
| quadrature_error | at most 1 deg | 0.0265 | 0.0569 | 0.0647 | deg | extracted core | met |
| quadrature_error_duty | at most 1 deg | 0.0239 | 0.1619 | 0.1619 | deg | extracted core | met |
| core_current | at most 0.75 mA | 0.352 | 0.352 | 0.352 | mA | extracted core | met |
| loop_current | at most 0.15 mA | 0.1322 | 0.1322 | 0.1322 | mA | extracted core | met |
| clkout_swing | at least 90 % | 102.7 | 103.6 | 105.3 | % | extracted core | met |
| loop_phase_margin | at least 60 deg | 70.64 | 73.15 | 76.87 | deg | extracted core | met |
| loop_settling | at most 0.5 us | 0.2983 | 0.3719 | 0.4137 | us | extracted core | met |
| lo_hold_time | at most 20 ns | 0.44 | 0.566 | 0.876 | ns | extracted core | met |
| hold_current | at most 0.75 mA | 0.2463 | 0.2914 | 0.3556 | mA | extracted core | met |
| release_quadrature | at most 1 deg | 0.0342 | 0.0579 | 0.0661 | deg | extracted core | met |
<!-- end of results table -->

The behavioural model's conversion gain is compared with the transistors' in the same downconvert run (model_gain), and the model's image rejection with an ideal LO is the project's row model_irr_trimmed, which a planted fault in the filter's wiring must break. Run times of every bench are in doc/runs.md.

## Trim

Every resistor of the filter is a trim array (rtrim) on the same three pins. Each code step scales every filter conductance by about 6.5 %, so the centre moves by about 6.5 % a step while the response's shape and image rejection stay. Code 011 puts the centre on 1.625 MHz at the typical corner. The untrimmed centre spreads from -18.9 % (slow_cold) to +24.4 % (fast_hot) with the rppd and MIM corners.

A part is trimmed once, at 27 C, and keeps its code:

1. Drive the filter's inputs with I and Q in quadrature and sweep its complex response over 0.6 to 3.4 MHz for each of the eight codes, in steps of 5 kHz or finer near the band edges.
2. Take each code's centre as the midpoint of its two -3 dB frequencies of abs(H) at positive frequency. The maximum of the flat top is not used, because a small damping imbalance moves it by several percent.
3. Choose the code whose centre lies closest to 1.625 MHz. A tie goes to the lower code.

Every array segment carries 9.8 % of its value in rhigh, whose negative temperature coefficient cancels the rppd drift and part of the OTAs', so a held code stays within 4 % over temperature for a part anywhere in the trim range (the project's row centre_held_worst). The filter's response at each code is drawn below.

![Filter response per trim code at tt](filter_response_tt.png)

## Behavioural model

models/iq_downconverter.va is a Verilog-A model with the pins of iq_downconverter in the same order, compiled by OpenVAF (`make model` writes build/models/iq_downconverter.osdi, which ngspice loads with `pre_osdi`). It contains a smooth LO (the tanh of a sine, with the LO's quadrature error and the duty of each phase), each quad as a product of the IF with its LO and a conversion factor, the two filter sections as state equations of their complex poles and gains, and a cubic term at each section's output. The LO runs free at the parameter flo, so the clock and trim pins only load their drivers, and the filter parameters belong to one code.

| Parameter | Fitted from |
|---|---|
| lo_quadrature_deg, duty_i, duty_q | transient of iq_core into the filter's input resistors, at the quad gates, with the clock of the comparison and a window that starts 1.5 us after the clock, once the duty loop has settled |
| conversion, rif | the same transient with two load resistances, as a Thevenin source per quad, and the IF pins' current |
| a1, w1, g1_re, g1_im, a2, w2, g2_re, g2_im | complex AC response of section 1 and of the whole filter at the chosen code, over both signs of frequency, driven through the quads' source resistance |
| cubic1, cubic2 | DC transfer of each section's OTA in its closed loop, up to about 0.15 V differential at its output |

The fits run in the same bench and at the same corner as the comparison, through iceiq.bench.blocks and iceiq.fit, and never from the whole-chain transient. The cubic terms are small-signal ones, so the model does not clip where the OTA outputs do (section 1 near 0.27 V differential at slow_cold and 0.44 V at tt).

The model's image rejection over every code at -40, 27 and 85 C and its in-band two-tone test are recorded in doc/records.md.

![Image rejection of the model against code and temperature](record_irr.png)

![Two-tone spectrum of the model at tt](record_twotone.png)

## Layout

The clock receivers with their duty loop, the LO generator and both mixer quads (iq_core) are drawn by layout/iq_core.py from the kit's PCells, 207.9 by 96.3 um (20,012 um2) with 1,389 fF of extracted wiring. The eight quad switches are interleaved finger by finger in one common-centroid row with a dummy at each end, and the divider and drivers are drawn as mirrored halves. The two receivers and their sense low-passes are drawn as mirror images about the core's vertical axis, and the halves of each matched pair of the duty loop sit on both sides of it, with the integrating capacitor on the axis. The core passes the kit's DRC with no error and matches its schematic in LVS. The filter, its trim arrays and the bias tree are not drawn.

![Drawn core](iq_core_layout.png)

## Port from the earlier 0.35 um receiver

The mixer and filter follow an earlier CMOS receiver on a 0.35 um process, described in the thesis "Behavioural modelling and characterisation of the noise sources of the analog and mixed-signal blocks of a professional mobile radio receiver chain" (Chapter IV, section III). The port to SG13G2 at 1.2 V changed the following. Where the table gives no earlier figure, none was taken from the thesis.

| Item | Earlier receiver | This IP | Reason |
|---|---|---|---|
| LO generation | divide-by-four of 286 MHz (Chapter IV, section III.2) | divide-by-two of a complementary 143 MHz clock, two static latches behind a duty-corrected clock receiver | The clock the IP receives is halved, and with it the divider's power. Quadrature now rests on the duty of the differential clock, so the receiver corrects it, and the core's own rows bound the quadrature error at the quad gates with the clock at 45, 50 and 55 % duty. |
| Common mode of the switches and filter | | a quarter of VDD (0.30 V) | At 1.08 V and -40 C the NMOS threshold reaches about 0.6 V, so switches with their channels at mid-rail would not turn on. The OTAs have long-channel PMOS input pairs for that common mode. |
| Filter capacitors | 18.3 and 34.8 pF (Annex IV, section IV.4) | 80 pF (section 1) and 20 pF (section 2) per side | Section 1's large capacitor keeps its input resistor near 1.5 kohm, about 15 times the switch's on-resistance at slow_cold, and lowers its resistors' noise. |
| Filter resistors | one trimmed set | every resistor a trim array, damping and cross-coupling predistorted for the OTAs' excess phase | The in-place poles sit on the Butterworth prototype at the typical corner with an OTA GBW near 100 MHz. |
| Trim code law | 3-bit resistor trim | equal ratios of about 6.5 % a step, code chosen at 27 C and held | A part keeps its code over temperature, so the worst residue anywhere in the range must stay at half a step plus the drift. |
| Resistor temperature drift | | 9.8 % of every segment in rhigh (-2300 ppm/K) against rppd (+170 ppm/K) | It cancels the rppd drift and part of the OTAs' at a held code. |
| Switch sizing | | 24/0.13 um NMOS, 48 ohm at tt | The shortest length gives the lowest on-resistance times gate capacitance at slow_cold, and the width keeps the on-resistance near 100 ohm there. |
| Power | | 3.37 mW at 1.2 V and 27 C | Four OTAs at about 0.65 mA each dominate, because the first stage runs at 160 uA and the output at 215 uA to hold the centre over temperature. |

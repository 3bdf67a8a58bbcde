# Recorded runs

Each section names the command that made its figures and whether they come from the schematic or from the extracted core (iq_core drawn by layout/iq_core.py). Figures from before the core was drawn, or before the third OTA attempt, say so.

## Mixer switch Ron at slow_cold

`signoff sim signoff/iceiq.toml ron --corner slow_cold` (deck benches/ron.sp) sets one 24 um switch in four fingers at each length, with the gate at VDD (1.08 V) and the channel at the 0.30 V common mode. Ron is taken from a 10 mV drain step and the gate capacitance from the gate current at 71.5 MHz.

| Length (um) | Ron (ohm) | Gate capacitance (fF) | Ron x Cgate (fs) |
|---|---|---|---|
| 0.13 | 97.7 | 37.7 | 3688 |
| 0.15 | 89.1 | 43.3 | 3855 |
| 0.18 | 81.7 | 51.7 | 4226 |
| 0.24 | 79.5 | 68.6 | 5451 |
| 0.30 | 83.5 | 85.5 | 7141 |

The product is lowest at 0.13 um, so the quads use 0.13 um switches, 24 um wide for about 100 ohm at slow_cold. That is 6.5 % of the section-1 input resistor.

## Trim and temperature drift

`signoff sim signoff/iceiq.toml trim --corner CORNER --schematic` chooses the code from the eight sweeps at 27 C with the corner's process, resistor and capacitor models and supply, and then sweeps again at the corner's temperature with the code held. The trim bench holds no part of the drawn core, so its figures are the same on the schematic and in sign-off. The figures below are of attempt 3 (OTA first stage at 160 uA, every array segment rppd plus a 9.8 % share of rhigh).

| Corner | Code | Error at 27 C | Error at the corner (centre_trimmed) | Error at code 011 (centre_untrimmed) | Worst held error (centre_held_worst) |
|---|---|---|---|---|---|
| tt, 27 C | 011 | +0.01 % | +0.01 % | +0.01 % | 3.26 % |
| slow_cold, -40 C | 110 | -1.13 % | -1.74 % | -18.85 % | 3.91 % |
| fast_hot, 85 C | 000 | +3.69 % | +3.18 % | +24.37 % | 3.90 % |

The worst held error is that of a part anywhere in the trim range: a part halfway between two codes sits up to 3.3 % off at 27 C, because the steps between neighbouring codes run from 5.9 to 6.7 % at tt (a parallel array is linear in its two low bits, and only the top bit scales every branch), and the drift at its held code comes on top. The fast_hot part itself lies beyond the lowest code at 27 C: code 000 leaves it +3.69 % off there (+4.24 % before attempt 3), which no row judges, and +3.18 % at 85 C.

Drift of the centre at a held code, from 27 C to the corner temperature, per code 000 to 111:

| Array segments | slow_cold, 27 to -40 C | fast_hot, 27 to 85 C |
|---|---|---|
| rppd only (attempt 1) | +1.36 to +1.53 % | -2.03 to -2.53 % |
| rppd with 6 % rhigh | +0.22 to +0.40 % | -1.36 to -1.89 % |
| rppd with 9 % rhigh | -0.15 to -0.34 % | -1.03 to -1.57 % |
| rppd with 12 % rhigh (attempt 2) | -0.70 to -0.89 % | -0.68 to -1.24 % |
| rppd with 9.8 % rhigh, OTA of attempt 3 | -0.60 to -0.68 % | -0.49 to -0.77 % |

| Attempt | Change | Worst held error |
|---|---|---|
| 1 | code chosen at 27 C and held; equal 6.5 % steps in place of linear 6 % steps | 4.75 % (slow_cold), 5.47 % (fast_hot) |
| 2 | every array segment split into rppd (+170 ppm/K) and rhigh (-2300 ppm/K) in series; shares of 6, 9 and 12 % run | 6 %: 3.59 %, 4.84 %; 9 %: 3.60 %, 4.52 %; 12 %: 4.13 %, 4.20 % (slow_cold, fast_hot) |
| 3 | first stage at 160 uA with its loads at twice the density and a 32/1 um cascode; output device at 2.5 times the load (215 uA); section 1 nulled with 1.2 kohm, section 2 compensated with 1.2 pF and 1 kohm; equal steps from code 000 to 010; 9.8 % rhigh; predistorted again | 3.91 % (slow_cold), 3.90 % (fast_hot), met |

Three bits leave little room. With code 011 on target at typical there are three steps below it and four above, and the fast corner needs a factor near 0.8 at code 000, so the step cannot shrink below about 6.5 %, and half a step leaves about 0.7 % for drift. By hand from the kit model's coefficients (170 ppm/K and 0.4 ppm/K2 for the body, -950 ppm/K for the ends), rppd alone moves the centre by about +0.9 % (to -40 C) and -1.1 % (to 85 C); the OTAs add the rest.

The OTAs' share was found with scratch copies of the trim bench's deck at the fast_hot models (not a bench of the project, and not kept), in which the kit models' trise parameter held chosen devices at 27 C while the rest ran at 85 C. With every array resistor and switch held at 27 C, the centre still fell by 1.04 % (code 000) to 1.58 % (code 111); holding the OTA cores' transistors at 27 C as well left 0.01 %. The in-place loop gain of a section-1 OTA at 1.7 MHz (code 000, stability deck at the fast_hot models) falls from 13.8 at 27 C to 9.6 at 85 C, and its DC loop gain from 2104 to 838. Halving section 2's Miller capacitor reduced that OTA share only to 0.87 %, halving section 1's left it unchanged, and a 1.5 times larger reference current raised it to 1.26 %. That share is larger when hot than when cold, and larger at high codes, so no single rhigh share cancels it at both ends: 12 % gives the lowest worst held error and is kept, at the cost of a wider spread (rhigh moves by -25 to +25 % over the resistor corners against -10 to +10 % for rppd), which puts the fast_hot part beyond code 000 at 27 C. Attempt 3 went at the OTAs. The split was measured on xota1i at code 011 with the stability deck's loop broken, on the schematic:

| Models, temperature | gm1 (mS), before and after | gm5 times 0.9 kohm, before and after | loop gain at 1.6 MHz, before and after | cascode and load VDS (V), before and after |
|---|---|---|---|---|
| tt, 27 C | 0.683, 1.077 | 2.07, 2.43 | 12.7, 19.6 | 0.196 and 0.152, 0.240 and 0.156 |
| tt, 85 C | 0.610, 0.971 | 1.77, 2.12 | 9.9, 15.1 | 0.164 and 0.154, 0.216 and 0.158 |
| fast_hot, 27 C | 0.730, 1.152 | 2.23, 2.64 | 31.3, 49.1 | 0.158 and 0.147, 0.204 and 0.150 |
| fast_hot, 85 C | 0.650, 1.038 | 1.90, 2.29 | 21.8, 34.2 | 0.129 and 0.146, 0.181 and 0.152 |

Scratch copies of the trim deck with chosen devices held at 27 C by trise located the share. At the fast_hot models it was -1.04 to -1.54 % over codes 000 to 111, of which section 1 gave -0.59 to -0.79 % and section 2 -0.43 to -0.74 %, and holding only the first stages at 27 C left -0.10 to -0.14 %. At slow_cold the share was +0.46 to +0.66 %, all of it from section 2's input pair. The first stage now runs at 160 uA, and its loads at twice the density raise the output device's gate by 57 mV at fast_hot, so the wider and longer cascode keeps 0.18 V (5.9 thermal voltages at 85 C). The output device copies the load 2.5 times, which raises its gm at 85 C from 2.1 to 2.5 mS. Every in-place GBW is now 95 MHz or more (stability bench, schematic, every corner). The OTAs' share fell to -0.60 to -0.84 % (fast_hot) and +0.28 to +0.37 % (slow_cold), and 9.8 % of rhigh balances the two corners, because rhigh's curvature makes a larger share cost more when cold than it gains when hot. Power at 1.2 V and 27 C rose from 2.37 to 3.33 mW (downconvert bench at tt, schematic). A 0.25 um load and output device raised the cold share to +1.12 %, and a 1 um input pair lowered the output gate to 0.295 V at fast_hot and raised the hot share to -1.36 %, so neither was kept. Bringing the fast_hot part inside the range at 27 C would need steps near 7.8 % below code 011, which the worst held error cannot afford.

## Transient accuracy of the downconvert bench

The downconvert bench was run at tt, code 011, with its integration method, relative tolerance and largest step changed as listed, on two earlier states of the design (IF pins biased from VCM through 20 kohm with a 10 nF coupling capacitor, and later through 4 kohm with 100 pF). Wall times are for the two transients run side by side while other simulations shared the eight cores.

| Design state | Method | reltol | Largest step | Time points | Gain (dB) | Image rejection (dB) | Wall time |
|---|---|---|---|---|---|---|---|
| 20 kohm, 10 nF | gear | 1e-3 | 1 ns | 69,191 | 9.046 | 41.32 | 7 min |
| 20 kohm, 10 nF | gear | 1e-4 | 1 ns | 132,125 | 9.298 | 41.43 | 16 min |
| 20 kohm, 10 nF | gear | 1e-5 | 1 ns | 272,201 | 9.482 | 41.50 | 32 min |
| 4 kohm, 100 pF | trap | 1e-3 | 1 ns | 53,760 | 9.182 | 41.31 | 6.5 min |
| 4 kohm, 100 pF | trap | 1e-4 | 1 ns | 105,494 | 9.204 | 41.30 | 13 min |
| 4 kohm, 100 pF | gear | 1e-3 | 0.2 ns | 94,896 | 9.253 | 41.32 | 10.7 min |

Gear's gain moves by 0.44 dB over two decades of reltol and has not settled, while trap's moves by 0.02 dB over one. The bench therefore integrates with trap at reltol 1e-3 and a 1 ns largest step. Image rejection moves by no more than 0.2 dB in any of these runs, because I and Q suffer the same error. Since the clock receivers were added to the core, a 1 ns step that lands on their slow internal edge can stop the run, so the largest step is now 0.2 ns, with a little damping in the trapezoidal rule (xmu 0.45) and the KLU solver (Design failures, Whole-chain transients stopped by the receiver's slow edge).

## Run times

Wall times of each bench in the clean-clone CI run of commit 6651975, on an eight-core machine, from the run folders' file times. signoff runs the corners side by side, and .ci/run runs the two configurations side by side, so the benches shared the cores; the load average stood near 20 for most of the run. The four transients of `make duty-chain`, started at the lowest priority, ran beside it.

| Bench | Runs | Wall time |
|---|---|---|
| downconvert | one per corner; the wanted and image transients side by side with the model's chain (block runs for the fit, then the model's two transients), then .noise | 31.3 min at each corner, every corner at once; each transient 30.1 to 30.7 min, with 69,442 time points at tt; the model's chain ended 6.5 to 7 min after the start, as its quad fits now run the extracted core with its duty loop |
| startup | one per corner; the two starts as two processes side by side, 3.0 us each | 14.8 to 15.6 min, started 18.6 min into the sign-off, once the mismatch samples had left room |
| mismatch | 30 samples at tt, spread over the cores by signoff | 19.5 min for all 30, 1.8 to 5.7 min per sample |
| trim | one per corner | 44 to 67 s |
| stability | one per corner | 33 to 60 s |
| model_irr | one per corner; trim sweeps, the fit's sweeps and two transients of the model | 36 to 44 s |
| core_quadrature (iq_core configuration) | one per corner at 50 %, and one per corner at each of 45 and 55 %, extracted core | 4.0 to 5.4 min each |
| core_loop (iq_core configuration) | one per corner, as two runs side by side: each settles from one rail of the control and then takes one tone through the broken loop, one below and one above the crossover | 6.1 to 6.7 min |
| core_hold (iq_core configuration) | one per corner: lo_hold asserted and released | 4.3 to 4.5 min |
| ron | one per corner | not run by sign-off, as no row uses it; 1 s alone |

The whole of `.ci/run`, on a clean clone of commit 6651975 and with an empty HOME, took 2124 s (35.4 min) from the tests to the end of both sign-offs: the spec check of signoff/iceiq.toml 2082 s and its two planted circuit faults 30 s, and the whole of signoff/iq_core.toml about 12 min beside it (its spec check 679 s). Its verdicts were SIGNOFF PASS for iceiq and SIGNOFF PASS for iq_core. This is over the aim of 30 minutes and is listed in signoff/pending. The startup bench, which started last, ended 3 min after the downconvert bench. The run of commit 4399e0c, before the core had its clock receivers and duty loop, took 1397 s with a 1 ns largest step in the whole-chain transients.

### CI time against its aim of 30 minutes

The CI run above was bound by the CPU. CPU times read from /proc beside the runs of this commit: a whole-chain transient of the downconvert bench takes 17.4 to 17.8 CPU-min (both transients of `make duty-chain` at 45 and 55 %, tt), one 3 us start of the startup bench 10.8 to 11.4 CPU-min (tt, `signoff sim` of that bench), and one core transient of the core's bench or the mismatch bench 1.2 to 1.8 CPU-min (the runs of `make clock-skew` and of the core and mismatch benches at the crossings, sampled every 15 s). Six downconvert transients, six starts, the 30 mismatch samples, the 15 runs of the core's sign-off and the model's quad fits then come to roughly 250 CPU-min by this estimate, which leaves out the short AC and DC benches; the run of commit 95bed24 below, which ended in 29.5 min, shows that the estimate is too high or that the machine ran faster then. The four transients of `make duty-chain` also took about 34 CPU-min during the run above.

A second clean-clone run, of commit f22712c (the last attempt below), had nothing else on the machine and took 1965 s (32.8 min), with SIGNOFF PASS for both configurations and the same figures as the run above in every row of the table of results: the downconvert bench took 28.7 to 29.7 min, the mismatch samples 18.7 min, and the startup bench 13.1 to 13.8 min, ending 2.5 min after the downconvert bench. A third, of commit 48f5fba, which takes that last attempt back and changes nothing else that CI runs, took 1926 s (32.1 min) with SIGNOFF PASS for both configurations. A fourth, of commit 95bed24, which only shares two pieces of measurement code between benches (the core's bench and the loop-gain bench gave the same figures at tt before and after it), took 1768 s (29.5 min) with SIGNOFF PASS for both configurations and the same figures in every row of the table of results; its downconvert bench took 25.2 to 26.5 min and its startup bench started 16.1 min in. The same benches thus take 29.5 to 32.8 min on this machine with nothing else on it, and the aim of 30 minutes is met in one run of three. A margin would take less simulation, such as shorter whole-chain transients, or a core extracted without its coupling capacitance, which would judge the rows on less than the drawn core; neither has been tried. The CI time stays listed in signoff/pending.

A fifth clean-clone run, of commit 376d3d2, which changes only documents and a docstring after 95bed24, had nothing else on the machine and an empty HOME. It took 4434 s (73.9 min), with SIGNOFF PASS for both configurations (lock not compared, as the clone had no shared lock beside it; `signoff lock` passed in the working tree) and the same figures in every row of the table of results. `/usr/bin/time` around .ci/run counted 33,950 s of user and 138 s of system time, 568 CPU-min, against the budget of at most 150 CPU-min with the calibration included (iceiqdownconverter architecture, Benches and rows, Run cost). The machine ran the same simulations about 2.5 times slower than in the runs above: its downconvert bench took 65.4 to 67.0 min, against 25.2 to 26.5 min for commit 95bed24, and each ngspice process had 62 to 72 % of a core while the load average stood at 11 to 25 on eight cores. Each bench's share of the CPU time was not measured in this run.

Attempts to shorten the run, each on commit 6651975 unless named:

| Attempt | Result |
|---|---|
| The two configurations run side by side by .ci/run, so that the core's benches fill the cores that the long transients leave idle | kept; the run above |
| KLU in place of the default solver in the startup bench, with gear and a 1 ns step | failed: 'timestep too small' at tt at 1 us, where the hold of the start is released, at a node of the filter's rppd network; the start had used 2.1 CPU-min by then |
| The downconvert bench's options in the startup bench (trap, xmu 0.45, KLU, 0.2 ns) | failed in the same way at the same moment |
| The startup bench listed second in signoff/iceiq.toml, so that signoff would start it with the downconvert bench instead of after the mismatch samples (in the run above it started 18.6 min in and ended last) | no effect, and taken back: in the clean-clone run of commit f22712c, which made this change alone, the startup bench again started 18.4 min in, after the mismatch samples, and ended last. In both runs signoff started the benches in the order of the rows of the locked limits, whatever their order in the configuration |

The model's records run outside CI. `make record-irr` took 3.0 min for the three corners side by side (2.4 min for tt alone), and `make record-twotone` 1.3 min.

## Crossings

The three sign-off corners put slow transistors with high-RC passives at the low supply and cold, and fast transistors with low-RC passives at the high supply and hot. crossings/iceiq.toml includes the sign-off configuration, with its benches and rows, and adds five corners. `make crossings` runs

    signoff sim crossings/iceiq.toml BENCH --corner slow_cold,fast_hot_low,slow_lowrc_hot,fast_highrc_cold,sf_cold,fs_cold --samples 0 -j CORES

for the trim, stability, mismatch and startup benches, into build/crossings/BENCH, and then the core's bench from crossings/iq_core.toml with the clock at 45 and 55 % duty:

    signoff sim crossings/iq_core.toml core_quadrature --corner slow_cold,fast_hot_low,slow_lowrc_hot,fast_highrc_cold,sf_cold,fs_cold --samples 0 --at duty=45,55 -j 3

With `--samples 0` the mismatch bench runs once per corner on the nominal models (filter AC and the core's gate transient, no mismatch draw). The target runs every bench even when one misses a row, and then exits non-zero.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.08 | -40 | wcs |
| fast_hot_low | ff | 1.08 | 85 | bcs |
| slow_lowrc_hot | ss | 1.32 | 85 | bcs |
| fast_highrc_cold | ff | 1.08 | -40 | wcs |
| sf_cold | sf | 1.08 | -40 | wcs |
| fs_cold | fs | 1.08 | -40 | wcs |

fast_highrc_cold is run at 1.08 V because the OTAs have the least headroom and loop gain there (before the third OTA attempt, `--at vdd=1.08,1.32` gave the larger trimmed error and the lower differential margin at 1.08 V). The sf and fs corners use the wcs passives of slow_cold, so they differ from slow_cold in the process alone.

The trim and stability figures below come from those two benches run at the crossings on the schematic, with the filter and OTAs as committed; neither bench holds the core. The mismatch figures (LO error and irr_db, nominal) come from the mismatch bench at the crossings on commit 6651975, with the extracted core and its duty loop, run by itself with the command that `make crossings` gives it. The startup figures come from an earlier `make crossings` run, before the third OTA attempt and with the core on the schematic without wire loads and without its clock receivers; startup has not been run at the crossings since.

| Corner | centre_trimmed | centre_untrimmed | centre_held_worst | pm_diff (deg) | pm_cm (deg) | in-place GBW (MHz) | irr_db, nominal | LO error (deg) | settle_us (earlier run) |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold | -1.74 % | -18.85 % | 3.91 % | 78.1 | 77.7 | 112 to 156 | 41.48 | +0.027 | 0.292 |
| fast_hot_low | +2.86 % | +23.85 % | 4.06 % (missed) | 69.7 | 78.6 | 83 to 110 | 41.19 | +0.040 | 0.270 |
| slow_lowrc_hot | +3.32 % | +24.55 % | 3.63 % | 70.1 | 79.7 | 86 to 113 | 41.07 | +0.117 | 0.288 |
| fast_highrc_cold | -1.51 % | -18.75 % | 3.92 % | 77.3 | 75.2 | 130 to 179 | 41.37 | -0.011 | 0.255 |
| sf_cold | -1.73 % | -18.86 % | 3.85 % | 77.5 | 76.2 | 119 to 164 | 41.44 | -0.003 | 0.266 |
| fs_cold | -1.55 % | -18.77 % | 3.94 % | 78.1 | 76.6 | 122 to 168 | 41.42 | -0.023 | 0.281 |

Every row holds at every crossing except centre_held_worst at fast_hot_low (4.06 %), which is listed in signoff/pending. There the first stage's four stacked devices have only 0.655 V from tail to ground, and every device sits near its saturation voltage. The divider's static latches toggle in quadrature at both skewed processes at -40 C and 1.08 V, with duty errors of at most 0.044 % in either gate pair, and image rejection is set by the filter at every crossing.

The core's bench at the crossings, with the clock at 45 and 55 % duty (crossings/iq_core.toml, extracted core, commit 6651975, run with the command above beside other benches of this commit), gave these figures after the duty loop had settled. The quadrature error stays at most 0.43 deg, at slow process, 1.32 V and 85 C with the clock at 55 %, against the core's row of 1 deg, and every other row of the core's bench holds too.

| Corner | Quadrature error at 45 % (deg) | Quadrature error at 55 % (deg) | Core supply (mA) | Receivers and loop (mA) | Clock output swing (%) |
|---|---|---|---|---|---|
| slow_cold | 0.069 | 0.155 | 0.298 | 0.111 | 105.3 to 105.4 |
| fast_hot_low | 0.071 | 0.169 | 0.343 | 0.133 | 102.9 to 103.2 |
| slow_lowrc_hot | 0.160 | 0.429 | 0.397 | 0.143 to 0.144 | 103.2 to 103.4 |
| fast_highrc_cold | 0.002 | 0.008 | 0.312 | 0.122 | 104.0 |
| sf_cold | 0.014 | 0.066 | 0.304 to 0.305 | 0.116 | 104.3 to 104.6 |
| fs_cold | 0.006 | 0.040 | 0.303 to 0.304 | 0.115 | 104.7 to 104.8 |

The supply currents are printed at each crossing's own supply and temperature; the rows core_current and loop_current judge them only at tt, where their budgets are set.

<!-- duty chain: generated -->
## Clock duty on the whole chain

Generated by `python3 -m iceiq.duty_chain` from the run of `signoff sim signoff/iceiq.toml downconvert --corner tt --at duty=45,55 -j 2 --out build/chain/duty` (exit status 0). The clock is complementary from 50 ohm with 0.1 ns edges, and CLK_P is high for the given share of the period at half supply. The LO's errors are those of the wanted run at the quad gates, and the model is fitted on block runs at the same clock.

| Clock duty | Corner | Core | Image rejection (dB) | Gain (dB) | LO quadrature error (deg) | LO duty error, I and Q pairs (%) | Model image rejection (dB) |
|---|---|---|---|---|---|---|---|
| 45 % | tt | extracted core | 41.11 | 9.653 | -0.258 | -0.011 and +0.001 | 41.05 |
| 55 % | tt | extracted core | 41.19 | 9.652 | +0.393 | -0.028 and -0.005 | 39.71 |

Image rejection is at least 35 dB at every duty.
<!-- end of duty chain -->

The run above was made on commit 6651975 with the extracted core, beside the clean-clone CI run of the same commit, at the lowest priority while that run lasted, and its two transients at each duty ended 52 min after the start. The quadrature error differs between the benches at 55 %: +0.393 deg at the quad gates in the whole chain, +0.633 deg in the model's quad fit of the same run (the core into two loads, window from 1.5 us), and 0.162 deg in the core's sign-off bench at tt (1.5 kohm loads); the model's lower image rejection at 55 % follows from its fit's larger error. The whole chain's error exceeds the core bench's because the core bench sinks the core's ibias with an ideal 10 uA source, while in the whole chain the bias tree's mirror output gives the core less current at tt, and the duty loop leaves a larger residue at the lower current and more with the mirror than with an ideal source (shown by runs of the core bench's deck with its ibias from the bias tree and from an ideal sink at a lower current, which are not recorded here); the quad fit's +0.633 deg, with the same ideal sink as the core bench, is not explained by this and was not examined.

## Clock skew on the core

`make clock-skew` runs the core's bench with CLK_N 50 ps early and 50 ps late at every sign-off corner, with the clock at 45, 50 and 55 % duty (signoff/iq_core.toml, extracted core, commit 6651975, beside other benches of that commit). The bench sinks the core's ibias with an ideal 10 uA source, so the table below holds for that bias only; with the core biased from the bias tree, as in iq_downconverter, the error is larger (the cause is given under Clock duty on the whole chain). The quadrature error at the quad gates, after the duty loop had settled, was at most 0.58 deg (tt, 55 %, CLK_N 50 ps late), against 1 deg for the core's rows, and every row of the bench held in all 18 runs.

| Corner | 50 %, -50 ps | 50 %, +50 ps | 45 %, -50 ps | 45 %, +50 ps | 55 %, -50 ps | 55 %, +50 ps |
|---|---|---|---|---|---|---|
| tt | 0.360 | 0.439 | 0.470 | 0.371 | 0.295 | 0.581 |
| slow_cold | 0.342 | 0.339 | 0.435 | 0.285 | 0.304 | 0.497 |
| fast_hot | 0.127 | 0.295 | 0.273 | 0.206 | 0.067 | 0.440 |

Quadrature error in degrees; CLK_N is CLK_P's complement delayed by the skew, so a negative skew is CLK_N early. Without the skew the same bench gives 0.027 to 0.162 deg, so a 50 ps skew costs up to about 0.4 deg, where the core without its receivers lost 0.14 deg to CLK_N 50 ps late (datasheet, section Clock). Why the receivers make the core more sensitive to skew was not examined.

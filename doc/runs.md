# Recorded runs

Every figure here comes from the transistor-level schematic. No layout has been drawn or extracted yet. Each section names the command that made its figures, on the design as committed with this file.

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

`signoff sim signoff/iceiq.toml trim --corner CORNER` chooses the code from the eight sweeps at 27 C with the corner's process, resistor and capacitor models and supply, and then sweeps again at the corner's temperature with the code held. The figures below are from the schematic, with every array segment rppd plus a 12 % share of rhigh (attempt 2 below).

| Corner | Code | Error at 27 C | Error at the corner (centre_trimmed) | Error at code 011 (centre_untrimmed) | Worst held error (centre_held_worst) |
|---|---|---|---|---|---|
| tt, 27 C | 011 | +0.04 % | +0.04 % | +0.04 % | 3.29 % |
| slow_cold, -40 C | 110 | -1.75 % | -2.46 % | -19.11 % | 4.13 % |
| fast_hot, 85 C | 000 | +4.24 % | +3.53 % | +24.32 % | 4.20 % |

The worst held error is that of a part anywhere in the trim range: a part halfway between two codes sits up to 3.3 % off at 27 C, because the steps between neighbouring codes run from 5.9 to 6.8 % (a parallel array is linear in its two low bits, and only the top bit scales every branch), and the drift at its held code comes on top. The fast_hot part itself lies beyond the lowest code at 27 C: code 000 leaves it +4.24 % off there, which no row judges, and +3.53 % at 85 C.

Drift of the centre at a held code, from 27 C to the corner temperature, per code 000 to 111:

| Array segments | slow_cold, 27 to -40 C | fast_hot, 27 to 85 C |
|---|---|---|
| rppd only (attempt 1) | +1.36 to +1.53 % | -2.03 to -2.53 % |
| rppd with 6 % rhigh | +0.22 to +0.40 % | -1.36 to -1.89 % |
| rppd with 9 % rhigh | -0.15 to -0.34 % | -1.03 to -1.57 % |
| rppd with 12 % rhigh (attempt 2) | -0.70 to -0.89 % | -0.68 to -1.24 % |

| Attempt | Change | Worst held error |
|---|---|---|
| 1 | code chosen at 27 C and held; equal 6.5 % steps in place of linear 6 % steps | 4.75 % (slow_cold), 5.47 % (fast_hot) |
| 2 | every array segment split into rppd (+170 ppm/K) and rhigh (-2300 ppm/K) in series; shares of 6, 9 and 12 % run | 6 %: 3.59 %, 4.84 %; 9 %: 3.60 %, 4.52 %; 12 %: 4.13 %, 4.20 % (slow_cold, fast_hot) |

Three bits leave little room. With code 011 on target at typical there are three steps below it and four above, and the fast corner needs a factor near 0.8 at code 000, so the step cannot shrink below about 6.5 %, and half a step leaves about 0.7 % for drift. By hand from the kit model's coefficients (170 ppm/K and 0.4 ppm/K2 for the body, -950 ppm/K for the ends), rppd alone moves the centre by about +0.9 % (to -40 C) and -1.1 % (to 85 C); the OTAs add the rest.

The OTAs' share was found with scratch copies of the trim bench's deck at the fast_hot models (not a bench of the project, and not kept), in which the kit models' trise parameter held chosen devices at 27 C while the rest ran at 85 C. With every array resistor and switch held at 27 C, the centre still fell by 1.04 % (code 000) to 1.58 % (code 111); holding the OTA cores' transistors at 27 C as well left 0.01 %. The in-place loop gain of a section-1 OTA at 1.7 MHz (code 000, stability deck at the fast_hot models) falls from 13.8 at 27 C to 9.6 at 85 C, and its DC loop gain from 2104 to 838. Halving section 2's Miller capacitor reduced that OTA share only to 0.87 %, halving section 1's left it unchanged, and a 1.5 times larger reference current raised it to 1.26 %. That share is larger when hot than when cold, and larger at high codes, so no single rhigh share cancels it at both ends: 12 % gives the lowest worst held error and is kept, at the cost of a wider spread (rhigh moves by -25 to +25 % over the resistor corners against -10 to +10 % for rppd), which puts the fast_hot part beyond code 000 at 27 C. Attempt 3 is the OTA's first stage, whose loop gain at the centre frequency sets that share; it has not been designed yet.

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

Gear's gain moves by 0.44 dB over two decades of reltol and has not settled, while trap's moves by 0.02 dB over one. The bench therefore integrates with trap at reltol 1e-3 and a 1 ns largest step. Image rejection moves by no more than 0.2 dB in any of these runs, because I and Q suffer the same error.

## Run times

Wall times of `signoff sim signoff/iceiq.toml BENCH --corner CORNER` on an eight-core machine, measured from the run folders' file times. The downconvert and startup runs shared the cores with each other (eight ngspice processes in all), so a lone run is somewhat faster.

| Bench | Runs | Wall time |
|---|---|---|
| downconvert | one per corner; two transients side by side, then .noise | 6.8 to 7.0 min per corner |
| startup | one per corner; both starts in one deck | 14.1 to 14.5 min per corner |
| mismatch | 30 samples at tt, spread over the cores by signoff | 1.3 min for all 30 |
| trim | one per corner | 9 s |
| stability | one per corner | 12 s |
| ron | one per corner | 1 s |

The whole of `.ci/run`, on a clean clone of the design as committed and with an empty HOME, took 20 minutes of wall time on the same eight-core machine (1098 s from the tests to the end of the sign-off, of which the spec check took 1096 s, plus the Python package installation). Its verdict was SIGNOFF OPEN, with every failed item on the pending list.

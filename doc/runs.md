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

`signoff sim signoff/iceiq.toml trim --corner CORNER` chooses the code from the eight sweeps at 27 C with the corner's process, resistor and capacitor models, and then sweeps again at the corner's temperature with the code held.

| Corner | Code | Error at 27 C | Error at the corner (centre_trimmed) | Error at code 011 (centre_untrimmed) | Worst held error (centre_held_worst) |
|---|---|---|---|---|---|
| tt, 27 C | 011 | +0.04 % | +0.04 % | +0.04 % | 3.29 % |
| slow_cold, -40 C | 110 | -0.38 % | +1.11 % | -16.12 % | 4.75 % |
| fast_hot, 85 C | 000 | +2.44 % | +0.36 % | +20.54 % | 5.47 % |

At a held code the centre moves by +1.5 % from 27 to -40 C and by -2.1 % from 27 to 85 C. That is of the sign and about the size of the rppd temperature coefficient in the kit's model (170 ppm/K, 1.1 % over 67 K), so the next attempt puts a small share of rhigh (-2300 ppm/K) in series with each branch. A part that sits half a 6.5 % step from target at 27 C therefore ends up to 4.75 % (slow_cold) or 5.47 % (fast_hot) off, which is the figure of the row centre_held_worst. The rows centre_trimmed at the three corners are met only because those three parts sit closer to a code.

| Attempt | Change | Worst held error |
|---|---|---|
| 1 | code chosen at 27 C and held; equal 6.5 % steps in place of linear 6 % steps | 4.75 % (slow_cold), 5.47 % (fast_hot) |

Three bits leave little room. With code 011 on target at typical there are three steps below it and four above, and fast_hot needs a factor near 0.82 at code 000, so the step cannot shrink below about 6.5 %, and half a step (3.2 %) leaves 0.8 % for drift. An rhigh share of about 10 % in each base branch would cancel the first-order drift, but rhigh spreads by ±25 % over the resistor corners, which widens the range that the codes must cover by about 5 %. That trade is the subject of attempt 2 and has not been simulated yet.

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

CI_TIME

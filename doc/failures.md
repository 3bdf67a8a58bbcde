# Design failures

Each entry is a failure met while the first cut was simulated, with its cause and the fix that was made.

## Section-2 phase margin below 55 degrees

The stability bench gave section 2 a differential phase margin of 47 to 52 degrees at tt and 48.6 degrees at slow_cold, code 000, while section 1 had about 90 degrees. Doubling or quadrupling the Miller capacitor did not help, and the loop gain crossed unity at 210 to 220 MHz whatever its value.

Cause: the 2.5 kohm nulling resistor put the compensation zero below the crossover, and above that zero the loop gain flattens at about gm1 times the resistor, which is 3 to 4 with the input pair in weak inversion. The crossover was then set by parasitic poles. Section 1 escaped because its 1 kohm loads cut the second-stage gain.

Fix: the OTA takes the Miller capacitor and nulling resistor as parameters. Section 2 uses 2 pF and 500 ohm, which moves its in-place GBW to about 38 MHz and its margin to at least 73 degrees at every corner. Its damping and cross-coupling resistors were predistorted again for the lower GBW (28.2 k and 5.443 k).

## Mixer switch length not at the lowest Ron times gate capacitance

The first cut used 0.18 um switches. The Ron bench at slow_cold showed the product lowest at 0.13 um (3.69 ps against 4.23 ps at 0.18 um), because from 0.13 to 0.18 um Ron at a fixed width falls by 16 % while the gate capacitance rises by 37 %.

Fix: 0.13 um switches, 24 um wide for about 100 ohm at slow_cold.

## Downconvert transient far too slow

A 0.3 us piece of the whole circuit took over two minutes, so one 7.8 us transient would have taken about an hour. The time step given to `.tran` (20 ps) also became its largest step, so every clock cycle took 350 steps.

Fix: a 1 ns largest step, which leaves the clock edges to the step control, and the wanted and image transients run at the same time as two ngspice processes.

## OTA outputs not held at VDD by an initial condition

In the startup bench, an `.ic` of VDD on the OTA outputs did not keep them there once the supply ramp started, so the preset start was the same as the zero start.

Fix: bench switches tie every OTA output to the supply until the end of the ramp and then open.

## Settling check comparing windows too far apart

The downconvert bench compared gain in the final window with the window 2.46 us earlier, which started only 2.5 us after the tone and had not settled (0.12 dB at reltol 1e-4).

Fix: the earlier window starts half a window (1.23 us) before the final one. Gain still has to agree within 0.1 dB, which bounds the final window's error to about 0.03 dB for the slowest pole.

## Filter common mode 110 mV high at fast_hot

The startup bench at fast_hot ended with every filter output at 0.44 V against a VCM of 0.33 V. VCM itself had risen to 0.42 V.

Cause: the IF pins were biased from VCM through 4 kohm each, and VCM comes from a divider with 11 kohm Thevenin resistance. The CMFB's own offset (+23 mV at fast_hot) drove current from the OTA outputs through the filter resistors and the mixer into the IF pins and on into VCM, which raised the CMFB reference and so closed a common-mode loop with a gain near one.

Fix: each IF pin has its own divider to a quarter of VDD, and VCM feeds only gates. The outputs now sit 9 mV (tt) and 25 mV (fast_hot) above VCM.

## Centre drifts off a held trim code

With the code chosen at 27 C and held, the trim bench's worst held error was 4.75 % at slow_cold and 5.47 % at fast_hot, against 4 %.

Cause: the centre moved by +1.4 to +1.5 % from 27 to -40 C and by -2.0 to -2.5 % from 27 to 85 C at a held code. The rppd temperature coefficient explains about 1 % of that each way; the rest comes from the OTAs, whose in-place loop gain at the centre frequency falls by about 30 % from 27 to 85 C.

Fix, partial: every array segment is rppd with 12 % of its value in rhigh in series, which brings the drift to -0.7 to -0.9 % (cold) and -0.7 to -1.2 % (hot) and the worst held error to 4.13 % and 4.20 %. The row is still not met, and the wider spread of rhigh leaves the fast_hot part +4.24 % off at 27 C at code 000. The OTAs' share remains to be removed. A third attempt at the OTAs then met the row (3.91 % and 3.90 %), as the notes on the section-1 and section-2 loops below and doc/runs.md record.

## Layout rule errors in the first drawn core

The first runs of the kit's DRC deck on the drawn core found four kinds of error. The rppd placement offset had the wrong sign, so the ends of the left and right bias resistors met at the centre line (pSD.b, EXTB.b). On the 0.24 um keepers the PCell widens the active area to 0.3 um under the contacts and stops its Metal1 20 nm inside, so the script's Metal1 extensions, drawn from the active edge, left a gap (M1.b, M1.d). The Metal1 of the dummy gate contacts started below the contact (Cnt.h), and the ntap Metal1, 0.94 um tall, stood out of the 0.7 um supply rail beside a PMOS supply stripe (M1.b).

Fix: the offset sign was corrected, the extensions start inside the PCell's stripe, the dummy contact Metal1 covers the contact, and the supply rail is 1.0 um tall.

## Extracted quadrature error ten times the schematic's

The first extraction of the core gave 0.36, 0.68 and 0.22 deg (tt, slow_cold, fast_hot) at the quad gates against about 0.03 deg on the schematic.

Cause: tracks that cross the whole channel between the divider and the drivers coupled to one phase only, about 10 fF each (clkp to i, clkn to qb, clkp to qb, i to q). Removing groups of coupling capacitors from the extracted netlist showed that the clock group alone moved the error by -0.86 deg and the latch outputs by +0.85 deg, while the LO buses to the quads gave only 0.1 deg.

Fix: vss shields run beside those six tracks, each local net of the right half uses the same track as its left twin, and the clock tracks lie next to the PMOS row. Six track orders were run at slow_cold, giving 0.06 to 0.24 deg, and the order i, q, ib, qb, clkn, clkp was kept (0.078 deg at slow_cold, 0.044 deg at tt).

## Section-1 loop crossing at 230 to 330 MHz with the doubled first stage

With the first stage at 160 uA the stability bench gave section 1 a loop crossover of 232 MHz at tt and 332 MHz at slow_cold, with 59.8 deg at code 000.

Cause: with gm1 near 1.1 mS, the 2.5 kohm nulling resistor flattens the loop gain above its zero at about gm1 times the resistor (2.7), so parasitic poles set the crossing, as in section 2 before.

Fix: the nulling resistor of section 1 is 1.2 kohm, which puts the crossover at 95 to 156 MHz with at least 74 deg.

## Section-2 phase margin of 56.7 deg with a 1.2 pF Miller capacitor

Lowering section 2's Miller capacitor from 2 to 1.2 pF moved its crossover to 102 MHz at fast_hot, where the 500 ohm nulling resistor placed its zero near 1 GHz and gave almost no lead.

Fix: a 1 kohm nulling resistor in section 2, which gives at least 70.0 deg at every corner.

## Output stage at three times the load drew too much power

With the first-stage load at 80 uA, a 48 um output device copying it three times carried 260 to 290 uA, and the filter alone took 3.57 mW.

Fix: the output device copies the load 2.5 times (40 um, 215 uA at tt) and its PMOS source is 40 times the CMFB diode. The downconvert bench at tt measures 3.33 mW on the schematic.

## Startup bench the longest path of CI

The startup bench ran 14 minutes a corner for starts that settled within 0.3 us of the ramp end.

Cause: both starts shared one deck and one time step, every node was saved, and both ran to 6.2 us.

Fix: the two starts run as two ngspice processes side by side, save only the nodes they judge, and stop at 3.0 us when every output has settled at least 1 us before the end with a confirmed slope. Only an unconfirmed start is run again to 7.0 us.

## Settling check passed a slow tail

The old startup check counted an output as settled within 5 mV of its mean over the last 100 ns. A synthetic tail with a 5 us time constant then read about 4.5 us and passed while still 35 mV from its final value.

Fix: the slope over the last microsecond, projected to 5 us after the ramp, must move the output by no more than 1 mV, and the settling tolerance is narrowed by that drift.

## In-phase LO accepted by the quadrature check

The quadrature check averaged the leads of Q over I modulo the period. For an in-phase LO the leads lie near 0 and near 360 deg, and their plain mean can land within the 20 deg tolerance of 90 deg (a synthetic case read +0.2 deg).

Fix: a circular mean of the leads, and every lead must lie within the tolerance of that mean.

## Model's IF pins without a DC path

The first model gave its IF pins only the differential resistance rif. With the downconvert bench's 100 pF coupling capacitors, ngspice found no operating point (singular matrix at if_n, then gmin and source stepping failed).

Fix: the model biases each pin at VCM through 4 kohm, as the chip does, on the pins' common mode only, so the differential load stays rif.

## Cubic term of the wrong sign

The DC sweep of section 1's OTA in its closed loop ran to 0.44 V differential at the output, where the output device leaves saturation and the gain falls by 10 %. The fit of x, x3 and x5 over that sweep put the knee into the fifth-order term and returned an expanding cubic of +0.51 /V2 (downconvert bench at tt, model fit). Stopping the sweep at 0.3 V cured tt, but the clean-clone CI run of commit 98e8899 still gave +0.54 /V2 at slow_cold, where the knee lies near 0.27 V.

Fix: each sweep stops near 0.15 V differential at the output, inside the small-signal part at every corner. Section 1's cubic is then -0.028 (tt), -1.24 (slow_cold) and -0.13 /V2 (fast_hot), compressive everywhere, and section 2's stays within -0.003 /V2.

## Two-tone products at a fixed level below the tones

The first two-tone record read the third-order products at -86 dBc at every level from 2.5 to 40 mV a tone, so they grew with the tones instead of three times as fast. The window opened 5 us after the start, about seven time constants of the filter's poles, and the start's decay leaked into every bin of the window.

Fix: the window opens after 15 us, about twenty time constants, and the products are read on the simulator's own time points. They now grow by 12 dB for every 6 dB of the tones from 20 mV up.

## Quad fit window past the last time point

The transient of iq_core for the quads' fit stopped exactly at the end of its window, and rounding put that end past the last time point, so the fit failed in its first downconvert run.

Fix: the transient runs 5 ns past the window.

## Receiver edges that followed the duty control

The first clock receiver had one plain inverter after its adjustable stage. That stage's output ramps over about 2 ns, so the inverter left edges of 230 to 310 ps at the divider, and their slope moved with the duty control. The divider turned the difference between the two receivers' slopes into 0.6 deg of quadrature error with the clock at 45 and 55 % (core_quadrature bench on the schematic, while the receiver was designed).

Fix: three plain inverters after the adjustable stage, the last sized for the divider's pass gates, the clock buffer, the sense resistor and the clock track, which gives edges near 35 ps whatever the control.

## Adjustable stage with its stack nodes beside the output

An earlier arrangement of the receiver's adjustable stage stopped the startup bench at tt with 'timestep too small' in its start from zero. The cell's comment gives the cause that was found: a stack node between a switch and a current limit dumped its charge onto the stage's output at each edge.

Fix: the switches sit at the rails and the current limits next to the output, so no stack node shares charge with it. The startup bench at tt then started in 0.176 us (`signoff sim signoff/iceiq.toml startup --corner tt`, extracted core).

## Loop gain read through the loop's own distortion

The loop-breaking bench first injected a set of harmonically related tones at duty_ctl in one run. The loop's own distortion of one tone landed on the others and moved their phase by up to 4 deg, so the phase margin depended on which tones were in the set.

Fix: one tone a run, injected after the loop has settled from its rail, one run below and one above the crossover.

## Whole-chain transients stopped by the receiver's slow edge

With the receiver in the core, the whole chain's transients in the downconvert bench stopped with 'timestep too small' shortly after a clock edge, while the receivers' adjustable stages were still switching: the wanted run at tt at 0.693 us, the image run at fast_hot at 0.204 us, and the image run at tt with the clock at 55 % duty at 0.061 us (extracted core). Each time a step of 0.4 ns or more had grown across the flat part of the clock period and landed on the receivers' 2 ns ramp, and Newton's method did not recover as the step was cut. A little of backward Euler's damping in the trapezoidal rule (xmu 0.45 against 0.5) ran through the first point but not the other two, and neither did the default solver in place of KLU.

Fix: the largest step of the whole-chain transients is 0.2 ns, with xmu 0.45 and KLU. Short runs to just past each failing point then passed, and at fast_hot ran faster than with the 1 ns step, because fewer steps were rejected. The startup bench keeps gear with a 1 ns step, which ran through at every corner.

## Receiver cells on the channel wiring

In the first drawing of the receivers, the adjustable stage's output ran beside the wiring of its own channel. The coupling raised the duty loop's gain 2.7 times and its phase margin fell to 37 deg on the extraction.

Fix: compact receiver cells, with the adjustable stage's output kept off the channel wiring.

## Sense nodes coupled to the limit nets

The sense low-passes' output tracks ran beside the nets of the current limits, and the extracted loop rang near 10 MHz.

Fix: shielded sense tracks.

## Supply short when the loop rows grew wider

When the loop's rows were widened, the vdd and vss rails of neighbouring rows met, and LVS found vdd and vss shorted.

Fix: a shared rail at the rows' end, with the loop rows drawn upside down so that like rails face each other.

## Coincident vertical wires

Two vertical wires of different nets were drawn on the same track in one place, and LVS merged the nets.

Fix: every vertical wire of the loop has a track of its own.

## Minor rule errors in the redrawn core

The first DRC runs of the redrawn core found errors of a blocking layer's spacing (1.4 um), shapes off the 10 nm grid and a rail under 1 um wide.

Fix: the script keeps that spacing, snaps every shape to the grid and draws rails 1 um wide.

## Quadrature error over mismatch from the duty loop's offset

In the clean-clone CI run of commit 6651975, the mismatch bench (30 samples at tt, extracted core) gave up to 1.04 deg of quadrature error at the quad gates, and 0.89 and 0.91 deg in two more samples, where the core without its duty loop had stayed within 0.28 deg. The iceiqdownconverter architecture (section Clock duty correction) gives the core 1 deg. The loop settles the internal clocks to its own offset, and the sense nodes sit at a third of the supply behind resistive dividers of narrow rppd, so an offset there weighs about three times as much as one at full swing would; this cause is inferred from the circuit and was not isolated in a run. Image rejection over mismatch still held at 38.1 dB against 30 dB.

Not fixed yet, and listed in signoff/pending: larger sense resistors and input pair, or sense nodes nearer full swing, would cut the offset.

## Faster solver settings in the startup bench stopped at the hold release

To shorten CI, the startup bench was run at tt on commit 6651975 first with KLU in place of the default solver (gear, 1 ns step), then with the downconvert bench's options (trap, xmu 0.45, KLU, 0.2 ns step). Both stopped with 'timestep too small' at 1 us, where the start's hold is released, at a node of the filter's rppd network, while the default solver ran through. Why KLU fails there was not found.

Fix: none taken; the startup bench keeps gear with the default solver and a 1 ns step (Recorded runs, Run times).

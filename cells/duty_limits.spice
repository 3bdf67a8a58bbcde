.subckt duty_limits duty_ctl ibias ngate_p pgate_p ngate_n pgate_n vdd vss

* core bias, 10 uA from the bias tree
xbias ibias ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xbiasp biasn ibias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbiasn biasn biasn vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reference
* Replica of the integrator's mirror diode at its current, so that the control centres where
* the integrator has no systematic offset (0.47 V at slow_cold to 0.82 V at fast_hot).
xrefsink ref biasn vss vss sg13_lv_nmos w=4.8u l=2u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
xref ref ref vdd vdd sg13_lv_pmos w=6u l=3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* voltage to current
* 2.5 uA a side, steered over about 0.2 V of control either way
xtailc tailc biasn vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtailr tailr biasn vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* nmos pair, so that its tails keep 0.18 V at a 0.47 V control
xinc pgate_n duty_ctl tailc vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinr pgate_p ref tailr vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdegen tailc tailr vss rppd w=0.5u l=19u b=0

* floor currents
* 3.75 uA each, so that no limit starves at full steering
xfloorn pgate_n biasn vss vss sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xfloorp pgate_p biasn vss vss sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* pmos limit diodes
* Both limits come through mirrors, because one control voltage on the nmos and pmos limits
* leaves no window at slow_cold. pgate_n carries the control side, pgate_p the reference side.
xdiodepn pgate_n pgate_n vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdiodepp pgate_p pgate_p vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* nmos limit diodes, copies of the pmos ones
xcopyp ngate_p pgate_n vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdiodenp ngate_p ngate_p vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopyn ngate_n pgate_p vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdiodenn ngate_n ngate_n vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends duty_limits

.subckt duty_sense ckp ckn duty_ctl ibias vdd vss

* low-passes of the internal clocks
* A 2:1 divider in the first section puts both sense nodes at a third of vdd, where the pmos
* pair keeps its tail saturated at slow_cold. Poles near 11 and 60 MHz with the pair's gates.
xr1ap ckp filtp vss rppd w=0.5u l=58u b=0
xr1bp filtp vss vss rppd w=0.5u l=115u b=0
xc1p filtp vss cap_cmim w=11.5u l=11.5u
xr2p filtp sensep vss rppd w=0.5u l=58u b=0
xc2p sensep vss cap_cmim w=9u l=9u
xr1an ckn filtn vss rppd w=0.5u l=58u b=0
xr1bn filtn vss vss rppd w=0.5u l=115u b=0
xc1n filtn vss cap_cmim w=11.5u l=11.5u
xr2n filtn sensen vss rppd w=0.5u l=58u b=0
xc2n sensen vss cap_cmim w=9u l=9u

* sink bias, 2.5 uA, degenerated as the sinks
xsinkref sinkgate ibias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsinkdiode sinkgate sinkgate sinkfoot vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsinkdrop sinkfoot vss vss rppd w=0.5u l=50u b=0

* nmos cascode gate, 0.24 V above a cascode's own vgs
xcascref cascgate ibias vdd vdd sg13_lv_pmos w=1.6u l=1u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xcascdiode cascgate cascgate cascfoot vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcascdrop cascfoot vss vss rppd w=0.5u l=230u b=0

* pmos cascode gate, 0.15 V below vdd and a cascode's own vsg
xpcascdrop vdd pcascfoot vss rppd w=0.5u l=144u b=0
xpcascdiode pcascgate pcascgate pcascfoot vdd sg13_lv_pmos w=2.7u l=1u ng=1 as=0.918p ad=0.918p ps=5.88u pd=5.88u
xpcascsink pcascgate sinkgate pcascsinkfoot vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpcascsinkdrop pcascsinkfoot vss vss rppd w=0.5u l=50u b=0

* input pair
* 5.5 uA tail, 5.5 V/us into the integrating capacitor from either rail
xtail tail ibias vdd vdd sg13_lv_pmos w=4.4u l=1u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
* degeneration sets the transconductance near 25 uS, for a 2.8 to 3.5 MHz crossover
xdegenp tail sourcep vss rppd w=0.5u l=20u b=0
xdegenn tail sourcen vss rppd w=0.5u l=20u b=0
* 1.1 mV sigma at the sense nodes; larger gates slowed the second sense pole
xinp foldp sensen sourcep vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinn foldn sensep sourcen vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* folding sinks and cascodes
* Folded, so that the pair's drains sit low and the output swings 0.3 V to vdd - 0.3 V
* with a dc gain near 150; a plain mirror load left 70.
* long and degenerated, 5 uA each
xsinkp foldp sinkgate sinkp vss sg13_lv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsinkdegenp sinkp vss vss rppd w=0.5u l=25u b=0
xsinkn foldn sinkgate sinkn vss sg13_lv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsinkdegenn sinkn vss vss rppd w=0.5u l=25u b=0
xcascp mirror cascgate foldp vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcascn duty_ctl cascgate foldn vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cascoded pmos mirror
* Its diode node is where the integrator has no systematic offset, and duty_limits holds a
* replica of it as the reference of the control. Small gates keep the mirror pole near 15 MHz.
xmirrord mirrors mirror vdd vdd sg13_lv_pmos w=6u l=3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmirrorcd mirror pcascgate mirrors vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmirroro outs mirror vdd vdd sg13_lv_pmos w=6u l=3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmirrorco duty_ctl pcascgate outs vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* integrating capacitor, 1 pF, with a zero near 16 MHz
* The zero gives back the sense filter's lag at the crossover: 77 deg of margin against 62
* without it at slow_cold.
xzero duty_ctl cintz vss rppd w=0.5u l=19u b=0
xcint cintz vss cap_cmim w=25.8u l=25.8u

.ends duty_sense

.subckt clock_receiver in out nlimit plimit vdd vss

* adjustable stage
* The limits sit next to mid, so that no stack node dumps its charge onto mid at an edge.
* switches only, never the limit
xswitchp pstack in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 2x the pmos diode, 12.5 uA at mid control
xlimitp mid plimit pstack vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 2.15x the nmos diode: equal rise and fall delays, and equal delay slopes, so that the two
* receivers' mean delays stay together as the control moves
xlimitn mid nlimit nstack vss sg13_lv_nmos w=2.15u l=0.5u ng=1 as=0.731p ad=0.731p ps=4.98u pd=4.98u
* switches only, never the limit
xswitchn nstack in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* plain stages
* Three inverters, because mid ramps over about 2 ns and a single one left 230 to 310 ps
* edges whose slope followed the control, which the divider turned into 0.6 deg at 45 and 55 %.
xstage1n edge mid vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* sets the rise path's fixed delay against the fall path's
xstage1p edge mid vdd vdd sg13_lv_pmos w=2.65u l=0.13u ng=1 as=0.901p ad=0.901p ps=5.98u pd=5.98u
xstage2n edgeb edge vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pmos 2x for equal edges
xstage2p edgeb edge vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pass gates of the divider, the clock buffer, the sense resistor and the clock track, 35 ps edges
xstage3n out edgeb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pmos 2x for equal edges
xstage3p out edgeb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends clock_receiver

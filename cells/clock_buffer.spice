.subckt clock_buffer in out vdd vss

* small first stage, the load the internal clock sees
xstage1n mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pmos 2x for equal edges
xstage1p mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 50 fF of logic clock input and wire in 100 ps
xstage2n out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pmos 2x for equal edges
xstage2p out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends clock_buffer

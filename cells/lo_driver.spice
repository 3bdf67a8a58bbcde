.subckt lo_driver in out pre pre_other vdd vss

* taper
* fan-out 3 into stage2
xstage1n pre in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* pmos 2x for equal edges
xstage1p pre in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* two switch gates and wire, 120 ps edges at slow_cold
xstage2n out pre vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
* pmos 2x for equal edges
xstage2p out pre vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* half of the cross-coupled pair that aligns complementary edges
* third of stage1, pulls edges together but never holds the node
xalignn pre pre_other vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pmos 2x for equal edges
xalignp pre pre_other vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends lo_driver

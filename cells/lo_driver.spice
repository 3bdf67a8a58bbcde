.subckt lo_driver in out pre pre_other hold vdd vss

* nor first stage
* hold pulls pre low, so every quad gate goes high
* fan-out 3 into stage2
xstage1n pre in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* static hold only
xholdn pre hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* two in series, each twice the inverter's width for equal edges
xstage1p pre in stack vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xholdp stack hold vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* two switch gates and wire, 120 ps edges at slow_cold
xstage2n out pre vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
* pmos 2x for equal edges
xstage2p out pre vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* half of the cross-coupled pair that aligns complementary edges
* third of stage1, pulls edges together but never holds the node
xalignn pre pre_other vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Its pull-up is cut by hold, because it would otherwise fight the held node.
xalignp pre pre_other align_stack vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xaligngate align_stack hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends lo_driver

.subckt bias_tree iref ib1 ib2 ib3 ib4 ib5 vcm vdd vss

* reference diode
xmref iref iref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u $ 20 uA, long L for mirror accuracy

* ota bias sinks
xmb1 ib1 iref vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u $ half the reference, 10 uA
xmb2 ib2 iref vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u $ half the reference, 10 uA
xmb3 ib3 iref vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u $ half the reference, 10 uA
xmb4 ib4 iref vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u $ half the reference, 10 uA

* duty loop bias sink
xmb5 ib5 iref vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u $ half the reference, 10 uA

* common-mode reference
* A plain divider, so VCM follows VDD down and keeps the mixer switches their overdrive
* at slow_cold. It only drives gates and megohm resistors.
xrtop vdd vcm vss rppd w=1u l=173u b=0 $ 45 kohm, 20 uA at 1.2 V
xrbot vcm vss vss rppd w=1u l=57.5u b=0 $ 15 kohm, sets 0.30 V at 1.2 V
xcdec vcm vss cap_cmim w=60u l=60u $ 5.4 pF decoupling

.ends bias_tree

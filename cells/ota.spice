.subckt ota_cmfb outp outn vcm pg ibias vdd vss

* output common-mode sense
xrsa outp cms vss rppd w=0.5u l=100u b=0 $ 52 kohm, light against the 0.93 kohm load
xrsb outn cms vss rppd w=0.5u l=100u b=0 $ 52 kohm, light against the 0.93 kohm load
xcsa outp cms cap_cmim w=8.2u l=8.2u $ 0.1 pF, bypasses the sense resistor and the pair gate
xcsb outn cms cap_cmim w=8.2u l=8.2u $ 0.1 pF, bypasses the sense resistor and the pair gate

* common-mode amplifier
* Own well for the same headroom reason as the input pair.
xmct ctail ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u $ 2x reference, 20 uA
xmc1 cn1 cms ctail ctail sg13_lv_pmos w=20u l=0.5u ng=4 as=5p ad=5p ps=24u pd=24u $ 10 uA, deep weak inversion
xmc2 cn2 vcm ctail ctail sg13_lv_pmos w=20u l=0.5u ng=4 as=5p ad=5p ps=24u pd=24u $ 10 uA, deep weak inversion
xmn1 cn1 cn1 vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.7u pd=5.7u $ 10 uA diode
xmn2 cn2 cn2 vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.7u pd=5.7u $ balances the pair drains
xmn3 pg cn1 vss vss sg13_lv_nmos w=5u l=0.5u ng=2 as=1.3p ad=1.3p ps=8u pd=8u $ 2x copy, 20 uA into the PMOS diode
* A fixed source carries most of the copy, so the diode is small and the sense gain is four
* times that of a plain mirror. At power-up it also pulls pg to vdd and turns the output sources off.
xmpf pg ibias vdd vdd sg13_lv_pmos w=7.5u l=1u ng=1 as=2.6p ad=2.6p ps=16u pd=16u $ 15 uA fixed share
xmp pg pg vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u $ 5 uA, one 40th of the output source

.ends ota_cmfb

.subckt ota inp inn outp outn vcm ibias vdd vss params: cc=0.49p rz=1.2k
xcore inp inn outp outn pg ibias vdd vss ota_core cc={cc} rz={rz}
xcmfb outp outn vcm pg ibias vdd vss ota_cmfb
.ends ota

.subckt ota_core inp inn outp outn pg ibias vdd vss params: cc=0.49p rz=1.2k

* bias
xmbias ibias ibias vdd vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u $ 10 uA reference diode, long L for mirror accuracy
xmtail tail ibias vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=20p ad=20p ps=88u pd=88u $ 16x reference, 160 uA tail for the pair's gm

* cascode bias
xmcp vcp ibias vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.7u pd=5.7u $ 5 uA copy
xrcp vcp vss vss rppd w=1u l=69u b=0 $ 18 kohm, cascode gate near 0.09 V leaves the pair about 0.2 V of drain room
xmcn vbn ibias vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.7u pd=5.7u $ 5 uA copy
xrcn vbn dn vss rppd w=1u l=123u b=0 $ 32 kohm, splits the first-stage node between the load and its cascode
xmdn dn dn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u $ same density as the cascode

* input pair
* The pair and its cascodes sit in their own well tied to the tail, because body effect
* would eat the tail headroom at slow_cold with the inputs at 0.30 V.
xm1a da inp tail tail sg13_lv_pmos w=80u l=0.5u ng=8 as=20p ad=20p ps=86u pd=86u $ moderate inversion at 80 uA, VSG about 0.46 V
xm1b db inn tail tail sg13_lv_pmos w=80u l=0.5u ng=8 as=20p ad=20p ps=86u pd=86u $ moderate inversion at 80 uA, VSG about 0.46 V
xm2a xa vcp da tail sg13_lv_pmos w=80u l=0.3u ng=8 as=20p ad=20p ps=86u pd=86u $ cascode, wide for a small VSG
xm2b xb vcp db tail sg13_lv_pmos w=80u l=0.3u ng=8 as=20p ad=20p ps=86u pd=86u $ cascode, wide for a small VSG

* first-stage loads
xm3a sa cmx vss vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4p ad=4p ps=20u pd=20u $ 80 uA, dense so the output gate leaves the cascode room
xm3b sb cmx vss vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4p ad=4p ps=20u pd=20u $ 80 uA, dense so the output gate leaves the cascode room
xm4a xa vbn sa vss sg13_lv_nmos w=32u l=1u ng=8 as=8p ad=8p ps=40u pd=40u $ cascode, wide and long to keep its gain at 0.18 V hot
xm4b xb vbn sb vss sg13_lv_nmos w=32u l=1u ng=8 as=8p ad=8p ps=40u pd=40u $ cascode, wide and long to keep its gain at 0.18 V hot

* first-stage common mode
xrcma xa cmx vss rppd w=0.5u l=1500u b=0 $ 780 kohm, the main conductance at the first-stage node
xrcmb xb cmx vss rppd w=0.5u l=1500u b=0 $ 780 kohm, the main conductance at the first-stage node
xccma xa cmx cap_cmim w=5.8u l=5.8u $ 50 fF, keeps the load gates on the common mode above 5 MHz
xccmb xb cmx cap_cmim w=5.8u l=5.8u $ 50 fF, keeps the load gates on the common mode above 5 MHz

* output stage
xm5a outp xa vss vss sg13_lv_nmos w=40u l=0.5u ng=10 as=10p ad=10p ps=50u pd=50u $ 2.5x first-stage load, 215 uA, gm against the section-1 load
xm5b outn xb vss vss sg13_lv_nmos w=40u l=0.5u ng=10 as=10p ad=10p ps=50u pd=50u $ 2.5x first-stage load, 215 uA, gm against the section-1 load
xm6a outp pg vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=10p ad=10p ps=48u pd=48u $ 40x the common-mode diode, 200 uA
xm6b outn pg vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=10p ad=10p ps=48u pd=48u $ 40x the common-mode diode, 200 uA

* miller compensation
xrza xa za vss rppd w=1u l={(rz-70)*1.012e-6/260} b=0 $ zero in the left half plane near the output pole
xrzb xb zb vss rppd w=1u l={(rz-70)*1.012e-6/260} b=0 $ zero in the left half plane near the output pole
xcca za outp cap_cmim w={sqrt(cc/1.5e-3)} l={sqrt(cc/1.5e-3)} $ sets the loaded GBW with gm of the pair
xccb zb outn cap_cmim w={sqrt(cc/1.5e-3)} l={sqrt(cc/1.5e-3)} $ sets the loaded GBW with gm of the pair

* wire load
xwpa outp vss cparasitic c=20f
xwpb outn vss cparasitic c=20f

.ends ota_core

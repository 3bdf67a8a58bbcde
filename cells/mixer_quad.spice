.subckt mixer_quad inp inn lop lon outp outn vss

* l 0.18 for the lowest ron x cgate at slow_cold, w 20 for 100 ohm there
xstraightp outp lop inp vss sg13_lv_nmos w=20u l=0.18u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* same as its three twins
xstraightn outn lop inn vss sg13_lv_nmos w=20u l=0.18u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* same as its three twins
xcrossp outn lon inp vss sg13_lv_nmos w=20u l=0.18u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* same as its three twins
xcrossn outp lon inn vss sg13_lv_nmos w=20u l=0.18u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

.ends mixer_quad

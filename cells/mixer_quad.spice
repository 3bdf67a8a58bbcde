.subckt mixer_quad inp inn lop lon outp outn vss

* l 0.13 for the lowest ron x cgate at slow_cold, w 24 for 100 ohm there
* junctions as drawn: four 6 um fingers, each with its own output stripe and an if stripe shared with the other quad
xstraightp outp lop inp vss sg13_lv_nmos w=24u l=0.13u ng=4 as=4.56p ad=8.16p ps=25.5u pd=50.7u
xstraightn outn lop inn vss sg13_lv_nmos w=24u l=0.13u ng=4 as=4.56p ad=8.16p ps=25.5u pd=50.7u
xcrossp outn lon inp vss sg13_lv_nmos w=24u l=0.13u ng=4 as=4.56p ad=8.16p ps=25.5u pd=50.7u
xcrossn outp lon inn vss sg13_lv_nmos w=24u l=0.13u ng=4 as=4.56p ad=8.16p ps=25.5u pd=50.7u

.ends mixer_quad

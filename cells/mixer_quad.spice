.subckt mixer_quad inp inn lop lon outp outn vss

* l 0.13 for the lowest ron x cgate at slow_cold, w 24 for 100 ohm there
xstraightp outp lop inp vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.5u pd=25.8u
xstraightn outn lop inn vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.5u pd=25.8u
xcrossp outn lon inp vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.5u pd=25.8u
xcrossn outp lon inn vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.5u pd=25.8u

.ends mixer_quad

* Every segment of the array is rppd with a share of rhigh in series. rppd rises by
* 170 ppm/K and rhigh falls by 2300 ppm/K, so 9.8 % of rhigh cancels the rppd drift and
* part of the OTAs', which lowers the centre when hot. A larger share trades cold error
* for hot error, because the curvature of rhigh is larger cold.
.param rhigh_share=0.098

.subckt rtrim a b t2 t1 t0 vdd vss params: r=1k
* conductance rho^(code-3)/r, t2 raises every branch by rho^4
.param rho=1.065
.param span={rho*rho*rho*rho}

* branch resistances
* A parallel array is linear in t1/t0 and cannot follow a power law there. Code 000 sits
* at rho^-3 and code 011 on r, and the bits give equal steps from 000 to 010, which keeps
* the largest step low and leaves the step from 010 to 011 smaller.
.param base={1/(rho*rho*rho)}
.param frac0={base*(sqrt(4*rho*rho*rho+5)-3)/2}
.param frac1={1-base-frac0}
.param rbase={r/base}
.param rcopy={rbase/(span-1)}
.param r0off={r/frac0}
.param r0on={r0off/span}
.param r1off={r/frac1}
.param r1on={r1off/span}

* switch width in um for 1 % of its branch at tt
* The tt on-resistance (1160 ohm um at L = 0.13 um, source at 0.30 V) is taken out of the
* rppd, so only its drift over corners reaches the ratio.
.param ronw=1160
.param wcopy={max(1, ronw/(0.01*rcopy))}
.param w0={max(1, ronw/(0.01*r0on))}
.param w1={max(1, ronw/(0.01*r1on))}
.param tail0={r0off-r0on}
.param tail1={r1off-r1on}
.param rb0={(tail0+sqrt(tail0*tail0+4*tail0*ronw/w0))/2}
.param rb1={(tail1+sqrt(tail1*tail1+4*tail1*ronw/w1))/2}
.param ra0={r0off-rb0-ronw/w0}
.param ra1={r1off-rb1-ronw/w1}
.param rc={rcopy-ronw/wcopy}

* base
* 0.828/r, always on
xbase a b vss rseg r={rbase}
* 0.237/r, the base scaled by rho^4 - 1
xcopy a ncopy vss rseg r={rc}
* 1 % of the copy branch
xs2 ncopy t2 b vss sg13_lv_nmos w={wcopy*1e-6} l=0.13u ng=1 as={wcopy*0.29e-12} ad={wcopy*0.29e-12} ps={2*(wcopy+0.29)*1e-6} pd={2*(wcopy+0.29)*1e-6}

* bit 0
* 0.056/r with t2 low, rho^4 times that with the tail shorted
xa0 a m0 vss rseg r={ra0}
xb0 m0 n0 vss rseg r={rb0}
* 1 % of the bit branch
xs20 m0 t2 n0 vss sg13_lv_nmos w={w0*1e-6} l=0.13u ng=1 as={w0*0.29e-12} ad={w0*0.29e-12} ps={2*(w0+0.29)*1e-6} pd={2*(w0+0.29)*1e-6}
xs0 n0 t0 b vss sg13_lv_nmos w={w0*1e-6} l=0.13u ng=1 as={w0*0.29e-12} ad={w0*0.29e-12} ps={2*(w0+0.29)*1e-6} pd={2*(w0+0.29)*1e-6}

* bit 1
* 0.116/r with t2 low, rho^4 times that with the tail shorted
xa1 a m1 vss rseg r={ra1}
xb1 m1 n1 vss rseg r={rb1}
* 1 % of the bit branch
xs21 m1 t2 n1 vss sg13_lv_nmos w={w1*1e-6} l=0.13u ng=1 as={w1*0.29e-12} ad={w1*0.29e-12} ps={2*(w1+0.29)*1e-6} pd={2*(w1+0.29)*1e-6}
xs1 n1 t1 b vss sg13_lv_nmos w={w1*1e-6} l=0.13u ng=1 as={w1*0.29e-12} ad={w1*0.29e-12} ps={2*(w1+0.29)*1e-6} pd={2*(w1+0.29)*1e-6}
.ends rtrim

.subckt rseg a b vss params: r=1k
* rppd and rhigh in series, rhigh_share of r in rhigh
.param rh={rhigh_share*r}
.param rp={r-rh}
* rppd: 260 ohm/sq on w + 0.012 um plus 70 ohm um of ends. The width keeps the ends near
* 1 % of the part, because they do not follow the sheet corners.
.param wp={min(8u, max(0.5u, 7e-3/rp))}
.param lp={(rp-70e-6/wp)*(wp+0.012e-6)/260}
* rhigh: 1360 ohm/sq on w - 0.08 um plus 160 ohm um of ends. The width keeps the length
* near 1.5 um, above the 0.96 um minimum, for the short ones.
.param wh={min(20u, max(0.5u, 2.2e-3/rh))}
.param lh={(rh-160e-6/wh)*(wh-0.08e-6)/1360}
xp a m vss rppd w={wp} l={lp} b=0 $ the rest of the segment
xh m b vss rhigh w={wh} l={lh} b=0 $ rhigh_share of the segment, for its negative temperature coefficient
.ends rseg

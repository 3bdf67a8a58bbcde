.subckt rtrim a b t2 t1 t0 vdd vss params: r=1k
* conductance rho^(code-3)/r, t2 raises every branch by rho^4
.param rho=1.065
.param span={rho*rho*rho*rho}

* branch resistances
* A parallel array cannot follow a power law in t1/t0, so the bow of the four codes is
* split between the ends and the middle, and the sum is scaled to put code 011 on r.
.param bow={(rho-1)*(rho-1)*(rho+1)}
.param scale={1/(rho*rho*rho-bow/4)}
.param rbase={r/(scale*(1-bow/4))}
.param rcopy={rbase/(span-1)}
.param r0off={r/(scale*(rho-1+bow/2))}
.param r0on={r0off/span}
.param r1off={r/(scale*(rho*rho-1+bow/2))}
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

* rppd width and length
* Body 260 ohm/sq on w + 0.012 um plus 35 ohm um at each end. The width keeps the ends near
* 1 % of each resistor, because they do not follow the sheet corners.
.param wbase={min(8u, max(0.5u, 7e-3/rbase))}
.param wc={min(8u, max(0.5u, 7e-3/rc))}
.param wa0={min(8u, max(0.5u, 7e-3/ra0))}
.param wb0={min(8u, max(0.5u, 7e-3/rb0))}
.param wa1={min(8u, max(0.5u, 7e-3/ra1))}
.param wb1={min(8u, max(0.5u, 7e-3/rb1))}

* base
* 0.828/r, always on
xbase a b vss rppd w={wbase} l={(rbase-70e-6/wbase)*(wbase+0.012e-6)/260} b=0
* 0.237/r, the base scaled by rho^4 - 1
xcopy a ncopy vss rppd w={wc} l={(rc-70e-6/wc)*(wc+0.012e-6)/260} b=0
* 1 % of the copy branch
xs2 ncopy t2 b vss sg13_lv_nmos w={wcopy*1e-6} l=0.13u ng=1 as={wcopy*0.29e-12} ad={wcopy*0.29e-12} ps={2*(wcopy+0.29)*1e-6} pd={2*(wcopy+0.29)*1e-6}

* bit 0
* 0.058/r with t2 low, rho^4 times that with the tail shorted
xa0 a m0 vss rppd w={wa0} l={(ra0-70e-6/wa0)*(wa0+0.012e-6)/260} b=0
xb0 m0 n0 vss rppd w={wb0} l={(rb0-70e-6/wb0)*(wb0+0.012e-6)/260} b=0
* 1 % of the bit branch
xs20 m0 t2 n0 vss sg13_lv_nmos w={w0*1e-6} l=0.13u ng=1 as={w0*0.29e-12} ad={w0*0.29e-12} ps={2*(w0+0.29)*1e-6} pd={2*(w0+0.29)*1e-6}
xs0 n0 t0 b vss sg13_lv_nmos w={w0*1e-6} l=0.13u ng=1 as={w0*0.29e-12} ad={w0*0.29e-12} ps={2*(w0+0.29)*1e-6} pd={2*(w0+0.29)*1e-6}

* bit 1
* 0.115/r with t2 low, rho^4 times that with the tail shorted
xa1 a m1 vss rppd w={wa1} l={(ra1-70e-6/wa1)*(wa1+0.012e-6)/260} b=0
xb1 m1 n1 vss rppd w={wb1} l={(rb1-70e-6/wb1)*(wb1+0.012e-6)/260} b=0
* 1 % of the bit branch
xs21 m1 t2 n1 vss sg13_lv_nmos w={w1*1e-6} l=0.13u ng=1 as={w1*0.29e-12} ad={w1*0.29e-12} ps={2*(w1+0.29)*1e-6} pd={2*(w1+0.29)*1e-6}
xs1 n1 t1 b vss sg13_lv_nmos w={w1*1e-6} l=0.13u ng=1 as={w1*0.29e-12} ad={w1*0.29e-12} ps={2*(w1+0.29)*1e-6} pd={2*(w1+0.29)*1e-6}
.ends rtrim

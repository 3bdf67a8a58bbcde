loop gain of the four filter amplifiers in place, differential and common mode, Tian's method
.include $ROOT/cells/cb_filter.spice
.include $ROOT/cells/ota.spice

vdd vdd 0 {vdd}
iref vdd iref dc 20u
rref vdd iref 1meg
xbias iref ib1 ib2 ib3 ib4 vdd vcm vdd 0 bias_tree
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* mixer impedance at the common mode
evcm drive 0 vcm 0 1
rip drive fip 150
rin drive fin 150
rqp drive fqp 150
rqn drive fqn 150

xnetwork fip fin fqp fqn y2ip y2in y2qp y2qn t2 t1 t0 s1ivp s1ivn y1ip y1in s1qvp s1qvn y1qp y1qn
+ s2ivp s2ivn s2qvp s2qvn vdd 0 cb_network

* sampling holds on the outputs
xhip y2ip 0 cap_cmim w=25.8u l=25.8u
xhin y2in 0 cap_cmim w=25.8u l=25.8u
xhqp y2qp 0 cap_cmim w=25.8u l=25.8u
xhqn y2qn 0 cap_cmim w=25.8u l=25.8u

* each amplifier as in the ota cell, with the loop broken at its outputs
* so that the common-mode feedback loop is opened too
x1icore s1ivp s1ivn a1ip a1in pg1i ib1 vdd 0 ota_core cc={cc_section1} rz={rz_section1}
x1icmfb y1ip y1in vcm pg1i ib1 vdd 0 ota_cmfb
x1qcore s1qvp s1qvn a1qp a1qn pg1q ib2 vdd 0 ota_core cc={cc_section1} rz={rz_section1}
x1qcmfb y1qp y1qn vcm pg1q ib2 vdd 0 ota_cmfb
x2icore s2ivp s2ivn a2ip a2in pg2i ib3 vdd 0 ota_core cc={cc_section2} rz={rz_section2}
x2icmfb y2ip y2in vcm pg2i ib3 vdd 0 ota_cmfb
x2qcore s2qvp s2qvn a2qp a2qn pg2q ib4 vdd 0 ota_core cc={cc_section2} rz={rz_section2}
x2qcmfb y2qp y2qn vcm pg2q ib4 vdd 0 ota_cmfb

* loop probes
v1ip a1ip y1ip dc 0 ac 0
v1in a1in y1in dc 0 ac 0
v1qp a1qp y1qp dc 0 ac 0
v1qn a1qn y1qn dc 0 ac 0
v2ip a2ip y2ip dc 0 ac 0
v2in a2in y2in dc 0 ac 0
v2qp a2qp y2qp dc 0 ac 0
v2qn a2qn y2qn dc 0 ac 0
i1ip 0 y1ip dc 0 ac 0
i1in 0 y1in dc 0 ac 0
i1qp 0 y1qp dc 0 ac 0
i1qn 0 y1qn dc 0 ac 0
i2ip 0 y2ip dc 0 ac 0
i2in 0 y2in dc 0 ac 0
i2qp 0 y2qp dc 0 ac 0
i2qn 0 y2qn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply_level = "$&supply"

foreach code 000 111
  let level = ($code gt 0) * $supply_level
  alter vt2 dc = $&level
  alter vt1 dc = $&level
  alter vt0 dc = $&level

  foreach amp 1i 1q 2i 2q
    * the n side in antiphase opens the differential loop, in phase the common-mode loop
    foreach phase 180 0
      * voltage injection
      alter v{$amp}p acmag = 1
      alter v{$amp}n acmag = 1
      alter v{$amp}n acphase = $phase
      ac dec 40 10k 3g
      let av = (v(y{$amp}p) + (1 - 2 * ($phase gt 90)) * v(y{$amp}n)) / 2
      let bv = (i(v{$amp}p) + (1 - 2 * ($phase gt 90)) * i(v{$amp}n)) / 2
      set voltage_run = $curplot

      * current injection
      alter v{$amp}p acmag = 0
      alter v{$amp}n acmag = 0
      alter i{$amp}p acmag = 1
      alter i{$amp}n acmag = 1
      alter i{$amp}n acphase = $phase
      ac dec 40 10k 3g
      let ci = (v(y{$amp}p) + (1 - 2 * ($phase gt 90)) * v(y{$amp}n)) / 2
      let di = (i(v{$amp}p) + (1 - 2 * ($phase gt 90)) * i(v{$amp}n)) / 2
      alter i{$amp}p acmag = 0
      alter i{$amp}n acmag = 0

      let a = {$voltage_run}.av
      let b = {$voltage_run}.bv
      let loop = (2 * (b * ci - a * di) - a - di) / (2 * (a * di - b * ci) + a + di + 1)
      wrdata loop_{$amp}_{$phase}_{$code}.txt loop
    end
  end
end
.endc
.end

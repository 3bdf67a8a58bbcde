on-resistance and gate capacitance of the mixer switch against its length
* w 24 um in four fingers as in the quad, gate at vdd, channel at the 0.30 V common mode
* ron from a 10 mV drain step, gate capacitance from the gate current at the lo frequency

vcm cm 0 0.3
vdrain dr cm 10m

.param width=24u
xl130 d130 g130 cm 0 sg13_lv_nmos w={width} l=0.13u ng=4 as=6.36p ad=4.56p ps=38.5u pd=25.8u
xl150 d150 g150 cm 0 sg13_lv_nmos w={width} l=0.15u ng=4 as=6.36p ad=4.56p ps=38.5u pd=25.8u
xl180 d180 g180 cm 0 sg13_lv_nmos w={width} l=0.18u ng=4 as=6.36p ad=4.56p ps=38.5u pd=25.8u
xl240 d240 g240 cm 0 sg13_lv_nmos w={width} l=0.24u ng=4 as=6.36p ad=4.56p ps=38.5u pd=25.8u
xl300 d300 g300 cm 0 sg13_lv_nmos w={width} l=0.30u ng=4 as=6.36p ad=4.56p ps=38.5u pd=25.8u

* drain probes
vd130 dr d130 0
vd150 dr d150 0
vd180 dr d180 0
vd240 dr d240 0
vd300 dr d300 0

* gate drive
vg130 g130 0 {vdd} ac 1
vg150 g150 0 {vdd} ac 1
vg180 g180 0 {vdd} ac 1
vg240 g240 0 {vdd} ac 1
vg300 g300 0 {vdd} ac 1

.control
op
foreach length 130 150 180 240 300
  let ron = 10m / i(vd{$length})
  echo "ron_l{$length} = $&ron"
end

let ron130 = 10m / i(vd130)
let ron150 = 10m / i(vd150)
let ron180 = 10m / i(vd180)
let ron240 = 10m / i(vd240)
let ron300 = 10m / i(vd300)

alter vdrain dc = 0
ac lin 1 71.5meg 71.5meg
foreach length 130 150 180 240 300
  let cgate = abs(imag(i(vg{$length}))) / (2 * pi * 71.5e6) * 1e15
  let product = cgate * op1.ron{$length}
  echo "cgate_ff_l{$length} = $&cgate"
  echo "ron_cgate_fs_l{$length} = $&product"
end
.endc
.end

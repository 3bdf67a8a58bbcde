startup of the whole down-converter from a supply ramp, from zero and from outputs at vdd
.include $ROOT/cells/iq_downconverter.spice
.include $ROOT/cells/iq_core.spice
.include $ROOT/cells/cb_filter.spice

* supply ramp and running clock, shared by both copies
vdd vdd 0 pwl(0 0 1u {vdd})
vclkp cp 0 pulse(0 {vdd} 0 100p 100p 3.396503e-09 6.993007e-09)
vclkn cn 0 pulse({vdd} 0 0 100p 100p 3.396503e-09 6.993007e-09)

* zero start
xzero vdd 0 zero_clk_p zero_clk_n zero_if_p zero_if_n zero_iref 0 vdd vdd
+ zero_oip zero_oin zero_oqp zero_oqn iq_downconverter
rclkp_zero cp zero_clk_p 50
rclkn_zero cn zero_clk_n 50
izero vdd zero_iref dc 20u
rref_zero vdd zero_iref 1meg
cifp_zero zero_if_p zero_sp 100p
cifn_zero zero_if_n zero_sn 100p
rifp_zero zero_sp 0 50
rifn_zero zero_sn 0 50

* preset start
xpreset vdd 0 preset_clk_p preset_clk_n preset_if_p preset_if_n preset_iref 0 vdd vdd
+ preset_oip preset_oin preset_oqp preset_oqn iq_downconverter
rclkp_preset cp preset_clk_p 50
rclkn_preset cn preset_clk_n 50
ipreset vdd preset_iref dc 20u
rref_preset vdd preset_iref 1meg
cifp_preset preset_if_p preset_sp 100p
cifn_preset preset_if_n preset_sn 100p
rifp_preset preset_sp 0 50
rifn_preset preset_sn 0 50

* every ota output of the second copy held at vdd through the ramp
* An .ic on these nodes does not hold them once the supply ramp starts, so switches do.
vhold hold 0 pwl(0 1 0.999u 1 1u 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
shold1ip xpreset.xfilter.s1ip vdd hold 0 hold_switch
shold1in xpreset.xfilter.s1in vdd hold 0 hold_switch
shold1qp xpreset.xfilter.s1qp vdd hold 0 hold_switch
shold1qn xpreset.xfilter.s1qn vdd hold 0 hold_switch
shold2ip preset_oip vdd hold 0 hold_switch
shold2in preset_oin vdd hold 0 hold_switch
shold2qp preset_oqp vdd hold 0 hold_switch
shold2qn preset_oqn vdd hold 0 hold_switch

* sampling holds on every output
xhold_zero_ip zero_oip 0 cap_cmim w=25.8u l=25.8u
xhold_zero_in zero_oin 0 cap_cmim w=25.8u l=25.8u
xhold_zero_qp zero_oqp 0 cap_cmim w=25.8u l=25.8u
xhold_zero_qn zero_oqn 0 cap_cmim w=25.8u l=25.8u
xhold_preset_ip preset_oip 0 cap_cmim w=25.8u l=25.8u
xhold_preset_in preset_oin 0 cap_cmim w=25.8u l=25.8u
xhold_preset_qp preset_oqp 0 cap_cmim w=25.8u l=25.8u
xhold_preset_qn preset_oqn 0 cap_cmim w=25.8u l=25.8u

.option method=gear reltol=1e-3
.tran 1n 6.2u 0 1n uic
.control
set wr_singlescale
set wr_vecnames
run
let zero_lo_i = v(xzero.xcore.lo_i)
let zero_lo_q = v(xzero.xcore.lo_q)
let zero_s1i = (v(xzero.xfilter.s1ip) + v(xzero.xfilter.s1in)) / 2
let zero_s1q = (v(xzero.xfilter.s1qp) + v(xzero.xfilter.s1qn)) / 2
let zero_s2i = (v(zero_oip) + v(zero_oin)) / 2
let zero_s2q = (v(zero_oqp) + v(zero_oqn)) / 2
let preset_lo_i = v(xpreset.xcore.lo_i)
let preset_lo_q = v(xpreset.xcore.lo_q)
let preset_s1i = (v(xpreset.xfilter.s1ip) + v(xpreset.xfilter.s1in)) / 2
let preset_s1q = (v(xpreset.xfilter.s1qp) + v(xpreset.xfilter.s1qn)) / 2
let preset_s2i = (v(preset_oip) + v(preset_oin)) / 2
let preset_s2q = (v(preset_oqp) + v(preset_oqn)) / 2
wrdata startup.txt zero_lo_i zero_lo_q zero_s1i zero_s1q zero_s2i zero_s2q preset_lo_i preset_lo_q preset_s1i preset_s1q preset_s2i preset_s2q
.endc
.end

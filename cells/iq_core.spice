.subckt iq_core clkp clkn ifp ifn ip in qp qn ibias lo_hold clkout vdd vss

* clock receivers with duty correction
* receiver n is driven in the opposite sense, so ckp and ckn stay complementary
xreceiverp clkp ckp ngate_p pgate_p vdd vss clock_receiver
xreceivern clkn ckn ngate_n pgate_n vdd vss clock_receiver
* duty_ctl must stay a net between these two instances, because the loop-gain bench breaks it there
xsense ckp ckn duty_ctl ibias vdd vss duty_sense
xlimits duty_ctl ibias ngate_p pgate_p ngate_n pgate_n vdd vss duty_limits

xdivider ckp ckn i ib q qb vdd vss lo_divider

* one driver per phase
xdriveri i lo_i pre_i pre_ib lo_hold vdd vss lo_driver
xdriverib ib lo_ib pre_ib pre_i lo_hold vdd vss lo_driver
xdriverq q lo_q pre_q pre_qb lo_hold vdd vss lo_driver
xdriverqb qb lo_qb pre_qb pre_q lo_hold vdd vss lo_driver

* clock for the logic, and an equal load on the other phase
xclkout ckp clkout vdd vss clock_buffer
xclkdummy ckn clkout_dummy vdd vss clock_buffer

* quads
xmixeri ifp ifn lo_i lo_ib ip in vss mixer_quad
xmixerq ifp ifn lo_q lo_qb qp qn vss mixer_quad

* if pin bias
* Each pin has its own divider to a quarter of vdd, the filter's common mode, with 4 kohm
* Thevenin resistance, so that a 100 pF input coupling capacitor charges within the start-up
* time. Tying the pins to the filter's vcm instead let the filter's common-mode current move vcm.
xbiasup ifp vdd vss rppd w=0.5u l=31.4u b=0
xbiasdp ifp vss vss rppd w=0.5u l=10.4u b=0
xbiasun ifn vdd vss rppd w=0.5u l=31.4u b=0
xbiasdn ifn vss vss rppd w=0.5u l=10.4u b=0

.ends iq_core

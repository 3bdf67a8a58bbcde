.subckt iq_downconverter VDD VSS CLK_P CLK_N IF_P IF_N IREF TRIM2 TRIM1 TRIM0 OUT_IP OUT_IN OUT_QP OUT_QN

* lo_hold stays low and the logic clock unused until the calibration logic is placed
xcore CLK_P CLK_N IF_P IF_N mix_ip mix_in mix_qp mix_qn bias5 VSS clk_logic VDD VSS iq_core
xfilter mix_ip mix_in mix_qp mix_qn OUT_IP OUT_IN OUT_QP OUT_QN TRIM2 TRIM1 TRIM0
+ bias1 bias2 bias3 bias4 vcm VDD VSS cb_filter
xbias IREF bias1 bias2 bias3 bias4 bias5 vcm VDD VSS bias_tree

* core to filter routing, about 300 um each
xwip mix_ip VSS cparasitic c=60f
xwin mix_in VSS cparasitic c=60f
xwqp mix_qp VSS cparasitic c=60f
xwqn mix_qn VSS cparasitic c=60f

.ends

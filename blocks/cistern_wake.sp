* cistern-wake receiver

.subckt cistern_wake vdd vss rf_in rf_load en clk thr3 thr2 thr1 thr0 rx_data trim_done
+ tc6 tc5 tc4 tc3 tc2 tc1 tc0 det_sig det_ref

* bias and RF stage
Xric en vb_cs vb_cg ib_core vdd vss ric_bias
Xrf rf_in rf_load vb_cs vb_cg vdd vss rf_stage
Xw1 vb_cs vss cparasitic c=10f
Xw2 vb_cg vss cparasitic c=10f
Xw3 ib_core vss cparasitic c=20f

* offset core
Xcore rf_load det_sig det_ref d6 d5 d4 d3 d2 d1 d0 half clk dec ib_core vdd vss offset_core

* trim logic
@LOGIC@

.ends cistern_wake

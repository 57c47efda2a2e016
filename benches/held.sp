* Receiver with a held trim code

* Receiver top with the trim logic's outputs held: code bits, half step off, cmp_en high.
* Its devices come in the same order as in the receiver top, so that a mismatch sample
* draws the same values as in the trim bench at the same seed.
.subckt cistern_wake_held vdd vss rf_in rf_load en clk rx_data trim_done
+ tc6 tc5 tc4 tc3 tc2 tc1 tc0 det_sig det_ref code=64

* split the code into bits
.param bit6={floor(code/64) - 2*floor(code/128)}
.param bit5={floor(code/32) - 2*floor(code/64)}
.param bit4={floor(code/16) - 2*floor(code/32)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit0={code - 2*floor(code/2)}

* bias and RF stage, with the top's wire estimates
Xric en vb_cs vb_cg ib_core vdd vss ric_bias
Xrf rf_in rf_load vb_cs vb_cg vdd vss rf_stage
Xw1 vb_cs vss cparasitic c=10f
Xw2 vb_cg vss cparasitic c=10f
Xw3 ib_core vss cparasitic c=20f

* offset core
Xcore rf_load det_sig det_ref tc6 tc5 tc4 tc3 tc2 tc1 tc0 half clk cmp_en dec ib_core vdd vss offset_core

* held logic outputs
Vc6 c6_a vss {vdd*bit6}
Vc5 c5_a vss {vdd*bit5}
Vc4 c4_a vss {vdd*bit4}
Vc3 c3_a vss {vdd*bit3}
Vc2 c2_a vss {vdd*bit2}
Vc1 c1_a vss {vdd*bit1}
Vc0 c0_a vss {vdd*bit0}
Vhalf half_a vss 0
Vcmp cmp_en vss {vdd}
Vdone trim_done vss 0
Vrx rx_data vss 0

* buffers into the DAC
Xb6 tc6 c6_a vdd vss sg13g2_buf_1
Xb5 tc5 c5_a vdd vss sg13g2_buf_1
Xb4 tc4 c4_a vdd vss sg13g2_buf_1
Xb3 tc3 c3_a vdd vss sg13g2_buf_1
Xb2 tc2 c2_a vdd vss sg13g2_buf_1
Xb1 tc1 c1_a vdd vss sg13g2_buf_1
Xb0 tc0 c0_a vdd vss sg13g2_buf_1
Xbh half half_a vdd vss sg13g2_buf_1
Xw5 half vss cparasitic c=5f
Xw6 cmp_en vss cparasitic c=3f
Xw4 dec vss cparasitic c=3f

.ends cistern_wake_held

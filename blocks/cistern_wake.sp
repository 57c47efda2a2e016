* cistern-wake receiver

.subckt cistern_wake vdd vss rf_in rf_load en clk thr3 thr2 thr1 thr0 rx_data trim_done
+ tc6 tc5 tc4 tc3 tc2 tc1 tc0 det_sig det_ref

* bias and RF stage
Xric en vb_cs vb_cg ib_core vdd vss ric_bias
Xrf rf_in rf_load vb_cs vb_cg vdd vss rf_stage
* wire estimates for the undrawn top level, at about 0.1 fF an um:
* the two bias lines run about 100 um from the RIC to the RF stage,
* ib_core about 200 um from the RIC to the drawn core's diode
Xw1 vb_cs vss cparasitic c=10f
Xw2 vb_cg vss cparasitic c=10f
Xw3 ib_core vss cparasitic c=20f

* offset core
Xcore rf_load det_sig det_ref tc6 tc5 tc4 tc3 tc2 tc1 tc0 half clk cmp_en dec ib_core vdd vss offset_core

* trim logic
* logic bridges for a 1.2 V supply; the defaults assume 3.3 V
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model trim_logic d_cosim simulation="$ROOT/build/logic/trim_sar_cosim.so" delay=200p

* trim search
Ain [thr3 thr2 thr1 thr0 dec en clk] [thr3_d thr2_d thr1_d thr0_d dec_d en_d clk_d] logic_in
Asar [thr3_d thr2_d thr1_d thr0_d dec_d en_d clk_d]
+ [cmp_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d half_d done_d rx_d] trim_logic
Aout [cmp_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d half_d done_d rx_d]
+ [cmp_en c6_a c5_a c4_a c3_a c2_a c1_a c0_a half_a trim_done rx_data] logic_out

* buffers into the DAC, which also drive trim_code
Xb6 tc6 c6_a vdd vss sg13g2_buf_1
Xb5 tc5 c5_a vdd vss sg13g2_buf_1
Xb4 tc4 c4_a vdd vss sg13g2_buf_1
Xb3 tc3 c3_a vdd vss sg13g2_buf_1
Xb2 tc2 c2_a vdd vss sg13g2_buf_1
Xb1 tc1 c1_a vdd vss sg13g2_buf_1
Xb0 tc0 c0_a vdd vss sg13g2_buf_1
Xbh half half_a vdd vss sg13g2_buf_1
* half runs about 50 um from its buffer to the DAC's half-step switches
Xw5 half vss cparasitic c=5f
* dec runs about 30 um from the drawn core's edge to the logic
* cmp_en runs from the logic to the comparator's clock gate beside dec, so it takes dec's estimate
Xw6 cmp_en vss cparasitic c=3f
Xw4 dec vss cparasitic c=3f

.ends cistern_wake

* Model block benches: supply, bias, code and core

.param code=64 half_bit=0
.param bit6={floor(code/64) - 2*floor(code/128)}
.param bit5={floor(code/32) - 2*floor(code/64)}
.param bit4={floor(code/16) - 2*floor(code/32)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit0={code - 2*floor(code/2)}

* supply with board decoupling
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.2
Cboard vdd 0 10n

* enable high
Ven en_drive 0 {vdd}
Ren en_drive en 1k

* RIC as the core's bias
Xric en vb_cs vb_cg ib_core vdd 0 ric_bias

* code bits and half-step through kit buffers, as the trim logic drives them
Vd6 d6_drive 0 {vdd*bit6}
Rd6 d6_drive d6_in 1k
Xb6 d6 d6_in vdd 0 sg13g2_buf_1
Vd5 d5_drive 0 {vdd*bit5}
Rd5 d5_drive d5_in 1k
Xb5 d5 d5_in vdd 0 sg13g2_buf_1
Vd4 d4_drive 0 {vdd*bit4}
Rd4 d4_drive d4_in 1k
Xb4 d4 d4_in vdd 0 sg13g2_buf_1
Vd3 d3_drive 0 {vdd*bit3}
Rd3 d3_drive d3_in 1k
Xb3 d3 d3_in vdd 0 sg13g2_buf_1
Vd2 d2_drive 0 {vdd*bit2}
Rd2 d2_drive d2_in 1k
Xb2 d2 d2_in vdd 0 sg13g2_buf_1
Vd1 d1_drive 0 {vdd*bit1}
Rd1 d1_drive d1_in 1k
Xb1 d1 d1_in vdd 0 sg13g2_buf_1
Vd0 d0_drive 0 {vdd*bit0}
Rd0 d0_drive d0_in 1k
Xb0 d0 d0_in vdd 0 sg13g2_buf_1
Vhalf half_drive 0 {vdd*half_bit}
Rhalf half_drive half_in 1k
Xbh half half_in vdd 0 sg13g2_buf_1

* offset core, its decision loaded by a buffer
Xcore rf_load det_sig det_ref d6 d5 d4 d3 d2 d1 d0 half clk cmp_en dec ib_core vdd 0 offset_core
Xload dec_in dec vdd 0 sg13g2_buf_1

cistern-wake trim DAC range at codes 0, 64 and 127

.include $ROOT/benches/coil.sp
.include $ROOT/blocks/offset_core.sp
.param l_in=8n l_load=24n

* code under test, split into bits
.param code=0 half_bit=0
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

* enable high, clock and its gate held low so the comparator stays in precharge
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Rclk clk 0 10k
Rcmp cmp_en 0 10k

* RIC and RF stage as the core's bias and load
Xric en vb_cs vb_cg ib_core vdd 0 ric_bias
Xrf rf_in rf_load vb_cs vb_cg vdd 0 rf_stage

* RF port terminated through the off-core coils
Rport port 0 50
Xlin port rf_in coil l={l_in}
Xlload vdd rf_load coil l={l_load}

* code bits through kit buffers, as the trim logic drives them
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

* current into det_sig
Iinj 0 det_sig 0

.control
set wr_singlescale
set wr_vecnames
save v(det_sig) v(det_ref) v(xcore.bb_p) v(xcore.bb_n)

* sweep each code across its zero crossing
* The top of the sweep passes the detector sink current at slow_cold (about 2.8 uA), where
* det_sig leaves its range. Only the crossing is read, and fast_hot needs 2.2 uA to reach it.
dc iinj -5u 3.5u 10n
let diff = v(det_sig) - v(det_ref)
let out = v(xcore.bb_p) - v(xcore.bb_n)

alterparam code=64
reset
dc iinj -5u 3.5u 10n
let diff = v(det_sig) - v(det_ref)
let out = v(xcore.bb_p) - v(xcore.bb_n)

alterparam code=127
reset
dc iinj -5u 3.5u 10n
let diff = v(det_sig) - v(det_ref)
let out = v(xcore.bb_p) - v(xcore.bb_n)

* write the three sweeps side by side
let diff0 = dc1.diff
let out0 = dc1.out
let diff64 = dc2.diff
let out64 = dc2.out
let diff127 = diff
let out127 = out
wrdata dac_sweep.txt diff0 out0 diff64 out64 diff127 out127
.endc
.end

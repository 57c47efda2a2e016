cistern-wake clocked-path noise estimate

.include $ROOT/benches/coil.sp
.include $ROOT/blocks/offset_core.sp
.param l_in=8n l_load=24n f0=2.45g
.param probe_dbm=-50
.param emf={sqrt(400*1e-3*10^(probe_dbm/10))}

* DAC code, split into bits
.param code=64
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

* clock and its gate low at the operating point, so the comparator stays in precharge
* and its input pair loads the baseband as a capacitance; both rise in the transient
Vclk clk_drive 0 PULSE(0 {vdd} 40n 0.5n 0.5n 62n 125n)
Rclk clk_drive clk 50
Vcmp cmp_drive 0 PWL(0 0 20n 0 20.1n {vdd})
Rcmp cmp_drive cmp_en 1k

* RIC and RF stage
Xric en vb_cs vb_cg ib_core vdd 0 ric_bias
Xrf rf_in rf_load vb_cs vb_cg vdd 0 rf_stage

* 50 ohm source through the off-core coils, its carrier on from 100 ns in the transient
Vport port_drive 0 dc 0 ac 0 SIN(0 {emf} {f0} 100n)
Rport port_drive port 50
Xlin port rf_in coil l={l_in}
Xlload vdd rf_load coil l={l_load}

* code bits held through kit buffers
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
Rhalf half 0 10k

* offset core, its decision loaded by a buffer
Xcore rf_load det_sig det_ref d6 d5 d4 d3 d2 d1 d0 half clk cmp_en dec ib_core vdd 0 offset_core
Xload dec_in dec vdd 0 sg13g2_buf_1

* small-signal probes, off until an analysis turns one on
Iinj 0 det_sig dc 0 ac 0
Igate 0 xcore.xdet.g_sig dc 0 ac 0
Iload 0 xcore.bb_p dc 0 ac 0

* comparator input pair at the start of integration: a copy of its devices, with the drains
* held at the precharge level and the tail switch on, gates at the baseband common mode
Vpre pre 0 {vdd}
Ecm pair_gate 0 xcore.bb_p 0 1
Xpair1 pre pair_gate pair_tail 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
Xpair2 pre pair_gate pair_tail 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
Xpairt pair_tail pre 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
* a latch PMOS at the start of regeneration, for its threshold
Xlatch pre pre_low pre pre sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
Vlow pre_low 0 {vdd-0.4}

* one of the four bars of a load resistor alone, fed 10 uA, for the kit's rppd noise against 4kTR
Vtest test_top 0 {vdd}
Xtest test_top test 0 rppd w=1u l=45u b=0
Itest test 0 10u

* KLU gives wrong .noise results, so the sparse solver is named here
.option sparse

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii

* operating point with the comparator in precharge
op
let pair_gm = @n.xpair1.nsg13_lv_nmos[gm]
let pair_sid = @n.xpair1.nsg13_lv_nmos[sid]
let pair_ids = @n.xpair1.nsg13_lv_nmos[ids]
let latch_vth = abs(@n.xlatch.nsg13_lv_pmos[vth])
let supply = v(vdd)
let common_mode = v(xcore.bb_p)
let test_r = @n.xtest.nr1[r_ac]
let out64 = v(xcore.bb_p) - v(xcore.bb_n)
echo "pair_gm = $&pair_gm"
echo "pair_sid = $&pair_sid"
echo "pair_ids = $&pair_ids"
echo "latch_vth = $&latch_vth"
echo "common_mode = $&common_mode"
echo "out64 = $&out64"
echo "test_r = $&test_r"

* RF gain from the source's EMF/2 to the detector gate
alter vport acmag=1
ac lin 1 2.45g 2.45g
let rf_gain_db = db(mag(v(xcore.xdet.g_sig)) / 0.5)
print rf_gain_db
alter vport acmag=0

* baseband gain from the detector difference to the comparator input
alter iinj acmag=1
ac dec 10 1k 1g
let det = mag(v(det_sig) - v(det_ref))
let out = mag(v(xcore.bb_p) - v(xcore.bb_n))
wrdata noise_gain.txt det out
alter iinj acmag=0

* follower gain, for the detector's slope factor
alter igate acmag=1
ac lin 1 10k 10k
let follower_gain = mag(v(det_sig)) / mag(v(xcore.xdet.g_sig))
print follower_gain
alter igate acmag=0

* output impedance at bb_p, for the load resistors' expected noise
alter iload acmag=1
ac lin 1 1meg 1meg
let load_z = mag(v(xcore.bb_p) - v(xcore.bb_n))
print load_z
alter iload acmag=0

* noise at the comparator input, each device's part kept
noise v(xcore.bb_p, xcore.bb_n) vport dec 20 1k 10g 1
* ngspice numbers the noise plots after the ac ones, so the spectra are taken as the plot before the totals
setplot previous
write noise_spectra.raw

* comparator clocked from 40 ns, carrier from 100 ns
save v(port_drive) v(det_sig) v(det_ref) v(xcore.clk_buf) v(xcore.xcmp.on) v(xcore.xcmp.op) v(xcore.bb_p) v(xcore.bb_n)
tran 10p 300n

* integration time of the first decision
let half_supply = op1.supply / 2
meas tran clock_edge when v(xcore.clk_buf)=half_supply rise=1
let latch_level = op1.supply - op1.latch_vth
* the first latch device turns on as the lower output node crosses; the loser
* may stop short of the level before the latch pulls it back up
let lower = (v(xcore.xcmp.on) + v(xcore.xcmp.op) - abs(v(xcore.xcmp.on) - v(xcore.xcmp.op))) / 2
meas tran latch_first when lower=latch_level fall=1

* detector step at probe_dbm, averaged over the carrier's ripple
let difference = v(det_sig) - v(det_ref)
meas tran det_before avg difference from=60n to=100n
meas tran det_after avg difference from=200n to=300n
meas tran source_peak max v(port_drive) from=200n to=300n
let probe_step = det_after - det_before
print probe_step

* threshold: three DAC steps up from code 64
alterparam code=67
reset
op
let out67 = v(xcore.bb_p) - v(xcore.bb_n)
echo "out67 = $&out67"
.endc
.end

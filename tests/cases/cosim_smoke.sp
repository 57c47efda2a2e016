cosim_smoke: trim logic in d_cosim driving kit buffers

.param vdd=1.2
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* Clock, 8 MHz, first rising edge at 100 ns
Vclk clk_src 0 PULSE(0 {vdd} 100n 0.2n 0.2n 62.3n 125n)
Rclk clk_src clk 1k
Cclk clk 0 5f

* Enable, raised between the clock edges at 975 ns and 1.1 us
Ven en_src 0 PWL(0 0 1.05u 0 1.0502u {vdd})
Ren en_src en 1k
Cen en 0 5f

* Comparator stand-in: search decisions 1010011, then one pulse after trim_done
Vdec dec_src 0 PWL(0 {vdd}
+ 13.35u {vdd} 13.3501u 0
+ 13.60u 0 13.6001u {vdd}
+ 13.85u {vdd} 13.8501u 0
+ 14.35u 0 14.3501u {vdd}
+ 14.85u {vdd} 14.8501u 0
+ 15.1625u 0 15.1626u {vdd}
+ 15.6625u {vdd} 15.6626u 0)
Rdec dec_src dec 1k
Cdec dec 0 5f

* Threshold word 3
Rthr3 thr3 vss 10k
Rthr2 thr2 vss 10k
Rthr1 thr1 vdd 10k
Rthr0 thr0 vdd 10k

* Trim logic and its bridges
.model trim_logic d_cosim simulation="$ROOT/build/logic/trim_sar_cosim.so" delay=200p
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

Alogic_in [thr3 thr2 thr1 thr0 dec en clk]
+ [thr3_d thr2_d thr1_d thr0_d dec_d en_d clk_d] logic_in
Alogic [thr3_d thr2_d thr1_d thr0_d dec_d en_d clk_d]
+ [code6_d code5_d code4_d code3_d code2_d code1_d code0_d half_d done_d rx_data_d] trim_logic
Alogic_out [code6_d code5_d code4_d code3_d code2_d code1_d code0_d half_d done_d rx_data_d]
+ [code6_a code5_a code4_a code3_a code2_a code1_a code0_a half_a done_a rx_data_a] logic_out

Xbuf_code6 code6 code6_a vdd vss sg13g2_buf_1
Xbuf_code5 code5 code5_a vdd vss sg13g2_buf_1
Xbuf_code4 code4 code4_a vdd vss sg13g2_buf_1
Xbuf_code3 code3 code3_a vdd vss sg13g2_buf_1
Xbuf_code2 code2 code2_a vdd vss sg13g2_buf_1
Xbuf_code1 code1 code1_a vdd vss sg13g2_buf_1
Xbuf_code0 code0 code0_a vdd vss sg13g2_buf_1
Xbuf_half half half_a vdd vss sg13g2_buf_1
Xbuf_done trim_done done_a vdd vss sg13g2_buf_1
Xbuf_rx_data rx_data rx_data_a vdd vss sg13g2_buf_1

* Buffer loads
Ccode6 code6 0 5f
Ccode5 code5 0 5f
Ccode4 code4 0 5f
Ccode3 code3 0 5f
Ccode2 code2 0 5f
Ccode1 code1 0 5f
Ccode0 code0 0 5f
Chalf half 0 5f
Cdone trim_done 0 5f
Crx_data rx_data 0 5f

.control
set num_threads=1
save v(clk) v(en) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(half) v(trim_done) v(rx_data)
tran 1n 16u

* Preset every figure so that a failed measure is seen
let t_clk1 = -1
let t_en = -1
let t_done = -1
let t_rx_rise = -1
let t_rx_fall = -1
meas tran t_clk1 when v(clk)=0.6 rise=1
meas tran t_en when v(en)=0.6 rise=1
meas tran t_done when v(trim_done)=0.6 rise=1
meas tran t_rx_rise when v(rx_data)=0.6 rise=1
meas tran t_rx_fall when v(rx_data)=0.6 fall=1

* Read the code bits before en, during the search and after trim_done
let weights = vector(7)
let weights[0] = 64
let weights[1] = 32
let weights[2] = 16
let weights[3] = 8
let weights[4] = 4
let weights[5] = 2
let weights[6] = 1
let code_reset = 0
let code_final = 0
let index = 0
foreach bit code6 code5 code4 code3 code2 code1 code0
  meas tran level_reset find v($bit) at=0.9u
  meas tran level_final find v($bit) at=15.9u
  let code_reset = code_reset + (level_reset gt 0.6) * weights[index]
  let code_final = code_final + (level_final gt 0.6) * weights[index]
  let index = index + 1
end
meas tran half_reset find v(half) at=0.9u
meas tran half_search find v(half) at=14u
meas tran half_final find v(half) at=15.9u

* Stop before any figure when an edge is missing
if t_clk1 lt 0 or t_en lt 0 or t_done lt 0 or t_rx_rise lt 0 or t_rx_fall lt 0
  echo "cosim_smoke: failed, an edge of clk, en, trim_done or rx_data was not found"
  quit 1
end

* Count clock edges from en to each output edge
let period = 125n
let edge_en = floor((t_en - t_clk1) / period)
let done_clocks = floor((t_done - t_clk1) / period) - edge_en
let rx_rise_clocks = floor((t_rx_rise - t_clk1) / period) - edge_en
let rx_fall_clocks = floor((t_rx_fall - t_clk1) / period) - edge_en
let done_us = (t_done - t_en) * 1e6
let half_levels = (half_reset gt 0.6) * 100 + (half_search gt 0.6) * 10 + (half_final gt 0.6)

echo "done_clocks = $&done_clocks"
echo "done_us = $&done_us"
echo "code_reset = $&code_reset"
echo "code_final = $&code_final"
echo "half_levels = $&half_levels"
echo "rx_rise_clocks = $&rx_rise_clocks"
echo "rx_fall_clocks = $&rx_fall_clocks"
rusage time

* Compare with the expected sequence
let bad = 0
if done_clocks ne 110
  echo "cosim_smoke: trim_done did not rise on edge 110"
  let bad = 1
end
if code_reset ne 64 or code_final ne 86 or half_levels ne 10
  echo "cosim_smoke: code or half differs from 64 in reset and 83 + 3 after the search"
  let bad = 1
end
if rx_rise_clocks ne 114 or rx_fall_clocks ne 118
  echo "cosim_smoke: rx_data did not follow the comparator stand-in on edges 114 and 118"
  let bad = 1
end
if bad gt 0
  echo "cosim_smoke: failed"
  quit 1
end
echo "cosim_smoke: passed"
quit 0
.endc

.end

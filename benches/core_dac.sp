cistern-wake offset core alone: baseband output across the trim codes

.include $ROOT/blocks/offset_core.sp

* code under test, split into bits
.param code=0
.param bit6={floor(code/64) - 2*floor(code/128)}
.param bit5={floor(code/32) - 2*floor(code/64)}
.param bit4={floor(code/16) - 2*floor(code/32)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit0={code - 2*floor(code/2)}

Vsupply vdd 0 {vdd}

* core bias as the RIC gives it, 10 uA into the core diode
Ibias vdd ib_core 10u

* detector load at the supply, as the off-core coil holds it in DC
Vload rf_load vdd 0

* clock and its gate low, so the comparator stays in precharge
Vclk clk 0 0
Vcmp cmp_en 0 0
Vhalf half 0 0

* code bits
Vd6 d6 0 {vdd*bit6}
Vd5 d5 0 {vdd*bit5}
Vd4 d4 0 {vdd*bit4}
Vd3 d3 0 {vdd*bit3}
Vd2 d2 0 {vdd*bit2}
Vd1 d1 0 {vdd*bit1}
Vd0 d0 0 {vdd*bit0}

Xcore rf_load det_sig det_ref d6 d5 d4 d3 d2 d1 d0 half clk cmp_en dec ib_core vdd 0 offset_core

.control
op
let low = v(xcore.bb_p) - v(xcore.bb_n)
alterparam code=127
reset
op
let high = v(xcore.bb_p) - v(xcore.bb_n)
let span = 1000 * abs(high - op1.low)
echo "span_mv = $&span"
.endc
.end

cistern-wake model parameters: baseband gain, offset and pole, DAC step around code 64

.param l_in=8n l_load=24n

* clock and its gate held low, so the comparator stays in precharge
Rclk clk 0 10k
Rcmp cmp_en 0 10k

* RF stage on the RIC's bias lines, its port terminated through the off-core coils
Xrf rf_in rf_load vb_cs vb_cg vdd 0 rf_stage
Rport port 0 50
Xlin port rf_in coil l={l_in}
Xlload vdd rf_load coil l={l_load}

* current into det_sig
Iinj 0 det_sig dc 0 ac 0

.control
* quiet output at code 64
op
let out64 = v(xcore.bb_p) - v(xcore.bb_n)
let in64 = v(det_sig) - v(det_ref)
echo "out64 = $&out64"
echo "in64 = $&in64"

* gain from a small sweep about the quiet point, least squares
dc iinj -100n 100n 10n
let x = v(det_sig) - v(det_ref)
let y = v(xcore.bb_p) - v(xcore.bb_n)
let xm = mean(x)
let ym = mean(y)
let gain = mean((x - xm) * (y - ym)) / mean((x - xm) * (x - xm))
echo "gain = $&gain"

* pole from the output over the input difference
alter iinj ac = 1
ac dec 40 100k 10g
let ratio = mag((v(xcore.bb_p) - v(xcore.bb_n)) / (v(det_sig) - v(det_ref)))
let low = ratio[0]
let corner = low / sqrt(2)
meas ac f3 when ratio = $&corner fall=1
echo "f3 = $&f3"
echo "low = $&low"

* step around code 64, four codes each way, and the half-step cell
alterparam code=60
reset
op
let out60 = v(xcore.bb_p) - v(xcore.bb_n)
echo "out60 = $&out60"
alterparam code=68
reset
op
let out68 = v(xcore.bb_p) - v(xcore.bb_n)
echo "out68 = $&out68"
alterparam code=64
alterparam half_bit=1
reset
op
let out64h = v(xcore.bb_p) - v(xcore.bb_n)
echo "out64h = $&out64h"
.endc
.end

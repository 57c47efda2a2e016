cistern-wake model parameters: comparator offset at code 64

.param l_in=8n l_load=24n
.csparam logic_level={vdd/2}

* clock, 8 MHz with 0.5 ns edges from a 50 ohm driver; its gate high, so every edge decides
Vclk clk_drive 0 PULSE(0 {vdd} 125n 0.5n 0.5n 62n 125n)
Rclk clk_drive clk 50
Vcmp cmp_drive 0 {vdd}
Rcmp cmp_drive cmp_en 1k

* RF stage on the RIC's bias lines, its port terminated through the off-core coils
Xrf rf_in rf_load vb_cs vb_cg vdd 0 rf_stage
Rport port 0 50
Xlin port rf_in coil l={l_in}
Xlload vdd rf_load coil l={l_load}

* current into det_sig
Iinj 0 det_sig dc 0

.control
set numdgt=16

* quiet difference
op
let quiet = v(det_sig) - v(det_ref)
set quiet = "$&quiet"
set threshold = "$&logic_level"

* halve the current at which the decision after the fifth edge flips
* About 5 mV each way at the detector output, to 1.2 nA (about 10 uV) after ten halvings.
* The bounds live in variables, as each analysis starts a plot of its own.
set low = -600e-9
set high = 600e-9
repeat 10
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter iinj dc = $middle
  tran 0.5n 730n
  let decision = v(dec)[length(v(dec)) - 1]
  if decision > $threshold
    set high = "$middle"
  else
    set low = "$middle"
  end
end

* difference at the flip
let flip_current = ($low + $high) / 2
set flip_current = "$&flip_current"
alter iinj dc = $flip_current
op
let flip = v(det_sig) - v(det_ref) - $quiet
echo "flip = $&flip"
echo "flip_current = $flip_current"
echo "bracket = $low $high"
.endc
.end

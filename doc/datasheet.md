# cistern-wake datasheet

cistern-wake is a 2.45 GHz on-off-keyed wake-up receiver for the always-on domain of a low-power microcontroller on IHP SG13G2. It runs from one 1.2 V rail, uses sg13_lv devices only and delivers sliced data at 1 Mb/s on rx_data, one comparator decision per 8 MHz clock.

A cascode RF stage, biased by the common-rail reliability improving circuit (RIC), drives a pair of subthreshold source-follower envelope detectors. The signal detector sees the carrier and the reference detector sees none, so their difference is the envelope. A resistively loaded differential stage amplifies the difference, a 7-bit current DAC cancels the path's offset, and a StrongARM comparator slices it. When en rises, the trim logic searches the DAC code that nulls the offset with no carrier present, then adds the threshold word thr, which sets the slicing level.

Every figure below names the run that made it and says what was simulated. The offset core (detector pair through comparator) is drawn, and the receiver's benches simulate the netlist extracted from its layout; the RIC and the RF stage are simulated from their schematics (transistors with junction areas and estimated wire loads). Figures marked schematic predate the drawn core. None comes from the model, which is not built yet.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V rail and ground |
| rf_in | input | RF input. The off-chip input coil (8 nH, Q = 10) joins it to the 50 ohm antenna port. A 5 pF DC block inside the IP separates it from the gate |
| rf_load | inout | RF stage output. The off-chip load coil (24 nH, Q = 10) joins it to vdd |
| en | input | Enable. Low powers every block down and resets the trim logic |
| clk | input | 8 MHz clock for the trim logic, and for the comparator from the start of the search |
| thr[3:0] | input | Slicing threshold in DAC steps above the found code |
| rx_data | output | Sliced data, registered one clock after the comparator's decision. Low until trim_done rises |
| trim_done | output | High once the offset search has finished |
| trim_code[6:0] | output | Code applied to the DAC (pins tc6 to tc0) |
| det_sig, det_ref | test | Detector outputs, for offset measurement only |

en must be held low until vdd is within its range. The trim logic has no power-on reset of its own. It is reset asynchronously while en is low, so a supply that rises with en already high leaves its state undefined.

## Operation

1. Raise en between two clock edges, with the RF input quiet (no carrier).
2. The RIC starts within about 1.2 us. The logic waits 96 clocks (12 us) for the bias and the detectors to settle. The comparator is not clocked while en is low or during the wait, so it makes no decisions and draws no clock power then.
3. On the falling clock edge after the wait the logic enables the comparator clock, and it stays enabled until en falls, which stops it at once. The search takes 14 clocks, two per bit, MSB first. A half-step cell is on during the search, so the found code is the rounded one.
4. The logic applies the found code plus thr, saturated to 127, and raises trim_done. It stays in this state until en falls.
5. rx_data then follows the comparator with a latency of one clock.

The full threshold holds for offsets up to 16 mV less thr steps, because code plus thr saturates at 127.

## Characteristics

Figures come from `signoff run signoff/cistern_wake.toml` in the whole CI run of 2026-12-24 on a clean clone of 43e10c4, with the offset core extracted and the RIC and RF stage from their schematics. Corners are typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs) and fast_hot (ff, 1.32 V, 85 C, bcs).

| Figure | typ | slow_cold | fast_hot | Limit | Bench |
|---|---|---|---|---|---|
| RF gain into the detector gate at 2.45 GHz (dB) | 26.06 | 25.94 | 25.99 | spread at most 2.5 | rf |
| S11 at 2.45 GHz (dB) | -20.9 | -21.4 | -19.3 | at most -8 | rf |
| Stability factor mu, least over 0.1 to 10 GHz | 1.084 | 1.075 | 1.092 | at least 1 | rf |
| RF stage current settled within 2% after en (us) | 0.24 | 0.34 | 0.18 | at most 5 | start |
| The same after a supply ramp from zero, en high (us) | 0.99 | 1.15 | 0.96 | at most 5 | start |
| Trim range, lesser direction (mV) | 16.93 | 17.28 | 17.93 | at least 16 at typ | dac |
| DAC step referred to the detector output (mV) | 0.269 | 0.275 | 0.284 | design budget 0.31 | dac |
| Enable to trim done, detectors settled (us) | 13.69 | 13.69 | 13.69 | at most 20 | trim |
| Residual offset after trim, nominal (uV) | 36.3 | 13.3 | 143.3 | at most 250 | trim |
| Residual offset, worst of the mismatch samples (uV) | 166.9 | 142.4 | 164.3 | at most 250 | trim, 20 samples |
| Bit errors in 101100 at -40 dBm | 0 | 0 | 0 | 0 | rx |
| Bit errors in 101100 at -46 dBm | 0 | 0 | 0 | stretch | rx |
| Receive power at -40 dBm (mW) | 1.595 | 0.970 | 2.553 | at most 3 at typ | rx |

At typical the pattern is also received with no error at -44 dBm, and at -40 dBm with a 5 mV supply step during the pattern. All 60 mismatch runs of the trim bench gave a figure. The simulator stop at a clock edge (doc/design_notes.md) did not occur in them, but it did in 2 of 60 runs of the earlier netlist that grounded couplings under 1 fF and in 1 of 60 runs of a second draw on that netlist.

On the schematic, before the core was drawn (whole CI run of 97122bb), the gain was 27.47 to 27.57 dB and the finished mismatch samples stayed within 142.5 uV. The drawn core's wiring adds capacitance to the tank and its gate node, which costs 1.5 dB of gain (doc/design_notes.md, "RF gain fell with the drawn core"), and its comparator wiring is not symmetric, which gives the untrimmed offset a mean of -1.0 to -2.2 mV (below).

The gain over six more crossings of process, supply, temperature and passives is listed in doc/crossings.md, from the schematic. It lies between 26.85 and 27.83 dB there.

The start-up sense branch of the RIC (Xsu and Xsk) keeps drawing 4 to 7 uA after start-up, depending on the corner. The start-up injection itself (Xss) is off once the loop has started.

## Offset and trim over mismatch

`make mc SEEDS=20` runs the 20 fixed-seed mismatch samples of sign-off at each corner (the trim bench) and the DAC line at the same corner (the dac bench, nominal), and scripts/mc.tcl reads them. The untrimmed offset is referred to the detector output at code 64, from the found code and the residual of the same run: offset = residual - (code - 64) x step.

With the core extracted, the figures below were read by scripts/mc.tcl from the trim and dac run folders of the whole CI run of 43e10c4 (the same fixed-seed samples that make mc runs; make mc itself was not run again on this netlist).

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| Untrimmed offset, mean (uV) | -2008 | -1749 | -2167 |
| Untrimmed offset, sigma (uV) | 1658 | 1806 | 1576 |
| Untrimmed offset, largest (uV) | 5371 | 5285 | 5404 |
| Found code, mean and sigma | 71.5, 6.2 | 70.3, 6.5 | 71.6, 5.5 |
| Residual after trim, largest (uV) | 166.9 | 142.4 | 164.3 |
| Codes to spare after 15 thr steps, least | 28 | 29 | 29 |
| Samples that stopped in the simulator | 0 | 0 | 0 |

A second draw of 20 samples a corner (seed 7, `signoff sim ... trim --corner C --samples 20 --seed 7` in the clean clone of 43e10c4, outside CI) finished all 60 runs with a residual of at most 178.2 uV (typ), 175.4 uV (slow_cold) and 148.9 uV (fast_hot), and untrimmed offset means of -1.30, -1.03 and -1.53 mV with sigmas of 1.43, 1.56 and 1.37 mV. The residual over samples spreads a little wider than a search that always finds the nearest code would leave: its sigma is 78 to 94 uV over the two draws against 78 to 82 uV (the step over the square root of 12) for a uniform spread over one step.

The range covers every sample's untrimmed offset with 28 codes to spare beyond the largest thr word. The mean, -1.0 to -2.2 mV over the corners of the two draws and -1.38 mV in the nominal run at typ, is systematic and comes from the layout: on the schematic the mean was within 0.5 mV (table below). The comparator's wiring is not symmetric: in the extraction its node x2 carries 22.1 fF against 17.7 fF on x1, and op 29.1 fF against 30.8 fF on on. Adding the two differences to x1 and op in the nominal typ trim run of 795d0b2's netlist (couplings under 1 fF grounded) moved its untrimmed offset from -1.48 mV (code 70) to +0.26 mV (code 63). The trim removes the offset, at the cost of about 8 of the range's codes; drawing the comparator's inner nets as mirror images is the repair, which is not done yet (doc/design_notes.md, "Systematic offset of the drawn core").

On the schematic (make mc of 2026-12-24, with kit buffers at the logic's clk and dec inputs that were withdrawn afterwards because they moved a simulator stop into the slow_cold rx run):

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| Untrimmed offset, mean (uV) | 388 | 369 | 463 |
| Untrimmed offset, sigma (uV) | 1650 | 1703 | 1461 |
| Untrimmed offset, largest (uV) | 2964 | 3173 | 3122 |
| Found code, mean and sigma | 62.6, 6.2 | 62.7, 6.1 | 62.4, 5.1 |
| Residual after trim, largest (uV) | 122 | 141 | 143 |
| Codes to spare after 15 thr steps, least | 38 | 37 | 41 |
| Samples that stopped in the simulator | 3 | 1 | 3 |

## Layout of the offset core

![Offset core layout](offset_core.png)

The offset core (detector pair, baseband stage, trim DAC and comparator with its clock gate) is drawn by layout/offset_core.tcl, which places the kit's own device generators in Magic and wires them; `make core-png` draws the picture above from build/core/offset_core.gds. It is 224.4 um by 297.9 um (65,876 um2 of drawn shapes, as `signoff run signoff/offset_core.toml` measures it), in fifteen device rows (eight of them the DAC array) between wiring channels, with the rppd bank and the MIM capacitors beside it at the top. The RF stage and the RIC are not drawn yet and are simulated from their schematics.

- Matching: the detector followers are drawn AABBBBAA between dummy fingers and their current sinks ABBA between dummies; the baseband input pair is sixteen units ABBA-repeated on one diffusion with shorted end fingers; its cascodes ABBA between dummies; its rppd loads and the detector gate feeds ABBA in two halves each between dummy bars; the comparator input pair ABBA between dummies. The DAC's unit sources form an 8 by 11 array of unit pairs with a dummy unit at each row end: bits 2 to 6 and the bleeds have their centroid at the array's centre, bit 1 (one pair) and the reference diode (15 pairs) lie within half a row of it, and bit 0 and the half-step unit sit at the ends of the two middle rows.
- Substrate and well ties run the full length of every row; no ring closes around a row, so the comparator's row is separated from the baseband's by its tie strips and the bias row only. The project's LU.b script (every point of an N+ area outside a well within 20 um of a substrate tie) and wide-line spacing script both count 0 violations on this GDS (`make rules`).
- `signoff run signoff/offset_core.toml` reports no DRC violation in the kit's KLayout deck (density and antenna rules are not run by it), an LVS match of 120 devices and 17 ports, and catches the planted layout fault (one unit of the comparator's ABBA pair on the wrong input).
- The receiver benches simulate the netlist that signoff extracts from this layout (capacitance only, 3.0 pF of wiring capacitance in all), with parallel fingers joined and couplings under 0.1 fF grounded at both ends by scripts/reduce_extracted.tcl; see doc/design_notes.md, "Extracted core four times slower to simulate".

## Not yet characterised

- Residual offset in any mismatch sample whose trim run stops in the simulator; none of the 120 runs on this netlist stopped, but the cause is not removed (doc/design_notes.md, "Mismatch runs stop at a clock edge").
- Noise of the clocked path and the noise-limited sensitivity, which will be estimates from .noise.
- The temperature change after which en must be cycled to trim again. The DAC step follows n U_T while a threshold offset does not, so a trim made at one temperature drifts as the chip warms. This figure will come from runs that hold the code found at 27 C at other temperatures.
- The RIC and the RF stage are not drawn, so their part of every figure is from their schematics.
- The crossings of doc/crossings.md were run on the schematic only, before the core was drawn.

## What moved from the published RIC

The published circuit (Discrete Modeling and Common Rail Powered Reliability Improving Techniques for Nanoscale CMOS Transceiver Circuits, chapter 3, sections 3.2 and 3.3.1) biases a 90 nm cascode from the supply rail through a resistor-fed diode replica, and also steers the substrate of the core devices. Three things changed in moving it to sg13_lv at 1.2 V.

- The lv NMOS devices share one substrate, so there is no substrate steering. Threshold tracking rests on the replica alone.
- A resistor-fed replica lets its current follow the supply by about 20% over 1.08 to 1.32 V. The replica is therefore closed in a constant-gm loop with an rppd source resistor, so the input device's gm follows 1/R of an rppd of the same kind as the load, and the gain is a ratio of two resistors. The loop needs a start-up branch, which the published circuit did not.
- The common-gate device's gate no longer sits at the rail. It comes from the replica branch, which is cascoded by a copy of the common-gate device, so the input device's drain follows its replica at every supply instead of the supply itself.

The measured effect is a gain spread of 0.10 dB over the three sign-off corners and 0.98 dB over all nine corners of doc/crossings.md (rf bench, schematic, before the core was drawn), and 0.11 dB over the three sign-off corners with the offset core extracted as the tank's load (rf bench, whole CI run of 43e10c4).

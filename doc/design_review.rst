Design review
=============

The architecture was reviewed before design work began, by reviewers who had only the specification, the locked limits and the plan. Each finding below is a failing case they worked through the plan. The fix is in the design, and the last column names the run or test that covers it. A second reading of the plan later added cases R1 to R3. A change to the plan, the comparator clock gated by the trim logic and the trim ramp's two directions interleaved, was reviewed the same way, by a reviewer with only the specification and the changed plan, and added cases C1 to C7. A review of the first landing of the whole receiver added L1 and L2. A later change to the plan, a strong-carrier clamp on each detector output with shorter gate feeds, was reviewed by a reviewer with only the specification and the changed plan, and added cases S1 to S7; where a case rests on words of the reviewed text that the design does not share, the fix column says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The input coil is a DC path from rf_in to the 50 ohm source at 0 V. The gate feed divides the replica's gate voltage down to about 60 mV, the loop loses its current and the input device is off at every corner.
     - critical
     - A cap_cmim DC block (5 pF) sits inside rf_stage between rf_in and the gate node.
     - start bench with both coils and the 50 ohm port (ric_startup); rf and rx benches
   * - DR2
     - The DAC step referred to the detector output goes as n U_T when one bias feeds the baseband pair and the DAC units, so it moves 1.54 to 1 over temperature. No 7-bit step gives 16 mV at -40 C and a 250 uV residual at 85 C.
     - critical
     - The range is held at the typical corner, where the specification states it. Every sample's offset is covered at every corner by residual_offset. The step must stay at or below 0.31 mV at fast_hot.
     - trim_range at typ; trim_range_corners (stretch, every corner); residual_offset
   * - DR3
     - A half-step cell added in the sense of the code makes the search end at floor(x - 0.5), so the residual is +0.5 to +1.5 steps.
     - major
     - The half-step cell takes half a step off the correction during the search only.
     - logic/tb_trim_sar.sv cases at k+0.4 and k+0.6 steps, both signs, both orders; residual_offset
   * - DR4
     - The detector law was written as V_pk^2/(4 n U_T) instead of V_pk^2/(4 n^2 U_T), so the -46 dBm step at 85 C is 1.5 mV and a model on the wrong law reads 50% high.
     - major
     - The law is U_T ln I0(V_pk/(n U_T)). The gain floor is 23.5 dB at every corner (26 dB typical).
     - rf_gain_lowest; rx_46dbm (stretch); model_agreement (the model's detector follows this law, its n and U_T fitted by the model bench); the model records' transistor checks at -60 and -20 dBm (datasheet)
   * - DR5
     - A source-follower detector with a 200 ns filter falls too slowly, and the 0 in 101 is read as 1 in the middle half of the bit.
     - critical
     - C U_T / I is at most 90 ns at every corner. Bit edges fall on clock edges and each bit is judged on five decisions.
     - rx_typ, rx_40dbm, rx_44dbm; tests/bits.test (five decisions a bit)
   * - DR6
     - With the threshold word applied, a ramp finds the slicing level instead of the residual, and a one-way ramp never flips in half the samples.
     - major
     - The trim bench ties thr to 0 and sweeps down, then up and down across the flip at about 25 uV a clock, with the turn placed so that the down-ramp decisions fall about halfway between the up-ramp ones (C5). A run with no flip prints no figure and fails.
     - residual_offset; tests/residual.test
   * - DR7
     - ngspice's default bridges assume a 3.3 V logic supply, so the 1.2 V clock, enable and comparator output are never read as 1.
     - major
     - The receiver netlist declares its own adc_bridge (threshold at vdd/2) and dac_bridge (out_high at vdd, 100 ps edges).
     - trim_time, residual_offset, rx rows
   * - DR8
     - From code 64 there are 63 steps up, so the range needs a step of at least 0.254 mV, and code plus thr saturates at 127.
     - minor
     - Step 0.26 mV at typical. The datasheet states that the full threshold holds for offsets up to 16 mV less thr steps.
     - trim_range; logic/tb_trim_sar.sv saturation cases
   * - DR9
     - A 64-clock wait leaves no margin for a slow RIC start at slow_cold, and a wrong MSB is never undone.
     - major
     - The logic waits 96 clocks. The detector gate feed time constant is at most 1 us. The trim bench counts trim done only once the detectors have settled.
     - trim_time; residual_offset at slow_cold; tests/residual.test (late settling)
   * - DR10
     - The CPU budget did not close with 15-minute rx runs and faults aimed at long rows.
     - major
     - Each rx run stays within 12 CPU-minutes and each trim run within 1. Planted faults aim at short rows. The comparator clock is gated by the trim logic until the search starts, and the trim ramp interleaves its two directions, which took a trim run at typical from 104 to 54 CPU-seconds. An rx run takes 5.8 CPU-minutes at typical. Both are `signoff sim` runs at typ on the schematic (design notes, README).
     - README, CPU time of each bench; CI time of .ci/run
   * - DR11
     - The gain spread had no line for tank detuning or for the replica's gm error with its drain at its own gate voltage.
     - minor
     - Loaded Q at most 4. The replica is cascoded by a copy of the common-gate device on the same gate.
     - rf_gain_spread_db goal
   * - R1
     - A 5 mV supply step reaches only the signal detector, through the load coil and its coupling capacitor, and is sliced as about 1.6 us of false ones.
     - major
     - The reference detector's coupling capacitor returns to vdd, so both gates see the step alike. A run of the RIC, RF stage and detector pair with a 5 mV supply step in 50 ns (schematic, typical) gave 2.97 mV between the detector outputs, decaying within about 0.4 us, with the capacitor to ground, and 2.7 uV with it to vdd.
     - rx_supply_step (receive run with a 5 mV supply step during bits 1 to 3)
   * - R2
     - The DAC step follows n U_T while a threshold offset does not, so a part trimmed at 27 C and warmed to 67 C slices below the no-carrier level.
     - major
     - benches/retrim.sp holds the code found at 27 C from -40 to 85 C (core extracted). The nominal part stays within 250 uV over the whole range, but a sample with a large offset drifts by up to 8.5 uV/C and left the limit about 11 C above the trim temperature, so the datasheet requires en to be cycled after a change of more than 10 C.
     - make records-retrim and records-retrim-samples (datasheet, "Temperature after trim")
   * - R3
     - The logic has no reset of its own, so a supply that rises with en already high leaves the flip-flops in any state, for example done with code 20.
     - major
     - The logic resets asynchronously while en is low. The port table of the datasheet requires en low until vdd is in range.
     - logic/tb_reset.sv; logic_reset; planted fault logic_rx_data_not_reset
   * - C1
     - A logic bench that clocks its comparator stand-in whatever the enable does would pass a comparator clock enabled one clock late, and the search's first decision would then be read from a comparator that never evaluated.
     - major
     - The logic bench gates its comparator stand-in by cmp_en and checks that cmp_en rises at the falling edge after the wait. The real-number model must gate its comparator the same way.
     - logic/tb_trim_sar.sv (a variant of trim_sar.sv that enabled the clock one clock late failed it when tried); model/comparator.sv decides only while cmp_en is high, and logic_bench runs the logic against it
   * - C2
     - While the clock is gated the SR latch holds its power-up state, so dec is undefined during the wait.
     - minor
     - The logic reads dec only from the search on, and rx_data is reset low and loads only once the search has finished. The datasheet states that rx_data is low until trim_done rises.
     - logic/tb_trim_sar.sv, logic/tb_reset.sv; datasheet port table
   * - C3
     - en falling while clk is high clears cmp_en at once and cuts the comparator's evaluation short.
     - minor
     - Harmless, as every block powers down with en. The comments and the datasheet now say that cmp_en rises only while clk is low and falls at once with en.
     - logic/trim_sar.sv, blocks/offset_core.sp comments; datasheet operation steps
   * - C4
     - The search's first decision comes from a comparator with no kickback history on the baseband outputs.
     - minor
     - None needed: the baseband output's time constant is about 47 kohm x 250 fF = 12 ns, and the 62.5 ns from precharge to evaluation is about five of them. The nominal residuals moved by at most 6 uV when the clock was gated.
     - residual_offset; trim runs at typ, slow_cold and fast_hot before and after the change (design notes)
   * - C5
     - A decision reads the node about 30 ns back (18 ns detector lag, 12 ns baseband lag), so the down-ramp points sit at 2 x (turn + lag) from the up-ramp points, modulo a clock. With the turn three quarters of a clock after an edge the two grids nearly coincide, and the mean of the flips resolves half a clock's step (12.5 uV), not a quarter.
     - minor
     - The turn lies 63.75 ns after an edge, which puts the grids about halfway apart at typical. The resolution is then about a quarter of a clock's step (6 uV), three eighths at a corner whose lag differs by an eighth of a clock (16 ns).
     - trim runs at typ and fast_hot after the change (design notes); residual_offset
   * - C6
     - A ramp whose last leg stops short of the low end, or a run that flips in one direction only, would give a flip from one leg and none from the other.
     - minor
     - The last leg returns to the same low end as the first. The measurement uses the up leg and the last leg and fails with 'no flip' if either lacks a flip, and fails if the table ends before the last leg reaches its low end. The ramp's extent scales with n U_T / I, about 0.31 mV each way at slow_cold, which still covers the 250 uV limit.
     - tests/residual.test (one-way and truncated cases)
   * - C7
     - Gating puts a standard cell, the AND gate, inside the core that will be drawn.
     - minor
     - The buffer it replaces was a standard cell too. The drawn core places the kit's own cell at the comparator's edge, LVS reads the kit's cell netlist, and the latch-up rules cover it.
     - signoff/offset_core.toml (the kit's DRC and LVS with the kit's cell netlist); make rules (LU.b)
   * - L1
     - Trim runs stop with "timestep too small" at a clock edge (9 of 60 mismatch runs of one whole run), and an rx run at ss, 1.08 V, 85 C stopped at 0.251 us with en low while the comparator still clocked balanced inputs.
     - major
     - The comparator clock is gated by the trim logic. Kit buffers at the logic's inputs only moved the stop to another run, so they were withdrawn. The stop itself is a diverged Newton attempt that ngspice retries from the diverged iterate, where the kit's PSP model returns NaN. It needs neither the logic nor XSPICE, so no design change removes it, and residual_offset stays pending with that reason.
     - tests/edge_stop.test (frozen case); make edge-stress; second mismatch draw (design notes)
   * - L2
     - The RIC is a constant-gm loop whose stability was only shown by its start-up.
     - minor
     - None needed. The return ratio, broken at the degenerated device's gate by double injection, is a positive-feedback gain of -6.1 dB (typ), -6.0 dB (slow_cold) and -5.7 dB (fast_hot) at low frequency (ric_loop bench, schematic), falling above a few MHz, so it never reaches unity.
     - ric_loop_gain at every corner; tests/loopgain.test
   * - S1
     - At -10 dBm and 1.32 V the tank node peaks above 2 V, so the common-gate device's drain-source and drain-bulk voltages pass the kit's 1.6 V, and the detector gate's swing takes its gate-bulk voltage near 1.9 V. The plan's largest-input row and its device-voltage row cannot both hold, and no absolute maximum input is stated.
     - critical
     - benches/stress.sp measures every terminal pair at fast_hot from -30 to -5 dBm. Gate and drain-source voltages stay within 1.6 V up to -20 dBm (cascode drain-source 1.55 V), which the datasheet states as the absolute maximum RF input. The cascode's drain-bulk voltage passes the model's 1.6 V flag at -25 dBm (1.67 V), far below the 12 V junction breakdown of the process specification. Reception from -20 to -10 dBm is listed as outside the rating; a limit on the tank's swing is not built.
     - stress bench (datasheet record, fast_hot)
   * - S2
     - Read as written, the 80 kohm drop raises each clamp's source-gate voltage by 40 mV above the replica's, so each clamp carries about 10% of its sink at rest, not 1.5%, costing 7.5% of the -40 dBm step and the -46 dBm budget at 85 C.
     - major
     - The reviewed text had the sense of the drop wrong. The drop sits between the replica's drain (vcl) and its gate, so vcl lies 40 mV above the replica's gate and each clamp carries less than a quarter of the replica's current per width (blocks/det_pair.sp). Measured at rest: 62 nA at typ (1.6% of the sink), 18 nA at slow_cold and 95 nA at fast_hot.
     - noise bench's follower gain at typ, 0.880 on the schematic without the clamps, 0.870 with them and 0.872 with the core extracted; rx_40dbm, rx_44dbm, rx_46dbm (stretch)
   * - S3
     - At ss, 1.08 V and -40 C the clamp bias stack may not close: the 0.5 uA sink under the replica leaves saturation and the clamps' rest current falls, which moves the clamp's knee up and slows the fall after a strong carrier.
     - major
     - Confirmed in part: vcl sits at 91 mV at slow_cold, so the sink has about 70 mV across it, and each clamp carries 0.86% of its sink there against 1.6% at typ. Not mended in this change; it is part of why the -10 dBm row misses at slow_cold (S4).
     - detector study at slow_cold (design notes, "Strong inputs misread below the plan's -10 dBm")
   * - S4
     - After a -10 dBm one at slow_cold the follower falls at 1.05 V/us below the clamp's knee, then with a 19 to 32 ns tail, and the gate's own recovery adds to it: the output reaches the zero margin only after about 250 ns, past the quarter bit.
     - major
     - Confirmed: the rx bench at slow_cold and -10 dBm reads the first decision of both zeros after a one as 1 (2 bit errors), while typ and fast_hot receive without error. Three attempts are recorded in the design notes; the row rx_10dbm stays pending with its figure. Shorter feeds (25 kohm) would not mend it, as the gate's recovery is already done by 200 ns at 50 kohm and the follower's tail is what remains.
     - rx_10dbm (own row at slow_cold, pending); rx runs at typ and fast_hot (design notes)
   * - S5
     - If the reference coupling capacitor returns to vss, a supply step moves only the signal gate, and a 10 mV step reads wrong for about 140 ns.
     - major
     - Not a fault of the design: the reviewed text said only "AC-grounded", but the reference capacitor returns to vdd (blocks/det_pair.sp, XCr), as the signal one returns to vdd through the load coil, so a supply step reaches both gates alike.
     - rx_supply_step (5 mV step during the pattern, typ)
   * - S6
     - If the DAC step follows n U_T, it is 0.20 mV at -40 C and thr 3 gives only 0.61 mV, 0.36 mV above the residual.
     - minor
     - Not a fault of the change: the DAC reference's long device cancels most of the n U_T growth, and the step at slow_cold is 0.284 mV (dac bench), so thr 3 is 0.85 mV there.
     - dac bench step figure at every corner (datasheet)
   * - S7
     - The clamp's conductance lowers the small-signal step, so the -46 dBm step at 85 C and minimum gain falls below the plan's 2.4 mV, and the model's detector law omits the clamp.
     - minor
     - The clamps lower the follower's conversion by about 1% (the noise bench's follower gain, 0.880 to 0.870 on the schematic at typ). The model takes n and U_T from the model bench with the clamps present, so model_agreement includes them, and -46 dBm is received at every corner.
     - rx_46dbm (stretch); model_agreement

Design review
=============

The architecture was reviewed before design work began, by reviewers who had only the specification, the locked limits and the plan. Each finding below is a failing case they worked through the plan. The fix is in the design, and the last column names the run or test that covers it. A second reading of the plan later added cases R1 to R3. A change to the plan, the comparator clock gated by the trim logic and the trim ramp's two directions interleaved, was reviewed the same way, by a reviewer with only the specification and the changed plan, and added cases C1 to C7. A review of the first landing of the whole receiver added L1 and L2. A later change to the plan, a strong-carrier clamp on each detector output with shorter gate feeds, was reviewed by a reviewer with only the specification and the changed plan, and added cases S1 to S7; where a case rests on words of the reviewed text that the design does not share, the fix column says so. A review of the drawn core, which read its extraction, its layout script and its runs, added L3 to L7. A change to the RIC and the RF stage's load for the gain over supply and temperature (a wide-swing cascoded mirror, and an rsil in the tank's de-Q resistor) was reviewed by a reviewer with only the specification and the changed plan, who sized a loop of their own, and added G1 to G4. A later change to the plan, a wake from power-down set by a measured settle, listening in windows and address correlation, was reviewed by a reviewer with only the specification, the changed plan and the datasheet's figures, and added W1 to W5; W5, the CI budget of the shorter wake, is built and listed here, and the others come with the listening modes.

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
     - The logic waited 96 clocks, and now waits 28 (3.44 us), 1.8 times the offset path's longest measured settle after en (1.92 us at slow_cold, wake bench), with the first decision after the slowest mismatch sample's settle (3.14 us). The RIC starts within 0.38 us. The detector gate feed time constant is 55 ns. The trim bench counts trim done only once the detectors have settled.
     - trim_time, trim_time_wake; residual_offset at slow_cold; tests/residual.test (late settling); make records-wake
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
     - The comparator clock is gated by the trim logic. Kit buffers at the logic's inputs only moved the stop to another run, so they were withdrawn. The stop itself is a diverged Newton attempt that ngspice retries from the diverged iterate, where the kit's PSP model returns NaN. It needs neither the logic nor XSPICE, so no design change removes it. residual_offset is met: every trim run of CI's sign-off draw finishes within 250 uV, at the trim bench's reltol of 1e-4 since the RIC's new devices drew the samples afresh (at 1e-3 one of them stopped). The stop still occurs in the second draw (seed 7, 1 of 60 at either tolerance), which the datasheet counts, and the tighter tolerance takes CI over its CPU budget (signoff/pending, ci_cpu_time).
     - residual_offset (CI); tests/edge_stop.test (frozen case); make edge-stress; second mismatch draw (datasheet)
   * - L2
     - The RIC is a constant-gm loop whose stability was only shown by its start-up.
     - minor
     - None needed. The return ratio, broken at the degenerated device's gate by double injection, is a positive-feedback gain of -6.1 dB (typ), -6.0 dB (slow_cold) and -5.7 dB (fast_hot) at low frequency (ric_loop bench, schematic), falling above a few MHz, so it never reaches unity.
     - ric_loop_gain at every corner; tests/loopgain.test
   * - L3
     - The offset path was wired through shared channels, so its pairs were coupled unequally: det_sig had 8.15 fF to bb_p and det_ref none to bb_n, 6.98 against 2.49 fF to the baseband tail, and det_ref 17.1 against 5.6 fF to vdd. The untrimmed offset had a layout-made mean of -1.0 to -2.4 mV over every draw, about 8 of the range's codes.
     - major
     - The signal path is drawn as two mirror halves about one axis, with the nets of each pair exchanged, and so are its tracks, trunks and pair capacitors. Each pair's wiring capacitance now matches within 1.3 fF and its couplings to switching nets within 1 fF (before and after tables in the design notes). The untrimmed mean over the sign-off draw is within 0.2 mV of zero at every corner.
     - scripts/pair_caps.tcl with tests/pair_caps.test; make mc (datasheet); residual_offset
   * - L4
     - The wiring of g_sig from the capacitor grid to the followers two rows below loaded the tank, and the RF gain fell from 27.5 dB on the schematic to 26.0 dB with the core extracted.
     - major
     - The coupling capacitors sit at the axis directly above the followers, so g_sig carries 33.2 fF of wiring instead of 52.0 fF, and the gain at 2.45 GHz with the core extracted is back above 27 dB at every sign-off corner, with the load coil unchanged at 24 nH.
     - rf rows in CI (core extracted); rf_far (own rows); make records-rf
   * - L5
     - After a strong carrier the follower falls at its 4 uA sink, so at -20 and -10 dBm (typ) the first two or three decisions of a 0 that follows a 1 read 1, and rf_load swings past 1.8 V with no check of device voltages.
     - major
     - A PMOS clamp on each detector output, biased from a replica, and gate feeds shortened to 50 kohm (S1 to S7). typ and fast_hot receive -10 dBm without error; at slow_cold the first decision of each 0 after a 1 still reads 1 (2 bit errors), and the row stays pending after three recorded attempts. benches/stress.sp sets the absolute maximum input at -20 dBm.
     - recover_10dbm (own row at slow_cold, pending); stress bench (datasheet)
   * - L6
     - The sign-off corners move supply and temperature together, and there the gain spread was 0.11 dB. At crossings of the specification's ranges the gain spanned 2.29 dB, and supply alone moved it 0.87 dB, as the constant-gm loop's own current followed the supply.
     - major
     - The RIC's PMOS mirror is cascoded, so its devices share one drain-source voltage at every supply, and the tank's de-Q resistor is 40% rsil, whose temperature coefficient offsets the fall of the loop's gm and the rise of the stage's own output conductance (G1 to G4). Over all 81 crossings the spread is 0.957 dB (core extracted).
     - make crossings (doc/crossings.md); rf_far_lowest, rf_far_highest, rf_far_spread_db (own rows); rf rows in CI
   * - L7
     - The project's own layout rules run on a hand-written GDSII reader with its own Manhattan geometry (scripts/gds.tcl, 827 lines, with lub.tcl, widespace.tcl and a test layout writer), which does what the kit's DRC engine does in a few lines a rule.
     - minor
     - Open. The two rules are to be written as KLayout DRC runsets and the reader deleted; until then the reader's own tests cover it.
     - make rules; tests/lub.test, tests/widespace.test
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
     - Confirmed: the rx bench at slow_cold and -10 dBm reads the first decision of both zeros after a one as 1 (2 bit errors), while typ and fast_hot receive without error. Three attempts and a fourth study are recorded in the design notes; the row, now recover_10dbm on the short recover bench (1 bit error), stays pending with its figure. Shorter feeds (25 kohm) would not mend it, as the gate's recovery is already done by 200 ns at 50 kohm and the follower's tail is what remains.
     - recover_10dbm (own row at slow_cold, pending); recover and rx runs at -10 dBm at typ and fast_hot (datasheet, "Largest input")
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
   * - G1
     - A wide-swing mirror still leaves the degenerated device's drain at the supply less the mirror's gate-source voltage, so it moves the full 0.24 V over the supply range. With a 0.13 um device (gds/Id 0.74/V) the loop current rose 13% with the cascodes, against 20% without, and the replica's gm 7 to 8% (0.6 to 0.7 dB).
     - major
     - Not a fault of the design: the reviewed text did not say that the degenerated branch has its own cascode, a copy of the common-gate device on vb_cg (blocks/ric_bias.sp, Xcb), and the replica and input devices are 0.3 um long. The loop current rises 1.6% from 1.08 to 1.32 V at tt, 27 C (1.5 to 1.8% over the processes), and the gain 0.41 to 0.45 dB.
     - make crossings (81 crossings, doc/crossings.md); rf_far (own rows)
   * - G2
     - At ss, bcs and 1.08 V the replica's gate sits at 0.74 to 0.76 V, which leaves 0.32 to 0.34 V for the mirror device and its cascode. The replica side's cascode leaves saturation at 9 of the 81 crossings, all at 1.08 V, by up to 63 mV at ss, bcs, 85 C.
     - major
     - Confirmed on the design as first sized (48 um mirror, 96 um cascodes): at 15 of the 27 crossings at 1.08 V the replica side's cascode lay under the model's saturation voltage, by up to 157 mV at ss, 1.08 V, 85 C, bcs, where vb_cg leaves 0.28 V. The mirror is now 192 um and the cascodes 384 um wide, and the bias diode gives the mirror devices 0.08 to 0.24 V. Two crossings remain under, ss, 1.08 V, 85 C with bcs (60 mV) and typical passives (20 mV), and the two branches' currents still agree within 0.4% at every crossing. The spread fell from 1.25 to 0.96 dB.
     - make crossings; operating points of the 81 rf runs (design notes, "Gain moved with supply and temperature at the crossings")
   * - G3
     - The kit's resistor corners move rppd and rsil together, but the de-Q resistor carries only about 45% of the tank's loss, so the gain is not a pure resistor ratio. Passives then take about 0.8 dB with capacitor detuning, against the 0.4 dB budgeted, and the 1.5 dB claim fails at 1.58 to 1.78 dB.
     - major
     - Not confirmed. Over the 81 crossings the passives move the gain 0.34 dB on average (wcs +0.13 dB, bcs -0.21 dB against typical) and the whole spread is 0.957 dB. The plan's shares are now the measured ones, and the spread rests on the 81 runs, not on a sum of shares.
     - make crossings; rf_far_spread_db (own goal, 1.5 dB, at the sign-off corners' passives)
   * - G4
     - The rsil share is fitted at tt only. The loop's gm falls 4.2% from -40 to 85 C at ss against 2.9% at tt, which would leave about -0.26 dB at ss.
     - minor
     - Not confirmed. From -40 to 85 C at 1.2 V the gain rises 0.05 to 0.09 dB at tt, 0.04 to 0.08 dB at ss and 0.11 to 0.15 dB at ff, over the three passives.
     - make crossings
   * - W5
     - CI already spent about 190 CPU-minutes on 63 trim runs and 8 rx runs, and a strong-carrier bench and a listening bench at three corners each would take it near 290 CPU-minutes, past the 200 that a 2-core machine can run in 120 minutes.
     - major
     - CI is budgeted by row as runs times CPU-minutes (README, "CPU time"). The wait after en is 28 clocks, from the offset path's measured settle (1.92 us nominal, 3.14 us in mismatch samples), and the trim ramp sweeps 20 clocks a direction, so a trim run takes 64 to 84 s against 116.5 s. The -10 dBm row runs on the short recover bench at slow_cold only (154 s against about 26 minutes), and typ and fast_hot are recorded outside CI. The clean-clone CI run of e722121 took 26 min 1 s and 151.7 CPU-minutes.
     - .ci/run on a clean clone of e722121; README's table of runs in CI; make records-wake

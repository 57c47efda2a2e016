# cistern-wake datasheet

cistern-wake is a 2.45 GHz on-off-keyed wake-up receiver for the always-on domain of a low-power microcontroller on IHP SG13G2. It runs from one 1.2 V rail, uses sg13_lv devices only and delivers sliced data at 1 Mb/s on rx_data, one comparator decision per 8 MHz clock.

A cascode RF stage, biased by the common-rail reliability improving circuit (RIC), drives a pair of subthreshold source-follower envelope detectors. The signal detector sees the carrier and the reference detector sees none, so their difference is the envelope. A PMOS clamp on each detector output discharges its filter quickly after a strong carrier. A resistively loaded differential stage amplifies the difference, a 7-bit current DAC cancels the path's offset, and a StrongARM comparator slices it. When en rises, the trim logic searches the DAC code that nulls the offset with no carrier present, then adds the threshold word thr, which sets the slicing level.

```
          off-core coils                                 offset core
 50 ohm    +-----+ rf_in +----------+ rf_load  +------------+ det_sig +-----------+ bb_p  +-----------+ dec
 source -->| Lin |------>| RF stage |----+---->| signal det |-------->| baseband  |------>| StrongARM |-----+
           +-----+       |  CS / CG |    |     | ref det    |-------->| + 7b DAC  |------>| compar.   |     |
                         +----^-----+   Ld     +------------+ det_ref +-----^-----+ bb_n  +-----^-----+     |
                              | vb_cs, vb_cg                                | code, half        | clk&en   v
                         +----+-----+   vdd                           +-----+-----------------------+  rx_data
                         | RIC bias |                                 | trim logic (SystemVerilog)  |  trim_done
                         +----------+                                 +-----------------------------+  trim_code
```

Every figure below names the run that made it and says what was simulated: the schematic, the extracted layout or the real-number model. The offset core (detector pair through comparator) is drawn, and the receiver's benches simulate the netlist extracted from its layout; the RIC and the RF stage are simulated from their schematics (transistors with junction areas and estimated wire loads). "Core extracted" below means exactly that mix. Figures marked schematic predate the drawn core.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V rail and ground |
| rf_in | input | RF input. The off-chip input coil (8 nH, Q = 10) joins it to the 50 ohm antenna port. A 5 pF DC block inside the IP separates it from the gate. The coil value holds with nothing else at the pin. A pad's or package's capacitance at rf_in detunes the match, and the coil must then be retuned for it |
| rf_load | inout | RF stage output. The off-chip load coil (24 nH, Q = 10) joins it to vdd. The coil value holds with nothing else at the pin. A pad's or package's capacitance at rf_load detunes the tank, and the coil must then be retuned for it |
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
2. The RIC starts within 0.38 us. The logic waits 28 clocks (3.5 us) for the bias and the detectors to settle (below, "Wake after enable"). The comparator is not clocked while en is low or during the wait, so it makes no decisions and draws no clock power then.
3. On the falling clock edge after the wait the logic enables the comparator clock, and it stays enabled until en falls, which stops it at once. The search takes 14 clocks, two per bit, MSB first. A half-step cell is on during the search, so the found code is the rounded one.
4. The logic applies the found code plus thr, saturated to 127, and raises trim_done. It stays in this state until en falls.
5. rx_data then follows the comparator with a latency of one clock.

The full threshold holds for offsets up to 16 mV less thr steps, because code plus thr saturates at 127. Use thr 3 or more: the benches and the noise estimate below are made at thr 3, and at thr 0 the slicing level sits on the no-carrier level itself, and whether a part then reads zeros or ones with no carrier depends on the sign of its residual. A trim made at one temperature drifts as the chip warms or cools: cycle en, with the input quiet, whenever the die temperature has moved more than 10 C since the last trim (below, "Temperature after trim"). The trim also drifts with the supply, because the DAC step follows the supply while a threshold offset does not. The drift is largest in a part with a large untrimmed offset, and in such a part a code found at 1.32 V and held at 1.08 V leaves more than the specification's 250 uV (342 uV in a sample with about 3.2 mV untrimmed, whole receiver with the core extracted, typ, 27 C, thr 0, runs outside the make targets). Cycle en as well whenever the supply has moved since the last trim.

## Characteristics

Min and max are taken over the three sign-off corners, typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs) and fast_hot (ff, 1.32 V, 85 C, bcs), and over the 20 mismatch samples a corner where the conditions say so; Typ is the typ corner. "CI" is `signoff run signoff/cistern_wake.toml` in the whole CI run of 2026-12-25 on a clean clone of e722121; the other runs are named in the sections below. "Core extracted" means the offset core extracted from its layout, with the RIC and RF stage from their schematics.

| Characteristic | Conditions | Min | Typ | Max | Unit | Limit | Run, view |
|---|---|---|---|---|---|---|---|
| Supply | | 1.08 | 1.2 | 1.32 | V | | specification |
| Temperature | | -40 | 27 | 85 | C | | specification |
| Bit errors in 101100 | -40 dBm, thr 3 | 0 | 0 | 0 | bits | 0 | rx, CI, core extracted |
| Bit errors in 101100 | -44 dBm, thr 3, typ | | 0 | | bits | 0 | rx, CI, core extracted |
| Bit errors in 101100 | -46 dBm, thr 3 | 0 | 0 | 0 | bits | stretch | rx, CI, core extracted |
| Bit errors in 101100 | -40 dBm, 5 mV supply step, typ | | 0 | | bits | 0 | rx, CI, core extracted |
| Bit errors in a 1 us burst and the 0 after it | -10 dBm, code held at the nominal trim plus 3, slow_cold | | | 1 | bits | 0 (own row, pending) | recover, CI, core extracted |
| Bit errors in a 1 us burst and the 0 after it | -10 dBm, code held, typ and fast_hot | 0 | 0 | 0 | bits | | recover, outside CI, core extracted |
| Bit errors in 101100 | -10 dBm, thr 3 | 0 | 0 | 2 | bits | | rx, outside CI (make records-rx-strong), core extracted |
| Receive power | -40 dBm | 1.001 | 1.591 | 2.493 | mW | at most 3 at typ | rx, CI, core extracted |
| Noise-limited sensitivity, estimate | thr 3, one decision at 1e-3 | -55.4 | -53.9 | -52.3 | dBm | | noise, core extracted |
| Lowest level received, noiseless | thr 3 | -57.25 | -55.00 | -53.25 | dBm | | model_records, model |
| Largest input received without error | thr 3 | -30 | -10 | | dBm | | rx, core extracted |
| Absolute maximum RF input | device voltages within the kit's 1.6 V, fast_hot | | | -20 | dBm | | stress, core extracted |
| RF gain into the detector gate | 2.45 GHz | 27.08 | 27.31 | 27.35 | dB | spread at most 2.5 | rf, CI, core extracted |
| RF gain into the detector gate | 2.45 GHz, 1.08 and 1.32 V, -40 and 85 C, at each corner's process and passives | 26.77 | 26.97 to 27.48 | 27.57 | dB | spread at most 1.5 (own goal) | rf_far, CI, core extracted |
| RF gain into the detector gate | 2.45 GHz, all 81 crossings | 26.73 | | 27.69 | dB | | make crossings, core extracted |
| RF gain peak and its frequency | 1.5 to 3.5 GHz | 27.15 at 2.40 | 27.40 at 2.39 | 27.51 at 2.36 | dB at GHz | | rf_sweep, core extracted |
| S11 | 2.45 GHz | -20.3 | -20.3 | -19.1 | dB | at most -8 | rf, CI, core extracted |
| Stability factor mu | least over 0.1 to 10 GHz | 1.088 | 1.093 | 1.099 | | at least 1 | rf, CI, core extracted |
| RF stage current settled within 2% | after en | 0.25 | 0.28 | 0.38 | us | at most 5 | start, CI, core extracted |
| RF stage current settled within 2% | supply ramp from zero, en high | 0.85 | 0.97 | 1.19 | us | at most 5 | start, CI, core extracted |
| Trim range, lesser direction | at the detector output | 16.87 | 16.91 | 18.03 | mV | at least 16 at typ | dac, CI, core extracted |
| DAC step | at the detector output, line over the range | 0.268 | 0.269 | 0.285 | mV | design budget 0.31 | dac, CI, core extracted |
| Enable to trim done | detectors settled | 5.19 | 5.19 | 5.19 | us | at most 20; at most 6 (own row) | trim, CI, core extracted |
| Offset path settled after en | within 20 uV at the detector output, nominal | 0.85 | 1.40 | 1.92 | us | | wake, make records-wake, core extracted |
| Offset path settled after en | the same, largest of 20 mismatch samples a corner | 1.48 | 1.91 | 3.14 | us | | wake, make records-wake, core extracted |
| Residual offset after trim | nominal | 45.5 | 91.4 | 131.5 | uV | at most 250 | trim, CI, core extracted |
| Residual offset after trim | 20 mismatch samples a corner, largest | 127.3 | 127.3 | 160.7 | uV | at most 250 | trim, CI, core extracted |
| Untrimmed offset, mean | two draws of 20 mismatch samples a corner | -180 | 187 and -180 | 191 | uV | | make mc (7a8c297) and make mc MC_SEED=7 (e722121), core extracted |
| Untrimmed offset, sigma | two draws of 20 mismatch samples a corner | 993 | 993 and 1569 | 1614 | uV | | make mc (7a8c297) and make mc MC_SEED=7 (e722121), core extracted |
| Residual with the code found at 27 C held, largest | -40 to 85 C, typ process, 1.2 V, nominal | | 173.5 | | uV | | retrim, core extracted |
| Residual with the code found at 27 C held, largest | the same, three mismatch samples | | | 346.1 | uV | | retrim, core extracted |
| Temperature change after which en must be cycled | typ process, 1.2 V | | | 10 | C | | retrim, core extracted |
| Noise at the detector output, sigma, estimate | 1 kHz to 10 GHz, with the comparator's | 72.4 | 86.0 | 98.5 | uV rms | | noise, core extracted |
| Model against transistors | baseband output at -40 dBm | 3.57 | 3.57 | 8.12 | % | at most 15 at typ | model, CI at typ; make model-check |
| Trim logic bench | failures; unknowns after reset | | 0; 0 | | | 0 | logic, CI |
| Trim logic, routed | violations; worst slack slow, fast | | 0; 0.420, 0.177 | | ns | 0; at least 0 | flow, CI |

![RF gain and S11](rf_sweep.png)

The plot is drawn by scripts/plots.tcl (`make plots`) from `make records-rf` (`signoff sim signoff/cistern_wake.toml rf_sweep --corner typ,slow_cold,fast_hot`, run on 2026-12-25 on the sources of 7a8c297, core extracted as the tank's load). The received pattern below is from `make records-rx` (the rx_plot bench, the rx deck with its detector and baseband outputs saved, typ, -40 dBm, thr 3, same run date and sources), which gave 0 bit errors and 1.591 mW. It was drawn with the 96-clock wait, when the pattern started at 16 us; with the 28-clock wait the pattern starts at 7.5 us, and the plot was not drawn again.

![Received pattern at -40 dBm](rx_pattern.png)

The stretch row at -46 dBm gates nothing; it is met at every corner. The RF gain peaks at 2.36 to 2.40 GHz, just below the carrier, and at 2.45 GHz it is 0.07 to 0.16 dB below the peak. The mirrored core places the coupling capacitors above the followers, so the gate node g_sig carries 33 fF of wiring instead of 52 fF, and the gain at 2.45 GHz rose from 25.94 to 26.06 dB with the first drawn core to 27.23 to 27.33 dB, with the load coil still at 24 nH (doc/design_notes.md, "RF gain fell with the drawn core").

All 60 mismatch runs of the trim bench in CI gave a figure. The trim bench runs at the header's reltol of 1e-4, because at 1e-3 the simulator stop at a clock edge (doc/design_notes.md) took 1 of the 60 runs of this draw; with the 28-clock wait all 60 runs of the second draw finished as well (below, "Offset and trim over mismatch").

On the schematic, before the core was drawn (whole CI run of 97122bb), the gain was 27.47 to 27.57 dB and the finished mismatch samples stayed within 142.5 uV.

The gain over all 81 crossings of process, supply, temperature and passives (below, "Gain over supply and temperature") lies between 26.73 and 27.69 dB, a spread of 0.96 dB.

The start-up sense branch of the RIC (Xsu and Xsk) keeps drawing 4 to 7 uA after start-up, depending on the corner. The start-up injection itself (Xss) is off once the loop has started.

## Wake after enable

When en rises, the RIC starts within 0.38 us, and the detectors' gate bias vgb then charges its own capacitor and, through the gate feeds, both coupling capacitors (about 2.5 pF) on the 1 to 2 uA of its mirror. The detector difference and the baseband difference settle well before vgb does, because both detectors follow vgb alike. The trim logic waits 28 clocks before it applies the first trial code, 3.44 us after en when en rises 63 ns before an edge, as in the benches, and the comparator makes its first decision one clock later, 3.56 us after en.

benches/wake.sp runs the whole receiver with the clock held low, so the logic stays in its wait with code 64 and the comparator in precharge, and reads how long after en det_sig - det_ref and bb_p - bb_n stay within 20 uV of their final values, the baseband difference referred to the detector output by a current step at the end of the run (scripts/wake.tcl). Bias nodes are timed to 1 mV. From `make records-wake` (`signoff sim signoff/cistern_wake.toml wake`, run on 2026-12-25 on the sources of e722121, core extracted):

| Figure | typ | slow_cold | fast_hot | Eight offset-path crossings |
|---|---|---|---|---|
| Offset path settled (slower of the two differences), nominal (us) | 1.40 | 1.92 | 0.85 | 0.78 to 1.70 |
| The same, largest of 20 mismatch samples (us) | 1.91 | 3.14 | 1.48 | |
| Detector difference alone, nominal (us) | 0.59 | 0.41 | 0.54 | 0.31 to 0.78 |
| vgb within 1 mV, nominal (us) | 2.44 | 3.42 | 1.85 | 1.82 to 3.15 |
| vgb within 1 mV, largest of 20 samples (us) | 2.61 | 3.81 | 1.94 | |
| Baseband gain, nominal | 11.97 | 12.24 | 12.27 | 4.16 to 12.94 |

vgb is the slowest node at every corner and crossing (the clamp bias vcl follows it within 40 ns); the RIC's own outputs settle within 0.51 us. The wait is 1.8 times the longest nominal settle (1.92 us, slow_cold), and the first decision comes 0.42 us after the slowest mismatch sample has settled. A search decision misread by a few tens of microvolts only costs that much residual, since each later trial corrects within the remaining range. The residual_offset row over 60 mismatch runs in CI holds the result. The baseband gain falls to 4.2 to 7.5 at the three crossings at 1.08 V and 85 C, where the trim and receive runs still met their rows (doc/crossings.md); this is not studied further here.

## Gain over supply and temperature

The RIC holds the input device's gm to about 1/R of its rppd source resistor, and the tank's de-Q resistor sets the load, so the gain is a ratio of resistors to first order. Two things make it hold across supply and temperature as well as across the process:

- The RIC's PMOS mirror is cascoded, so its devices share one drain-source voltage at every supply. The loop current rises 1.6% from 1.08 to 1.32 V at tt and 27 C (1.5% at ff, 1.8% at ss), about 6.5% per volt, and the offset core's bias current from the same mirror 1.1%. With the mirror uncascoded these were 6.7% and 5.8%.
- The tank's de-Q resistor is 60% rppd and 40% rsil. The rsil's temperature coefficient (+3100 ppm/K against the rppd's +170 ppm/K) raises the load by about 8% from -40 to 85 C, which offsets the fall of the loop's gm (about 4%) and the rise of the stage's own output conductance over that range.

From `make crossings` (rf bench at 81 crossings, core extracted, doc/crossings.md):

| Figure | Value |
|---|---|
| Gain at 2.45 GHz, lowest and highest | 26.732 dB (ss, 1.08 V, 85 C, bcs), 27.689 dB (ff, 1.32 V, 85 C, wcs) |
| Spread over the 81 crossings | 0.957 dB (limit 2.5 dB, stretch 1.5 dB) |
| Gain change from 1.08 to 1.32 V, mean over the other crossings | +0.44 dB |
| Gain change from -40 to 85 C, mean | +0.08 dB (-0.14 dB to the 27 C mean) |
| Gain change from bcs to wcs passives, mean | +0.34 dB |
| Gain change over process (tt, ss, ff), mean | 0.06 dB |
| S11, highest; mu, lowest; RIC settling, longest | -17.50 dB; 1.0825; 1.19 us |

The supply is now the largest term. Most of it is the RF stage's own output conductance, which falls as the cascode's drain-source voltage grows with the supply (0.164 to 0.145 mS of the tank's 1.1 mS), and the input match. CI holds the far ends of supply and temperature at each sign-off corner in its own rows (rf_far).

## Real-number model

model/ holds one SystemVerilog module a block, with real-valued signals (for simulation, not synthesis): the RF stage's gain at 2.45 GHz (rf_stage.sv), the detector law U_T ln I0(V_pk / (n U_T)) with separate rise and fall time constants (detector.sv), the baseband's gain, input offset and pole (baseband.sv), the DAC's step around code 64 with the half-step cell (trim_dac.sv) and the comparator with its offset, clocked only while the trim logic's cmp_en is high (comparator.sv). receiver.sv joins them with logic/trim_sar.sv, unchanged.

Its parameters are measured, not typed in. The model bench (`signoff sim signoff/cistern_wake.toml model --corner C`, run by scripts/model.tcl) runs, at the corner it is given and with the netlists that signoff supplies (core extracted): the rf deck for the gain; benches/model_detector.sp, two carrier bursts at gate peaks of about 64 and 127 mV, fitted for n and U_T, with the time constants read from the edges; benches/model_baseband.sp for the gain, the offset at code 64, the pole and the DAC step; and then the transistor chain of benches/model_chain.sp (50 ohm source, coils, RF stage and the extracted core, comparator in precharge) at -40 dBm beside the model in Icarus. model.error_pct is the difference of their baseband differential outputs during the burst, in percent of the chain's. The chain and the detector bench take at most 10 ps a step and reltol 1e-5 (doc/design_notes.md, "Detector output read low with the simulator's own steps" and "Transfer check at -60 dBm read 36 to 46% apart").

Parameters and agreement from `make model-check` run on 2026-12-25 on the sources of 7a8c297 (the bench at all three corners; CI runs it at typ):

| Parameter | typ | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| RF gain into the detector gate at 2.45 GHz, rf_gain (V/V) | 23.20 | 22.60 | 23.32 | rf deck |
| Detector n | 1.306 | 1.376 | 1.224 | model_detector |
| Detector U_T (mV) | 27.76 | 16.77 | 43.36 | model_detector |
| Detector rise time constant (ns) | 21.30 | 26.49 | 16.54 | model_detector |
| Detector fall time constant (ns) | 23.18 | 33.21 | 16.69 | model_detector |
| Baseband gain (V/V) | 11.97 | 12.23 | 12.28 | model_baseband |
| Baseband input offset at code 64 (uV) | 27.1 | 104.1 | 17.5 | model_baseband |
| Baseband pole, time constant (ns) | 18.26 | 20.74 | 15.55 | model_baseband |
| DAC step around code 64, at the detector output (uV) | 257.8 | 236.9 | 277.1 | model_baseband |
| Half-step cell, at the detector output (uV) | 132.2 | 131.4 | 140.7 | model_baseband |
| Detector step at -40 dBm, transistors / model (mV) | 23.14 / 23.35 | 27.57 / 27.90 | 18.80 / 18.84 | model_chain, model |
| Baseband step at -40 dBm, transistors / model (mV) | 270.1 / 279.7 | 316.6 / 342.3 | 220.6 / 231.5 | model_chain, model |
| model.error_pct (%), limit 15 at typ | 3.57 | 8.12 | 4.95 | model |

The fitted U_T is not kT/q and n is not the device's slope factor: the fit takes the followers' softer compression at these levels into the two numbers (doc/design_notes.md, "The detector's fitted U_T is not kT/q"). The DAC step here is read from the baseband deck around code 64 (257 uV at typ); the dac bench's line fit over the whole range gives 268 uV. On the netlist of 65671a0, before the clamps and the shorter gate feeds, the agreement was 0.50, 2.10 and 2.32% and the fitted U_T 36.5, 25.1 and 56.6 mV: the follower gate's own rectified shift, which the 50 kohm feeds now remove within 55 ns, was part of the detector's transfer then. With the clamps the fitted fall time constant at slow_cold rose from 31.8 to 36.0 ns, which was not traced. With the RIC's cascoded mirror it is 33.2 ns there, where the offset core's bias is now 7.6% higher (7.54 against 7.01 uA); at typ the bias is within 1% of what it was.

## Detector transfer and sensitivity (model)

`make model-records` runs the model bench's measurements at each corner, then the model alone over levels, and the transistor chain at two levels. The figures below are from `make model-records` (`signoff sim signoff/cistern_wake.toml model_records --corner typ,slow_cold,fast_hot`, scripts/model.tcl records) run on 2026-12-25 on the sources of 7a8c297, core extracted, from a copy of the configuration with patience 4 (the runs shared the machine with a CI run). Its parameters equal those of the table above.

Detector transfer, the settled step of det_sig - det_ref against the available input power of the 50 ohm source at 2.45 GHz (model), with the transistor chain at two levels (benches/model_chain.sp, the step averaged over the last 40% of a 300 ns burst against the level before it):

![Detector transfer](detector_transfer.png)

| Input (dBm) | typ (mV) | slow_cold (mV) | fast_hot (mV) |
|---|---|---|---|
| -70 | 0.0284 | 0.0402 | 0.0209 |
| -60 | 0.284 | 0.400 | 0.209 |
| -50 | 2.77 | 3.80 | 2.07 |
| -40 | 23.3 | 27.9 | 18.8 |
| -30 | 127 | 130 | 120 |
| -20 | 495 | 475 | 506 |
| -10 | 1694 | 1588 | 1784 |

| Corner | Input (dBm) | Detector, transistors (mV) | Detector, model (mV) | Model error (%) |
|---|---|---|---|---|
| typ | -60 | 0.2691 | 0.2837 | +5.4 |
| typ | -20 | 347.0 | 494.9 | +42.6 |
| slow_cold | -60 | 0.3590 | 0.3997 | +11.3 |
| slow_cold | -20 | 329.9 | 475.2 | +44.0 |
| fast_hot | -60 | 0.2012 | 0.2091 | +3.9 |
| fast_hot | -20 | 354.2 | 506.0 | +42.9 |

At -20 dBm the model reads 43 to 44% above the transistors. The detector's clamps, added after the model's law was written, hold the strong step down, and the model's detector has no clamp, so above about -30 dBm its transfer is an upper bound, not the circuit's. At -40 dBm, where model_agreement holds the model, the chain agrees within 3.6 to 8.1% (above, "Real-number model"), and at -60 dBm within 3.9 to 11.3%.

Below about -50 dBm the detector is square-law (10 dB of input gives 20 dB of output); by -20 dBm it is near linear. The model's RF stage is a linear gain and its baseband has no limit, so above -20 dBm its figures are not physical: at -10 dBm it gives the detector a 2 V gate peak and a 1.6 V step, which a follower on a 1.2 V rail cannot give, and its baseband output grows without bound where the transistor baseband saturates (725 mV differential in the typ chain at -20 dBm). Nothing above -20 dBm was checked against transistors here; the largest input is judged on transistors below. The first run of these records, with the chain at reltol 1e-3, read the -60 dBm checks 21 to 46% apart; that was the chain's integration error (doc/design_notes.md, "Transfer check at -60 dBm read 36 to 46% apart").

Lowest level received without error, from the model: the pattern 101100 after a trim with no carrier, each bit judged on the five decisions of its middle half, on a 0.25 dB grid from -70 dBm. The model has no noise, so these are the path's deterministic limits at each thr word, not sensitivities with noise; the noise-limited figure follows in the next section. "none" means that no level from -70 to -10 dBm was received without error.

| thr | typ (dBm) | slow_cold (dBm) | fast_hot (dBm) |
|---|---|---|---|
| 0 | -64.25 | -70.00 | -61.75 |
| 1 | -58.75 | -61.75 | -57.00 |
| 2 | -56.50 | -59.00 | -54.75 |
| 3 | -55.00 | -57.25 | -53.25 |
| 4 | -53.75 | -56.00 | -52.00 |
| 5 | -53.00 | -55.00 | -51.25 |
| 6 | -52.25 | -54.25 | -50.50 |
| 7 | -51.50 | -53.50 | -49.75 |
| 8 | -51.00 | -53.00 | -49.25 |
| 9 | -50.50 | -52.50 | -48.75 |
| 10 | -50.00 | -52.00 | -48.50 |
| 11 | -49.50 | -51.50 | -48.00 |
| 12 | -49.25 | -51.25 | -47.50 |
| 13 | -49.00 | -50.75 | -47.25 |
| 14 | -48.50 | -50.50 | -47.00 |
| 15 | -48.25 | -50.25 | -46.75 |

At thr 0 the slicing level is the no-carrier level itself, shifted only by the residual of the search: at every corner the model's residual now falls on the side where a carrier is read, so a level is received even there, down to -70 dBm at slow_cold, but a part's residual may fall either way. Each further thr step raises the level needed by the DAC step referred through the detector law, so the lowest level climbs by 2 to 3 dB from thr 1 to 2 and by under 1 dB a step above thr 8. The model's offsets are the nominal ones of each corner: benches/model_comparator.sp finds the detector difference at which the comparator flips at code 64, which holds the whole path's offset, core extracted (-15.9, -11.5 and -19.1 mV at the baseband output, -1.33, -1.02 and -1.52 mV at the detector output), so a mismatch sample's residual moves these levels by up to about half a step. These figures agree with the transistor rx runs: the pattern was received at -46 dBm at every corner with thr 3 (Characteristics), 6 to 9 dB above the model's limit.

## Noise and noise-limited sensitivity (estimates)

ngspice has no periodic noise analysis, and its devices make no noise in a transient run, so the noise of the clocked path is estimated from .noise at its operating point: benches/noise.sp holds the receiver enabled at code 64 with the comparator in precharge (its input pair a load) and integrates the noise at the comparator input (bb_p - bb_n) from 1 kHz to 10 GHz, each device's part kept; scripts/noise.tcl refers it to the detector output by the baseband gain, adds the comparator input pair's noise over its integration time (the time from the clock edge to the latch's first turn-on, from a transient of the same deck, sigma^2 = S_id / (gm^2 t)), and takes the threshold as three DAC steps (thr 3) at the detector output. The noise-limited sensitivity is the input level at which the detector's step reaches the threshold plus 3.09 sigma, a bit error probability of 1e-3 for a one decision by decision, using the detector's slope factor measured by a -50 dBm step in the same deck. These figures are estimates: the sampled, clocked path is treated as a stationary one, and a bit judged on five decisions does better than one decision.

From `make records-noise` (`signoff sim signoff/cistern_wake.toml noise --corner typ,slow_cold,fast_hot`) run on 2026-12-25 on the sources of 7a8c297, core extracted:

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| Path noise at the comparator input, 1 kHz to 10 GHz (uV rms) | 1005 | 878 | 1171 |
| The same above 100 kHz (uV rms) | 987 | 859 | 1153 |
| Baseband gain | 11.97 | 12.23 | 12.28 |
| Path noise referred to the detector output (uV rms) | 84.0 | 71.7 | 95.4 |
| Comparator input pair, integration time (ps) | 377 | 1101 | 268 |
| Comparator noise referred to the detector output (uV rms) | 18.4 | 9.6 | 24.7 |
| Total at the detector output, sigma (uV rms) | 86.0 | 72.4 | 98.5 |
| Threshold at thr 3 (mV) | 0.794 | 0.789 | 0.845 |
| Threshold over sigma (a zero read as one) | 9.2 | 10.9 | 8.6 |
| Noise-limited sensitivity at thr 3, estimate (dBm) | -53.9 | -55.4 | -52.3 |

About 52% of the noise power at the comparator input comes from the four rppd bars that feed the detector gates (xcore.x372, x113, x164 and x203 at typ), each about 13%; the detector followers give 8% each, the baseband input pair 7% each and the followers' current sinks 4% each. The RIC gives about 1.5% at typ. The kit's rppd model does make thermal noise: one of the four bars of a load resistor, fed 10 uA in the same deck, gives 13.22 nV/rtHz at 1 MHz at typ against 13.26 from 4kTR (ratio 0.997 at every corner).

The rx bench received -46 dBm without error at every corner (stretch row), which lies 6.3 to 9.4 dB above these estimates. A receiver with noise would start to make errors between the two.

## Largest input

A strong carrier charges the signal detector's filter far above its rest level, and when the carrier stops the follower can only fall as fast as its sink discharges the filter. A PMOS clamp on each detector output, in a well on its own output, takes the large part of the fall: at rest it carries about 1.6% of its sink's current at typ, and above about 100 mV it conducts exponentially. The 50 kohm gate feeds let the follower's gate recover from its own shift (about 14 mV after -10 dBm) within 55 ns. doc/design_notes.md ("Strong inputs misread below the plan's -10 dBm") gives the causes and the three attempts.

CI judges the strong carrier on the short recover bench (benches/recover.sp): the RIC, the RF stage and the extracted core with the trim code held at the nominal trim plus thr 3 and the comparator clocked, one 1 us burst at -10 dBm, then the 0 after it. The 1 and the 0 are each judged on the five comparator decisions of their middle half, as the rx bench judges a bit, and a bit with any wrong decision is an error (row recover_10dbm, slow_cold, pending). A run takes 2.5 to 3.2 CPU-minutes against about 26 for the whole rx run at -10 dBm. Before the burst the detector difference holds within 0.3 uV over the eight clocks from the start.

| Corner | Held code | Decisions, 1 then 0 | Bit errors | Run |
|---|---|---|---|---|
| typ | 68 | 11111 00000 | 0 | recover, outside CI (make records-recover) |
| slow_cold | 68 | 11111 10000 | 1 | recover, CI row recover_10dbm |
| fast_hot | 67 | 11111 00000 | 0 | recover, outside CI (make records-recover) |
| slow_cold, -40 dBm | 68 | 11111 00000 | 0 | recover, outside CI |

These runs (`signoff sim signoff/cistern_wake.toml recover --corner C --at pin_dbm=-10 --at code=N`) were made on 2026-12-25 on the sources of e722121, core extracted; the held codes are those that the nominal trim finds (65, 65 and 64) plus 3. The whole rx bench at -10 dBm (`make records-rx-strong`) reads the same decisions:

| Corner | Decisions in the six bits (pattern 101100) | Bit errors | Run |
|---|---|---|---|
| typ | 11111 00000 11111 11111 00000 00000 | 0 | rx, -10 dBm, outside CI |
| slow_cold | 11111 10000 11111 11111 10000 00000 | 2 | rx, -10 dBm, outside CI |
| fast_hot | 11111 00000 11111 11111 00000 00000 | 0 | rx, -10 dBm, outside CI |

These three runs (`signoff sim signoff/cistern_wake.toml rx --corner typ,slow_cold,fast_hot --at pin_dbm=-10 --at step_mv=0`, 2026-12-25, sources of e722121, core extracted, thr 3) took 75.6 CPU-minutes together. The target exits non-zero, as signoff holds the slow_cold run to the rx rows that read the same figure. Each 0 that follows a 1 reads 10000 at slow_cold in the whole pattern, as the 0 after the burst does on the recover bench.

The largest input received without error is therefore -10 dBm at typ and fast_hot, and -30 dBm at slow_cold, where it was -36 dBm before the clamps. Above it the first decision of each 0 that follows a 1 still reads 1 at slow_cold. The sink's current is lowest there (about 2.1 uA), so below the clamp's knee the follower falls at about 1 V/us and then with its 33 ns small-signal time constant, and the baseband still holds more than the slicing level 250 ns after the carrier stops. A study on the schematic with the follower sinks held at typ's current read the 0 without error (doc/design_notes.md, "Strong inputs misread below the plan's -10 dBm"); no such bias is built.

Earlier rx runs at slow_cold (sources of 7a8c297, core extracted) received -30 dBm without error and made 2 bit errors at -25 dBm (decisions 11111 10000 11111 11111 10000 00000).

### Device voltages and absolute maximum input

benches/stress.sp drives the RIC, the RF stage and the extracted core with a carrier stepped from -30 to -5 dBm in 0.6 us steps and prints the largest magnitude of every terminal pair of the devices that the carrier reaches (`signoff sim signoff/cistern_wake.toml stress --corner fast_hot`, 2026-12-25, sources of 7a8c297, core extracted; fast_hot has the highest supply). The kit's sg13_lv models flag every terminal pair above 1.6 V (vgs_max, vgd_max, vgb_max, vds_max, vdb_max and vsb_max in sg13g2_moslv_parm.lib). The SG13G2 Process Specification (sections 2.1 and 2.2) rates the lv gate at 1.65 V at 125 C and gives a drain-source breakdown of at least 2.0 V and a junction breakdown of 12 V.

| Terminal pair, largest magnitude (V) | -30 dBm | -25 dBm | -20 dBm | -15 dBm | -10 dBm | -5 dBm |
|---|---|---|---|---|---|---|
| Cascode Xmc, drain to source | 1.142 | 1.303 | 1.569 | 1.874 | 2.030 | 2.082 |
| Cascode Xmc, gate to drain | 0.755 | 0.933 | 1.228 | 1.575 | 1.788 | 1.898 |
| Cascode Xmc, drain to bulk | 1.493 | 1.676 | 1.982 | 2.343 | 2.569 | 2.687 |
| Input device Xmi, gate to source | 0.417 | 0.432 | 0.459 | 0.504 | 0.580 | 0.716 |
| Signal follower Xms, gate to source | 0.280 | 0.422 | 0.873 | 1.276 | 1.482 | 1.561 |
| Signal follower Xms, gate to drain | 0.902 | 1.069 | 1.381 | 1.627 | 1.747 | 1.792 |
| Signal follower Xms, gate to bulk | 0.857 | 1.024 | 1.300 | 1.624 | 1.820 | 1.926 |
| Signal clamp Xks, source to gate | 0.281 | 0.383 | 0.527 | 0.693 | 0.785 | 0.823 |
| Baseband input device, gate to source | 0.255 | 0.355 | 0.497 | 0.658 | 0.748 | 0.784 |

The absolute maximum RF input is -20 dBm at the antenna port: up to there every gate and drain-source voltage stays within 1.6 V (the cascode's drain-source voltage, 1.57 V, is the highest). At -15 dBm the cascode's drain-source voltage reaches 1.87 V and the follower's gate-to-bulk and gate-to-drain voltages pass 1.6 V, and at -10 dBm the cascode's drain-source voltage passes the 2.0 V breakdown minimum. The cascode's drain-to-bulk voltage passes the models' 1.6 V flag from -25 dBm (1.68 V), as the tank swings around vdd; it stays far below the junction breakdown. Inputs from -20 to -10 dBm are received without error at typ and fast_hot but lie outside this rating; no limit on the tank's swing is built (signoff/pending, rf_input_rating).

## Temperature after trim

The DAC step follows n U_T while a threshold offset does not, so a trim made at one temperature drifts as the chip warms or cools. benches/retrim.sp holds the receiver at a fixed code, with the trim logic's outputs held and the comparator clocked, and reads the residual offset by the trim bench's own ramp; `make records-retrim` finds the code at 27 C with the trim bench (typ, nominal, code 65) and holds it from -40 to 85 C at 1.2 V (`signoff sim signoff/cistern_wake.toml retrim --corner typ --at code=65 --at temp=...`), core extracted, run on 2026-12-25 on the sources of 7a8c297 from a copy of the configuration with patience 4.

| Temperature (C) | -40 | -10 | 0 | 10 | 27 | 45 | 60 | 85 |
|---|---|---|---|---|---|---|---|---|
| Residual with code 65 held, signed (uV) | 103.2 | 103.1 | 102.9 | 102.6 | 102.0 | 126.4 | 125.6 | 173.5 |

The same bench held three mismatch samples (the first three of the 20 of sign-off at typ, seeds as in the trim bench) at the codes that their own trim runs of `make mc` found at 27 C (`make records-retrim-samples`, 2026-12-25, same sources and configuration copy, core extracted). Their untrimmed offsets are -218, -1217 and -85 uV.

| Temperature (C) | -40 | -10 | 10 | 27 | 45 | 60 | 85 |
|---|---|---|---|---|---|---|---|
| Sample 1, code 65 held, signed residual (uV) | -200.9 | -100.9 | 0.5 | 51.0 | 126.0 | 200.2 | 346.1 |
| Sample 2, code 69 held (uV) | 256.0 | 230.6 | 153.0 | 126.8 | 75.7 | 25.4 | 98.8 |
| Sample 3, code 64 held (uV) | -96.2 | -96.8 | -96.8 | -96.7 | -72.2 | -71.9 | -47.4 |

All 21 sample runs gave a figure. Read linearly between the points, sample 1 leaves the 250 uV limit 41.5 C above the trim temperature and sample 2 59.9 C below it, and sample 3 stays within it from -40 to 85 C. At 27 C this bench reads the same code up to 51 uV away from the trim bench's figure (nominal 102.0 against 101.7 uV, sample 1 51.0 against 50.5, sample 2 126.8 against 126.5, sample 3 -96.7 against -85.0); it drives the code from ideal sources with the half-step cell off, where the trim bench drives it from the logic.

The drift grows with the offset that the code cancels, as the DAC step follows n U_T and a threshold offset does not. These runs leave at least 41 C of margin, but they are one nominal part and three samples at typ, and a part whose trim left a residual near the largest of the mismatch draws (162.9 uV) has less room. Cycle en, with the input quiet, whenever the die temperature has moved more than 10 C from the temperature of the last trim. The other corners were not run.

## Offset and trim over mismatch

`make mc SEEDS=20` runs the 20 fixed-seed mismatch samples of sign-off at each corner (the trim bench) and the DAC line at the same corner (the dac bench, nominal), and scripts/mc.tcl reads them. The untrimmed offset is referred to the detector output at code 64, from the found code and the residual of the same run: offset = residual - (code - 64) x step.

From `make mc SEEDS=20` run on 2026-12-25 on the sources of 7a8c297 (core extracted); all 60 trim runs gave a figure:

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| Untrimmed offset, mean (uV) | 187 | 191 | 163 |
| Untrimmed offset, sigma (uV) | 993 | 1040 | 994 |
| Untrimmed offset, largest (uV) | 2255 | 2330 | 2134 |
| Found code, mean and sigma | 63.4, 3.6 | 63.2, 3.9 | 63.4, 3.6 |
| Residual after trim, largest (uV) | 126.5 | 136.5 | 162.9 |
| Residual after trim, sigma (uV) | 68.8 | 72.0 | 104.2 |
| Codes to spare after 15 thr steps, least | 41 | 41 | 41 |
| Samples that stopped in the simulator | 0 | 0 | 0 |

![Residual offset over the mismatch samples](mc_residual.png)

A second draw of 20 samples a corner (seed 7, `make mc SEEDS=20 MC_SEED=7`, which runs `signoff sim signoff/cistern_wake.toml trim --corner C --samples 20 --seed 7` and the dac bench and reads them with scripts/mc.tcl, on 2026-12-25 on the sources of e722121, core extracted, outside CI) gave:

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| Untrimmed offset, mean (uV) | -180 | -133 | -156 |
| Untrimmed offset, sigma (uV) | 1569 | 1614 | 1547 |
| Untrimmed offset, largest (uV) | 3109 | 3479 | 3092 |
| Residual after trim, largest (uV) | 239.8 | 139.0 | 147.9 |
| Residual after trim, sigma (uV) | 93.3 | 75.0 | 73.7 |
| Codes to spare after 15 thr steps, least | 36 | 35 | 38 |
| Samples that stopped in the simulator | 0 | 0 | 0 |

All 60 runs gave a figure; on the sources of 7a8c297, with the 96-clock wait and the longer ramp, one of them (fast_hot sample 70017) had stopped at a clock edge. The largest residual, 239.8 uV at typ sample 70004, is within the 250 uV row but a step from the nearest code: its offset of 28.9 uV (on the DAC's line) was trimmed to code 63, as it was with the 96-clock wait (231.6 uV then, the difference being the ramp's coarser steps). Why the search keeps code 63 for this sample was not traced; the untrimmed figure assumes the DAC's line, which its actual step at the MSB need not follow.

The range covers every sample's untrimmed offset in both draws with at least 35 codes to spare beyond the largest thr word. The mean lies within 0.2 mV of zero at every corner in both draws, as the signal path is drawn as mirror halves (below, "Layout of the offset core"). The nominal run at typ leaves -0.17 mV untrimmed (code 65, +101.7 uV left), against -0.02 mV on the schematic (code 64, -24.8 uV left). With a sigma of 1.0 to 1.6 mV, the mean of a draw of 20 samples has a spread of 0.22 to 0.36 mV of its own, and the RIC's new devices, which come before the offset core in the netlist, drew every sample's mismatch afresh. The first drawn core, whose pairs were wired through shared channels, had means of -1.0 to -2.4 mV over the same kind of draws (doc/design_notes.md, "Systematic offset of the drawn core").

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

## Trim logic

logic/trim_sar.sv is synthesisable SystemVerilog: the 28-clock wait, the search, the code plus thr, the comparator clock gate and the registered rx_data.

- Self-checking bench: logic/tb_receiver.sv drives the trim logic inside the real-number model (model/receiver.sv) in Icarus through enable, search and receive, over a spread of offsets and thr words, and counts every wrong code, late done and wrongly received bit; logic/tb_reset.sv checks that no output is unknown after reset. `signoff sim signoff/cistern_wake.toml logic` run on 2026-12-25 on the sources of 65671a0 printed failures = 0 (92 cases over five parameter sets: each an offset and a thr word, with the code, the time of trim_done, the pattern received above the slicing level and no bit read high below it checked, some of them with en dropped mid-search) and unknowns = 0. With the 28-clock wait, the logic bench of the CI run of e722121 printed the same, its edges of trim_done and of the pattern following the shorter wait. logic/tb_trim_sar.sv drops en in the wait at half its length and in the search five clocks after it. The bench's model parameters are five stimulus sets around and past what the model bench measures at the three corners, with U_T = kT/q; they test the logic, not the analog figures. Its baseband pole is held at or under 20 ns, below the 24.2 ns measured at slow_cold, because the bench expects the nearest code and the search gives each trial one clock: with a 24.2 ns pole a trial that moves the code 32 steps is still about 0.18 of a step from its final level at the next decision, by the single-pole estimate, which may cost a code near a rounding boundary. The transistor trim runs at slow_cold (residual_offset, all 20 samples within 142.4 uV) cover that pole.
- Flow: `make flow` takes logic/trim_sar.sv through the kit's stock OpenROAD flow on sg13g2_stdcell at 8 MHz (flow/config.mk, flow/trim_sar.sdc), and flow/check.tcl reads the routed design: the router's DRC report, the antenna check, placement, slew, capacitance and fanout, the kit's KLayout DRC of the final GDS, and setup and hold slack with OpenSTA at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with a 5% derate. `signoff sim signoff/cistern_wake.toml flow` run on 2026-12-25 on the sources of 65671a0 printed violations = 0 (router DRC 0, antennas 0, placement 0, slew, capacitance and fanout 0, kit DRC 0), worst slack 0.423 ns at the slow corner (setup 36.733 ns, hold 0.423 ns) and 0.178 ns at the fast corner (setup 37.174 ns, hold 0.179 ns to three decimals; flow/check.tcl rounds the slack figure down to the picosecond, so that a slack just under zero never prints as zero). The routed block is 150 um by 150 um with 3603 um2 of cells (30% of its core), and OpenSTA's power report gives 16.5 uW at the slow corner and 24.8 uW at the fast one at the default activity. `make flow` on the sources of 65671a0 gave the same figures again in 2 min 20 s (2 min 16 s user). With the 28-clock wait (sources of e722121), `make flow` and the flow bench of CI printed violations = 0 and worst slack 0.420 ns slow (hold) and 0.177 ns fast (hold); the routed block's size and power were not read again. Nothing it writes is committed.

## Layout of the offset core

![Offset core layout](offset_core.png)

The offset core (detector pair with its clamps, baseband stage, trim DAC and comparator with its clock gate) is drawn by layout/offset_core.tcl, which places the kit's own device generators in Magic and wires them; `make core-png` draws the picture above from build/core/offset_core.gds. It is 227.2 um by 439.8 um (97,499 um2 of drawn shapes, as `signoff run signoff/offset_core.toml` measured it in the CI run of 7a8c297). The DAC array (eight rows), the bias rows and the bias capacitors below it are free rows, wired through channel tracks. Above them every row of the signal path, from the DAC's output cascodes through the comparator, the baseband, the load and feed resistors, the detector and its clamps, is drawn as a left half and its reflection about one vertical axis, with the nets of each pair exchanged, and so are their tracks, trunks and the MIM capacitors of the pairs at the top. The coupling capacitors sit at the axis, above the followers. The RF stage and the RIC are not drawn yet and are simulated from their schematics.

- Matching: each half holds a common-centroid group of every matched pair, ABBA on the left and BAAB on the right, between dummies: the detector followers and their sinks, the baseband input pair (eight two-finger units a half) and its cascodes, the load resistors (four bars in series each), and the comparator input pair. The DAC's unit sources form an 8 by 11 array of unit pairs with a dummy unit at each row end: bits 2 to 6 and the bleeds have their centroid at the array's centre, bit 1 (one pair) and the reference diode (15 pairs) lie within half a row of it, and bit 0 and the half-step unit sit at the ends of the two middle rows.
- Symmetry: the wiring capacitance of each pair of the signal path matches within 1.3 fF, and its couplings to switching nets within 1 fF; the table is in doc/design_notes.md ("Systematic offset of the drawn core"). The untrimmed offset's mean over the sign-off samples is within 0.2 mV of zero at every corner (below, "Offset and trim over mismatch").
- Substrate and well ties run the full length of every row; the clamps' wells are tied to their own outputs. The project's LU.b script (every point of an N+ area outside a well within 20 um of a substrate tie) and wide-line spacing script both count 0 violations on this GDS (`make rules`, run by `make test`).
- `signoff run signoff/offset_core.toml` (CI runs of 7a8c297 and e722121) reports no DRC violation in the kit's KLayout deck (density and antenna rules are not run by it), an LVS match, and catches the planted layout fault (one unit of each comparator input device on the other input, in both halves).
- The receiver benches simulate the netlist that signoff extracts from this layout (capacitance only, 3.51 pF of wiring capacitance in all), with parallel fingers joined and couplings under 0.1 fF grounded at both ends by scripts/reduce_extracted.tcl; see doc/design_notes.md, "Extracted core four times slower to simulate".

## Not yet characterised

- The 0 after a -10 dBm burst at slow_cold (1 bit error, row recover_10dbm pending), and the largest input received without error at slow_cold, which lies between the -40 dBm row and -10 dBm (above, "Largest input").
- Inputs above -20 dBm, the absolute maximum RF input, take the cascode's drain-source voltage past the kit's 1.6 V; no limit on the tank's swing is built.
- The noise figures are estimates from .noise at one operating point; no transient run with noise was made.
- The model's detector has no clamp, so its transfer reads 43 to 44% above the transistors at -20 dBm (above, "Detector transfer and sensitivity"). Its -40 dBm figure, which model_agreement holds, is within 3.6 to 8.1%.
- The drift of a held trim with temperature at the slow_cold and fast_hot corners.
- The RIC and the RF stage are not drawn, so their part of every figure is from their schematics.

## What moved from the published RIC

The published circuit (Discrete Modeling and Common Rail Powered Reliability Improving Techniques for Nanoscale CMOS Transceiver Circuits, chapter 3, sections 3.2 and 3.3.1) biases a 90 nm cascode from the supply rail through a resistor-fed diode replica, and also steers the substrate of the core devices. Three things changed in moving it to sg13_lv at 1.2 V.

- The lv NMOS devices share one substrate, so there is no substrate steering. Threshold tracking rests on the replica alone.
- A resistor-fed replica lets its current follow the supply by about 20% over 1.08 to 1.32 V. The replica is therefore closed in a constant-gm loop with an rppd source resistor, so the input device's gm follows 1/R of an rppd of the same kind as the load, and the gain is a ratio of two resistors. The loop needs a start-up branch, which the published circuit did not.
- The common-gate device's gate no longer sits at the rail. It comes from the replica branch, which is cascoded by a copy of the common-gate device, so the input device's drain follows its replica at every supply instead of the supply itself.
- The loop's PMOS mirror is cascoded (wide-swing), so that its own current does not follow the supply, and the tank's de-Q resistor has an rsil part whose temperature coefficient holds the gain from -40 to 85 C (above, "Gain over supply and temperature").

The measured effect is a gain spread of 0.957 dB over all 81 crossings of process, supply, temperature and passives (`make crossings`, core extracted). The first loop, with an uncascoded mirror and an rppd load, gave 0.10 dB over the three sign-off corners but 2.10 dB over the same 81 crossings, as the sign-off corners move supply and temperature together and their effects cancelled there.

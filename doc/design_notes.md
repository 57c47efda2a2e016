# Design notes

Each entry records a failure met while building the receiver, its cause and its fix. Figures name the run that showed them, and each entry says whether it ran on the schematic or with the offset core extracted; entries up to "Mismatch runs stop at a clock edge" ran on the schematic.

## Comparator held its last decision

The first trim run at typical ended at code 63, but the ramp after trim_done then left the comparator at 1 down to -0.64 mV at the detector output, so no flip was found. A slow differential ramp on the comparator alone (47 kohm sources, 8 MHz clock through the kit buffer) showed a hysteresis of plus and minus 9.7 mV at its inputs.

Cause: the NAND latch was driven straight from the StrongARM's output nodes. The gate capacitance of the latch devices depends on the latch state, so the side that had lost the last decision carried the heavier load and lost again.

Fix: a minimum inverter on each StrongARM output and a NOR latch behind them. Both outputs now see the same load in every state. The same ramp then gave a threshold of 0 mV and a hysteresis of 0.04 mV.

## Search missed by two steps

With the hysteresis gone, the search at typical still ended where the ramp needed more than 0.5 mV at the detector output to flip.

Cause: the comparator's kickback pulls both baseband outputs down by about 100 mV at each rising clock edge, and the two outputs recover through their 47 kohm loads. The MSB unit source has tens of fF on its drain, and its steering switch hung that capacitance on whichever output its bit selected. The kickback was therefore code dependent, and so was the comparator's offset (about 19 mV at the baseband outputs at code 64).

Fix: the DAC now steers into two summing nodes behind cascodes on the baseband's cascode bias, with a bleed of 8 units on each side so that both cascodes conduct at codes 0 and 127. A 250 fF cap_cmim on each baseband output holds the kickback to a few tens of mV. The trim run at typical then gave a residual of 28 uV and a hysteresis of 3 uV.

## DAC step moved too far with temperature

The first dac runs gave a range of 15.99 mV at typical and a step of 0.350 mV at fast_hot, against 16 mV and 0.31 mV.

Cause: the DAC reference device was 1 um wide against the 5 um fingers of the baseband's bias device, so the unit current rose against the tail current from cold to hot and added to the n U_T growth of the step. Scaling the unit current could fix only one corner.

Fix: the reference device is now 5 um by 32 um. The dac bench then gave a range of 16.95 mV at typical and a step of 0.284 mV at fast_hot (0.2694 and 0.2762 mV at typical and slow_cold). The step at ss, 1.08 V and 85 C is 0.3104 mV, just above the budget, and is listed with the crossings.

## Trim bench too slow

The first trim run took about 4.5 CPU-minutes at typical, against a budget of 1.

Cause: the header's reltol of 1e-4 and a ramp longer than needed. ngspice's own statistics showed 94 time points per clock, most of them within 1 ns of the clock edges, and 93% of the time spent loading the device matrix.

First fix: the trim and rx decks set reltol to 1e-3 (the residual moved by less than 1 uV), and the ramp spanned about plus and minus 0.4 mV at typical in 12 uV steps. The receive bench also uses trapezoidal integration, which took its run from 10.6 to 6.2 CPU-minutes with the same decisions. A trim run then took 80 CPU-seconds at typical in the run that recorded it, and 104 CPU-seconds in a later `signoff sim` on the same kind of machine, both above the budget of 60.

Three other changes were tried and dropped at that stage. A largest time step of 20 ns saved 15% at typical, but in the first whole `signoff run` 14 of the 63 trim runs stopped with "timestep too small" at a clock edge, and in one mismatch sample at slow_cold the comparator read 1 through the whole ramp, which a rerun of the same sample at the default step did not. A smooth clock source (tanh of a sine) stopped at 7.6 us with "timestep too small". `option interp` with the 20 ns step wrote values far outside the rails (the clock at -24 V), so the decks write the raw time points.

Where the time went, from ngspice's accounting (`option acct`) of the 104-second run at typical: 27,754 accepted and 7,300 rejected time points, 117,000 iterations and 92% of the time in loading the devices. Each of the 254 simulated clocks cost about 110 time points whether its decision was read or not, about 45 around the rising edge, 36 around the falling edge and 25 in between, where tran's print step of 5 ns is the largest step. The ramp took 136 of the 254 clocks. XSPICE lowers the truncation tolerance trtol from 7 to 1 for every device when the circuit holds any A device. The bridges and the co-simulation themselves cost nothing: with them replaced by fixed sources and trtol set to 1, the first 4 us of the run took the same 3,600 time points.

Second attempt, dropped: trapezoidal integration and `set xtrtol=3` (trtol 3 for every device). With the clock gating and ramp of the third attempt, a run took 38 CPU-seconds at typical with the same residual, but it misread the residual at slow_cold (next note).

Third attempt, kept. The comparator clock is gated by the trim logic, so the StrongARM is idle while en is low and during the 96-clock wait (a design change, reviewed in doc/design_review.rst). An idle clock costs about 50 time points instead of 110. The ramp runs at about 25 uV a clock, so it needs 66 clocks instead of 132. Its two directions are interleaved: a decision reads the node about 30 ns back (18 ns of detector lag and 12 ns of baseband lag), so the down ramp's decision points sit 2 x (turn + lag) from the up ramp's, modulo a clock. The first interleaved ramp turned three quarters of a clock after an edge, which put the two sets of points nearly on top of each other (review case C5): its typical run read a hysteresis of 5.87 uV, close to the 4.8 uV that the 12 ns baseband lag alone gives at 25 uV a clock, so the mean of the flips was resolved to half a clock's step only. The kept ramp turns 63.75 ns after an edge, which puts the points about halfway apart at typical, and the mean then resolves about a quarter of a step (tests/residual.test, cases 12 to 14, with the same lags). Before the turn was moved, the gating and the first interleaved ramp had changed the nominal residuals by at most 6.1 uV from the ungated bench (28.3, 109.1 and 14.6 uV at typ, slow_cold and fast_hot, against 28, 103 and 19). Moving the turn took the typical residual from 28.3 to 22.4 uV and its hysteresis to -5.9 uV, the other side of the 4.8 uV, as halfway points give. With gear integration and trtol left at 1, one run at typical took 53.7 CPU-seconds alone (`signoff sim ... trim --corner typ --samples 0`, schematic, 4 ns largest step), and the three nominal runs gave 22.4 uV (typ), 102.4 uV (slow_cold) and 19.3 uV (fast_hot).

## Trapezoidal integration misread the residual at slow_cold

With trapezoidal integration and trtol 3, the trim run at slow_cold read a residual of +200 uV and a hysteresis of 57 uV, against -109.1 and 4.9 uV with gear on the same netlist. Its ramp shows the comparator deciding 1 at 112 uV, 0 at 215 uV and 1 again at 241 uV, so near the flip the decisions toggled over a band of 130 uV.

Cause: not traced to a node. The trapezoidal rule does not damp, and the comparator decides differences of tens of microvolts a few nanoseconds after its internal nodes have swung by the full supply, so a small undamped error is enough. The typical run read the same residual with both methods, so one corner alone would not have shown it.

Fix: the trim bench keeps gear integration and the default trtol. The receive bench still uses trapezoidal integration, since its decisions are made on millivolts; at typical it gave the same decisions with gear (first fix above).

## A start-up fault that stops the loop is not a caught fault

The first planted start-up fault sensed the wrong node, so the RIC never started at typical and slow_cold. The start post script then exits non-zero and the run gives no value, which signoff reports as an error rather than a row that went from pass to fail. The planted fault is therefore a start-up pull-down drawn too weak, which slows the start past 5 us at slow_cold.

## Mismatch runs stop at a clock edge

Some trim runs stop with "timestep too small" (timestep 5e-21 s, an eighth of the smallest step ngspice allows) at a clock edge, so residual_offset has no value for those samples. The stop is a Newton failure that ngspice cannot leave, and it needs neither the trim logic nor XSPICE.

How it happens, as traced on the typ sample 4 run of the last whole CI run and on the frozen case below:

- A Newton attempt over a step that spans part of a clock edge diverges. In the frozen case the attempt from 875.25 ns to 875.5 ns ended with node voltages near 1e19 V (the comparator's latch and the clock gate's NAND node largest), and in typ sample 4 the attempt from 21.375 us to 21.3754 us ended near 1e26 V in the SR latch.
- The kit's PSP model has no voltage limiting, so nothing bounds the iterates. At such a bias the junction model's SRH term takes the square root of a slightly negative number, `sqrt(1 - two_psistar / vbi_minus_vjsrh)` in the kit's JUNCAP200 code, and returns NaN. The first invalid floating-point operation of the whole typ sample 4 run after 1 us sits there, in an sg13_lv_pmos of the clock gate (found with a floating-point trap on a debug copy of the d_cosim library and read back in gdb).
- ngspice then cuts the step by 8 and retries, but each retry starts Newton from the last iterate of the failed attempt, not from the last accepted solution, and the PSP devices read that iterate directly. Every retry down to 4e-20 s starts from NaN (91 of 129 nodes of the frozen case), so every one fails.

So the stop is inside the simulator and the kit model, and what triggers it is any Newton attempt that diverges near a decision. A change of step, tolerance, edge or bridge only moves the attempts, which is what every earlier trial showed.

The frozen case (tests/cases/edge_stop.sp, the comparator and its clock gate alone, no logic and no XSPICE, inputs sweeping through balance) stops at 875.25 ns at 74 C in 1.2 CPU-seconds, and tests/edge_stop.test keeps that outcome. `make edge-stress` runs it to 24 us at 30 temperatures from -40 to 134 C. Every change below was run on 90 runs of this case (those 30 temperatures at three input offsets), none of them tuned on it:

| Change to the frozen case | Runs that stopped |
|---|---|
| none | 6 of 90 |
| clock through a kit buffer | 4 of 90 |
| comparator clocked directly, no clock gate | 15 of 90 |
| no SR latch behind the StrongARM | 10 of 90 |
| ideal supply instead of 0.2 ohm and 10 nF | 10 of 90 |
| largest step 1 ns instead of 4 ns | 10 of 90 |
| reltol 1e-4 instead of 1e-3 | 1 of 90 |

`make edge-stress` itself gives 2 of 30 (at -28 C and 74 C).

The comparator's clock stays gated by the trim logic, so with en low it neither burns power nor decides balanced inputs. That does not remove the stop. Kit buffers at the logic's clk and dec inputs, as the synthesised logic's input pins will load them, were tried as well: the whole CI run of that netlist stopped 7 of 60 trim runs and also the rx run at slow_cold (20.13 us), which had finished before, so the buffers were withdrawn. The make mc figures of the datasheet come from that buffered netlist.

Counts of stopped trim runs (mismatch samples):

| Run | typ | slow_cold | fast_hot |
|---|---|---|---|
| whole CI run before the gating | 9 of 60 in all | | |
| whole CI run of cd8ddb9 | 1 of 20 | 0 of 20 | 4 of 20 |
| second draw, seed 7, 20 samples a corner, outside CI | 1 of 20 | 2 of 20 | 3 of 20 |
| whole CI run of 1e583f6, core extracted | 0 of 20 | 1 of 20 (sample 6) | 0 of 20 |
| whole CI run of 795d0b2, core extracted, couplings under 1 fF grounded | 2 of 20 (samples 5 and 10) | 0 of 20 | 0 of 20 |
| whole CI run of 43e10c4, core extracted, couplings under 0.1 fF grounded | 0 of 20 | 0 of 20 | 0 of 20 |
| second draw, seed 7, core extracted (43e10c4), outside CI | 0 of 20 | 0 of 20 | 0 of 20 |
| second draw, seed 7, core extracted, couplings under 1 fF grounded (795d0b2), outside CI | 0 of 20 | 1 of 20 (sample 70018) | 0 of 20 |

In the second draw the runs that finished gave at most 154.5 uV (typ, 19 runs), 162.2 uV (slow_cold, 18) and 135.6 uV (fast_hot, 17), all from the schematic. The same draw on the extracted core (`signoff sim signoff/cistern_wake.toml trim --corner C --samples 20 --seed 7 -j 2` in the clean clone of 795d0b2) gave at most 215.6 uV (typ, 20 runs), 194.2 uV (slow_cold, 19) and 196.3 uV (fast_hot, 20), with a residual sigma of 90 to 107 uV over the samples, above the 78 to 82 uV (the step over the square root of 12) of a search that always finds the nearest code. With couplings under 0.1 fF grounded instead (43e10c4), the whole CI run and the same second draw finished all 120 runs, within 166.9 uV in CI and 178.2, 175.4 and 148.9 uV in the draw (residual sigma 78 to 94 uV), so residual_offset is met and left the pending list. The mechanism is not removed: the stop depends on the exact time points around a decision, and another netlist or bench may meet it again; tests/cases/edge_stop.sp and make edge-stress keep it reproducible. Earlier settings tried on the full trim bench, before the mechanism was known:

- itl4 = 40, gmin = 1e-11, abstol = 1e-11 and 1e-10, vntol = 1e-5 and the code models' input limiting opened up (convstep and convabsstep 10) all left the nominal slow_cold run stopping at 23.501 us. A largest step of 4 ns instead of 5 ns let it finish, so the bench takes 4 ns, but that only moved the attempts.
- XSPICE's truncation tolerance back at 7 let it finish too but misread the flip (hysteresis 94 uV).
- On the 18 samples that had stopped before the gating: reltol 3e-4 left 3 stopping, 1 ns clock edges 4, chgtol 1e-15 3, abstol 1e-13 7, and the header's reltol 1e-4 1, at 1.5 times the CPU. Trapezoidal integration, itl4 = 60, rshunt and gmin also left runs stopping.
- Running the deck a second time after a stop finishes, but the log still holds the aborted analysis, which the sign-off counts as a run with no value.
- Writing the table with 16 digits (`set numdgt=16`) removed a separate failure, "time does not increase" in the table reader, where XSPICE breakpoints had placed two accepted points closer than ten digits resolve.

On the mirrored core with its clamps (sources of dc50720), all 60 runs of the sign-off draw finished (`make mc SEEDS=20`), and 3 of the 60 runs of the second draw (seed 7) stopped at a clock edge: typ sample 12 at 14.75 us, slow_cold sample 10 at 20.75 us and fast_hot sample 1 at 13.31 us. The typ one, run again by hand with the trim bench's reltol at 1e-4 instead of 1e-3, finished, but took about 2.5 times the CPU time; with 63 trim runs in CI that would take the whole run past its CPU budget, so it was not kept, and no remedy was judged on other draws. The three stopped runs are counted, not replaced.


With the RIC's cascoded mirror (sources of 7a8c297 before the bench change below), `make mc SEEDS=20` at the trim bench's reltol of 1e-3 stopped 1 of the 60 runs of the sign-off draw (fast_hot sample 7 at 16.81 us, during the ramp after the trim), and the second draw 1 of 60 (slow_cold sample 70014 at 14.38 us). The new devices in the RIC come before the offset core in the netlist, so every sample's mismatch values were drawn afresh. CI would have failed residual_offset on that sample. Two things were tried on it:

- Setting reltol to 1e-4 with `option` in the control section at 11.9 us, before the first decision, and resuming. It finished, but so did the same run with the option left at 1e-3: both gave the same 19,950 time points, so the option does not reach a running analysis, and the breakpoint alone moved the attempts. Not kept.
- The trim bench at the header's reltol of 1e-4 from the start. Sample 7 finished. On sample 8, run side by side on the same loaded machine, the run took 108.4 s against 63.2 s at 1e-3 (1.72 times). The frozen case and the 18 earlier stopped samples, on which this was not tuned, had stopped about six times less often at 1e-4. Kept: the trim bench now runs at the header's 1e-4. The 63 trim runs of CI cost about 37 CPU-minutes more.

On 7a8c297, with the trim bench at 1e-4, all 60 runs of the sign-off draw finished (`make mc SEEDS=20` and CI), and so did slow_cold sample 70014 of the second draw. But the second draw (seed 7), on which the change was not tuned, still stopped 1 of its 60 runs (fast_hot sample 70017 at 12.56 us, at the search's first decisions), as many as at 1e-3. So the tighter tolerance is not shown to lower the stop's rate on a new draw, and it costs CI about 71 CPU-minutes, which takes the whole run over its 200 (signoff/pending, ci_cpu_time). It stays for now because without it CI's sign-off draw meets the stop and residual_offset fails. At 1e-4 the operating point at the start, with en low and every block powered down, converged only through ngspice's transient fallback in 2 of the 63 trim runs of CI (7a8c297, slow_cold samples 14 and 18), which signoff notes. The RIC starts only at en, and the logic waited 96 clocks before the search. With the 28-clock wait the same two runs took the fallback in the CI run of e722121 and were trimmed to 0.3 and 97.8 uV, so the powered-down state at the start does not reach the search. The tighter tolerance also reads the offset more closely: typ sample 10 found code 62 at 1e-3, a step past the nearest, and was left at -174 uV, while at 1e-4 it found 63 and was left at 73 uV (make mc of both netlists). Its untrimmed offset read 363.5 uV at 1e-3 and 341.7 uV at 1e-4.
## Extracted core four times slower to simulate

What failed: with the drawn core in the receiver benches, the nominal trim run at typ took 218 s wall (one `signoff sim ... --corner typ` with four rx runs beside it on 8 cores) against 53.7 s CPU on the schematic, and the dac deck run by hand took 25 s CPU against 6.5 s. At that rate the 63 trim runs and 8 rx runs of CI would pass the 200 CPU-minute budget.

Cause: Magic extracts every gate finger as a device of its own. The 120 devices of the schematic became 362 PSP instances, 195 of them unit fingers of the trim DAC, and ngspice evaluates each instance at every Newton iteration.

Fix: scripts/reduce_extracted.tcl joins fingers in parallel (same model, gate, bulk, length and finger width, the same channel nets in either order) into one device with ng fingers, adding w, ng and the junction areas and perimeters, and leaves out the 28 dummies whose four terminals are all on one net. On the dac deck at typ this gave 8.5 s and the same range, both steps and the same step to four digits (16.93, 17.24, 0.2691 mV); the nominal trim run then took 99 s wall. The rx run, whose 2.45 GHz carrier sets about 40,000 steps a microsecond, still took about 14 CPU-minutes a run at typ. A 3 us cut of it (1.5 us of carrier) took 5 min 12 s with the merged netlist; grounding the couplings under 0.1 fF at both ends took 4 min 13 s, under 1 fF 4 min 0 s, and KLU in place of the default solver 4 min 19 s, all with the same power to five digits and the same number of steps within 0.3%. The script therefore also grounds small couplings at both ends, which keeps each net's total capacitance; every other capacitor, resistor and net of the extraction is kept. The first whole CI runs with the core (1e583f6 and 795d0b2) grounded those under 1 fF (918 of them). That moved the nominal typ trim run's untrimmed offset from -1.408 mV (every coupling kept) to -1.478 mV, as the comparator's nodes carry only 17 to 33 fF and couplings between two switching nets matter there; grounding only those under 0.1 fF (641 of them) gave -1.382 mV, for 5% more CPU time on the rx cut, so 0.1 fF is the limit now (runs of copies of the nominal typ trim folder with each netlist, read by scripts/residual.tcl). The receiver configuration takes this netlist through `extracted`. The machine's speed varied by about 20% between these runs (the same dac deck took 8.4 s and 10.0 s), so only times of runs made side by side are compared.

The nominal trim at typ found a different code on the two netlists (+164.6 uV residual per finger, -100.5 uV merged, 265 uV apart, one step): the extracted core's offset at that corner lies within about 30 uV of a rounding boundary of the search, so rounding differences in the solver decide the last bit. Both lie within the 250 uV row.

## RF gain fell with the drawn core

What failed: with the extracted core as the tank's load, the rf bench at typ gave 24.61 dB into the detector gate against 27.57 dB on the schematic (`signoff sim signoff/cistern_wake.toml rf --corner typ`). The gain rows (spread at most 2.5 dB) still held, and rx received -46 dBm at typ.

Cause: the tank node rf_load had 46.8 fF of wiring in the core, most of it a Metal4 trunk that ran 200 um from the coupling capacitor to a port label at the core's lower edge, beside the DAC's code lines (10.2 fF to d3). The gate node g_sig adds 51 fF through the 1 pF coupling capacitor. Against about 180 fF of tank capacitance at 24 nH this moved the resonance below 2.45 GHz: with the load coil swept, the gain peaked at 26.6 dB near 18 nH.

Fix: rf_load is labelled where its track meets its trunk, beside the capacitors, where the RF stage will abut; its wiring fell to 21.3 fF and the gain at 24 nH to 26.10 dB. The short trunk then failed the kit's DRC (M4.d, Metal4 area under 0.144 um2), so a trunk that serves one track only is drawn at least 0.7 um long. The load coil stays at 24 nH: a smaller coil would take back about 0.8 dB, but it lowers the coil's parallel resistance at Q = 10 and would move every corner's figures, and the gain rows hold as it is. The remaining loss is the g_sig wiring, which runs from the capacitor grid at the top to the followers two rows below it.

The mirrored core (sources of dc50720) places the coupling capacitors at the axis, directly above the followers, so g_sig carries 33.2 fF of wiring instead of 52.0 fF, and the gain at 2.45 GHz is 27.33, 27.28 and 27.23 dB (typ, slow_cold, fast_hot; rf bench in the clean-clone CI run of 867c141), with its peak at 2.36 to 2.40 GHz (rf_sweep). The load coil stays at 24 nH.

## Clock ripple on the detector outputs

What failed: in the first whole CI run with the extracted core (clean clone of 1e583f6), 59 of 60 trim runs finished, all within 250 uV, but six of them exceeded half a DAC step (at most 233.4 uV, fast_hot sample 2), where the schematic's finished samples had stayed within 142.5 uV. The nominal trim run at typ showed 2.2 mV peak to peak of clock-rate ripple between det_sig and det_ref (5.0 mV on det_sig), against 1 uV on the schematic (from trim_wave.txt, 14.3 to 14.7 us).

Cause: the channel wiring gave det_sig its Metal4 trunk between the trunks of the comparator's x1 and x2, which swing the whole supply every clock: 2.15 fF from x1 reached det_sig and almost nothing det_ref. Removing the 8.13 fF from bb_p to det_sig from the netlist of fast_hot sample 2 left its residual at 233.4 uV, so that coupling was not the cause there.

Fix: the detector outputs take their trunks first, each with an empty slot on either side. The x1 and x2 couplings to both outputs fell below 0.1 fF, and the nominal ripple at typ to 101 uV peak to peak differential (444 uV on det_sig). Guarding bb_p and bb_n the same way was tried and withdrawn: it moved bb_n beside both detector outputs (8.5 and 10.9 fF). The 8 fF from bb_p to det_sig remains.

## Systematic offset of the drawn core

What failed: with the core extracted, the untrimmed offset over the 20 mismatch samples of each corner had a mean of -2.40, -1.91 and -2.24 mV (typ, slow_cold, fast_hot; scripts/mc.tcl on the trim and dac folders of the whole CI run of 795d0b2), against +0.39, +0.37 and +0.46 mV on the schematic. The nominal run at typ found code 70 with +137.5 uV left, an untrimmed offset of -1.48 mV. The trim removes it and every row holds, but it uses about 8 of the range's codes, and the least spare beyond 15 thr steps fell from 37 to 28 codes.

Cause: the channel wiring gives the comparator's differential nodes unequal loads: x2 22.1 fF against x1 17.7 fF, op 29.1 fF against on 30.8 fF (extraction of 795d0b2). A StrongARM resolves as its x and output nodes discharge, so a difference in their capacitance acts as an offset at its input, which the baseband's gain of about ten divides at the detector output. Adding 4.47 fF from x1 and 1.69 fF from op to vss in the netlist of the nominal typ run moved the found code to 63 with -12.1 uV left, an untrimmed offset of +0.26 mV (`ngspice -b run.sp` on a copy of that run's folder, then scripts/residual.tcl).

Fix, first two attempts, withdrawn. Giving x1, x2, on and op guarded trunks as for the detector outputs was tried and withdrawn: the loads stayed unequal (x1 17.0 fF, x2 20.8 fF; on 27.8 fF, op 29.2 fF), because most of the difference lies in the channel tracks, and bb_n moved beside both detector outputs. Equal track lengths for x1 and x2, on and op, and ion and iop (each pair's spans joined in every channel they share) were tried next and withdrawn: the loads came close (x1 22.5 fF, x2 23.7 fF; on 32.4 fF, op 32.7 fF), but the nominal typ run still found code 69 with +12.4 uV left, an untrimmed offset of -1.33 mV against -1.48 mV. The inverters' inputs couple unequally to their own outputs (on to ion 6.4 fF, op to iop 3.5 fF), and adding 2.86 fF from op to iop in that run's netlist moved the offset to -2.05 mV (code 71, -161.1 uV left), so couplings between switching nets move it by about a quarter of a millivolt per femtofarad and balancing totals to ground is not enough. The repair is to draw the comparator's inner nets and its inverters as mirror images of each other.

Fix, third attempt, kept: every row of the signal path, from the DAC's output cascodes to the detector and its clamps, is drawn as a left half and its reflection about one axis (layout/offset_core.tcl). The right half is the left half's items mirrored, with the nets of each pair exchanged, so every device, stub and track of one net has its image on the partner. Tracks of a mirror row are assigned on spans symmetric about the axis: a net without a partner (tail, vcas, vss) gets one track across the axis, a pair whose nets stay on their own sides shares one line, and a pair whose nets reach both halves (the common-centroid groups) takes two neighbouring lines, each the reflection of the other, with two lines either side kept empty. Trunks are taken in mirrored slots, the comparator clock on the axis, and the capacitors of the pairs form a mirrored grid above the rows with the coupling capacitors at the axis, above the followers. The bias capacitors moved below the DAC array, away from the pairs. Each half keeps its common-centroid groups: ABBA on the left and BAAB on the right, so each pair's centroid stays on the axis. The DAC array and the bias rows keep their channel tracks.

Three intermediate drawings showed what the symmetry needs. With the bias capacitors in the mirrored grid, their one-sided tracks ran across the top channel beside one detector output (det_sig 21.4 fF to vcas against 1.3 fF on det_ref). With one empty line beside each crossing pair, a track two lines away still coupled to one net of the pair only (det_sig 2.95 fF to vcas against 0.08 fF, q 1.37 fF to on against 0.28 fF from qb to op), and the nominal typ trim run found code 66 with -100.0 uV left, an untrimmed offset of -0.64 mV. With two empty lines the same run found code 65 with +100.8 uV left, -0.17 mV (`signoff sim signoff/cistern_wake.toml trim --corner typ --samples 0`, core extracted, sources of dc50720). The schematic's nominal run finds code 64 with -24.8 uV left.

Wiring capacitance of each pair, printed by `tclsh scripts/pair_caps.tcl build/extracted/offset_core.spice` (Magic's extraction through signoff, before the reduction), with the three largest couplings of either net, each beside its image on the partner. Before, the channel-routed core (extraction of 86cdd47):

| Pair | Total (fF) | Between them (fF) | Largest couplings (fF) |
|---|---|---|---|
| det_sig / det_ref | 91.56 / 87.09 | 16.90 | vss 31.97 / vss 30.94, vdd 5.55 / vdd 17.14, xdet_vgb 8.56 / xdet_vgb 11.49 |
| xdet_g_sig / xdet_g_ref | 52.02 / 56.44 | 8.29 | vss 33.76 / vss 30.33, bb_n 1.55 / bb_p 7.81, vdd 2.98 / vdd 3.14 |
| bb_p / bb_n | 119.99 / 109.90 | 35.87 | vss 25.27 / vss 17.43, vbn 0.25 / vbn 22.65, ib_core 20.77 / ib_core 0.87 |
| xbb_da / xbb_db | 39.66 / 40.09 | 9.94 | xbb_tail 15.73 / xbb_tail 11.58, vss 4.13 / vss 8.58, bb_n 6.12 / bb_p 6.36 |
| xdac_sump / xdac_sumn | 92.55 / 97.15 | 10.94 | xdac_s6 19.76 / xdac_s6 14.41, xdac_s4 18.70 / xdac_s4 9.24, xdac_s5 2.00 / xdac_s5 16.53 |
| xcmp_x1 / xcmp_x2 | 17.67 / 22.14 | 1.79 | vdd 6.54 / vdd 1.20, vcas 0.05 / vcas 5.56, vss 3.39 / vss 1.82 |
| xcmp_on / xcmp_op | 30.81 / 29.12 | 8.75 | vss 6.12 / vss 2.10, xcmp_iop 0.10 / xcmp_ion 3.98, vdd 2.70 / vdd 3.54 |
| xcmp_ion / xcmp_iop | 23.43 / 22.39 | 5.32 | xcmp_op 3.98 / xcmp_on 0.10, vss 3.71 / vss 3.72, vdd 1.21 / vdd 3.07 |
| xcmp_q / xcmp_qb | 28.00 / 27.38 | 3.78 | vss 5.33 / vss 4.82, xdac_d1b 3.18 / xdac_d1b 0.10, d1 2.84 / d1 0.04 |
| dec / xcmp_qd | 20.04 / 8.29 | 1.95 | vss 6.59 / vss 3.48, vcas 2.63 / vcas 0.05, xdet_vgb 1.75 / xdet_vgb 0.00 |

After, the mirrored core (extraction of dc50720):

| Pair | Total (fF) | Between them (fF) | Largest couplings (fF) |
|---|---|---|---|
| det_sig / det_ref | 91.12 / 90.55 | 29.33 | vss 41.04 / vss 38.98, vdd 3.52 / vdd 4.48, xdet_g_ref 2.91 / xdet_g_sig 2.91 |
| xdet_g_sig / xdet_g_ref | 33.21 / 32.96 | 3.54 | vss 17.82 / vss 18.05, vdd 3.18 / vdd 4.68, det_ref 2.91 / det_sig 2.91 |
| bb_p / bb_n | 58.48 / 57.91 | 18.30 | vss 17.00 / vss 16.68, xbb_db 7.06 / xbb_da 6.74, xbb_tail 2.93 / xbb_tail 1.11 |
| xbb_da / xbb_db | 48.14 / 49.39 | 16.29 | xbb_tail 14.01 / xbb_tail 14.67, vss 7.41 / vss 5.21, bb_n 6.74 / bb_p 7.06 |
| xdac_sump / xdac_sumn | 80.12 / 88.00 | 0.04 | xdac_s6 36.69 / xdac_s6 21.49, vss 14.25 / vss 16.07, xdac_s3 1.52 / xdac_s3 15.15 |
| xcmp_x1 / xcmp_x2 | 18.77 / 19.27 | 2.76 | vss 7.03 / vss 7.24, vdd 4.75 / vdd 4.75, xcmp_t 2.17 / xcmp_t 2.37 |
| xcmp_on / xcmp_op | 23.31 / 23.22 | 5.36 | xcmp_qb 4.37 / xcmp_q 4.51, vss 4.05 / vss 3.82, vdd 3.41 / vdd 3.42 |
| xcmp_ion / xcmp_iop | 11.98 / 12.00 | 0.00 | vss 3.40 / vss 3.38, xcmp_on 3.12 / xcmp_op 3.13, dec 2.27 / xcmp_qd 2.26 |
| xcmp_q / xcmp_qb | 27.88 / 28.44 | 9.40 | vss 7.13 / vss 8.05, xcmp_op 4.51 / xcmp_on 4.37, vdd 2.32 / vdd 3.03 |
| dec / xcmp_qd | 8.03 / 8.03 | 0.00 | vss 3.51 / vss 3.51, xcmp_ion 2.27 / xcmp_iop 2.26, vdd 1.24 / vdd 1.25 |
The pairs of the signal path now match within 1.3 fF in total, and their couplings to a switching net within 1 fF. Two couplings to quiet nets still differ by about 2 fF (det_sig 1.7 fF to vcas against 0.1 fF, bb_p 2.9 fF to the baseband tail against 1.1 fF): the net of a crossing pair on the lower line lies nearer the row below. What remains unequal otherwise lies in the free rows: sump and sumn reach the DAC array's channel tracks (80.1 against 88.0 fF, and 36.7 against 21.5 fF to s6), behind the output cascodes, and the coupling capacitor's top plate on rf_load reaches g_sig only (2.0 fF), as the reflection of that plate is on vdd. The signoff/pending row comparator_symmetry was removed.

Over the sign-off mismatch samples (`make mc SEEDS=20`, sources of dc50720, core extracted, all 60 runs finished), the untrimmed offset has a mean of -50, -42 and -21 uV (typ, slow_cold, fast_hot) and a sigma of 1.40, 1.49 and 1.38 mV, and the least spare beyond 15 thr steps is 37 codes. A second draw (seed 7) gives means of -133, -213 and -344 uV. With a sigma of about 1.5 mV, the mean of 20 samples spreads by about 0.33 mV on its own, so the two draws agree with a systematic part near the nominal run's -0.17 mV. Each change of the netlist redraws the samples (adding the clamps moved sample 14 of typ from +1.86 to -3.57 mV), so a mean from one draw says little below about 0.3 mV.

## Mirrored core: checks that failed while it was drawn

What failed, each time in `signoff run signoff/offset_core.toml` on the first drawings of the mirrored script: LVS found the vbn filter resistor missing and a PMOS well with no tie, DRC found 14 Metal3 pieces under the 0.144 um2 minimum (M3.d), the clamps' bias net came out shorted to the cascode bias's vk, and a clamp drop resistor drawn as eight 19.625 um bars failed the EXTBlock enclosure (Rppd.d).

Cause: the resistor was left out of the new row lists; the tie via of every row was drawn 1.2 um from the x at which its track was taken, so the via landed on a bare Metal3 pad and the comparator PMOS well was left unconnected; the clamp bias was named vk in det_pair.sp, as the cascode bias diode's node is in baseband.sp, and the layout names nets flat; a 19.625 um bar puts the EXTBlock edge off the 5 nm grid.

Fix: the resistor sits in a free row of bias resistors, the tie's track is taken at the via's own x, the clamp bias is named vcl, and the bars are 19.6 um (eight of them make 156.8 um, which det_pair.sp now gives). Each was confirmed by DRC and LVS passing.

The noise bench's check of the kit's rppd noise also failed on the mirrored core, reading 1.41 times 4kTR at every corner. Its test resistor was a 90 um bar, half of a load as the first core drew it, while the check assumed that the bar matches one segment of the load's chain, which the mirrored core draws as four 45 um bars. The test bar is now 45 um, and the ratio is 0.997.

## Detector output read low with the simulator's own steps

What failed: the first transistor chain of the model bench (source, coils, RF stage and the offset core extracted, comparator held in precharge; benches/model_chain.sp at typ, run by hand with `ngspice -b` in a copy of its run folder) ran with ngspice's own step control, as the rx bench does (trapezoidal, reltol 1e-3, no step limit). At -40 dBm its detector output settled at 13.8 mV and its baseband output at 165 mV. With the step capped at 40, 20 and 10 ps the same deck gave 16.3, 18.4 and 19.2 mV at the detector and 194, 218 and 227 mV at the baseband, while the carrier's peak at the detector gate stayed at 64.6 mV (63.4 mV from the AC gain).

Cause: the follower charges its filter only near each carrier peak, and with about 8 steps in a 408 ps cycle the integrator cuts the peaks off, so the charge pumped per cycle is underestimated. The gate's carrier amplitude, a smooth sine, is not affected.

Fix: the model's detector bench and chain cap the step at 10 ps, 40 steps a cycle, where halving the step from 20 ps moved the output by 4%. The rx and trim benches keep the simulator's own steps to stay within their CPU budget, so at -40 dBm their detector output is about 28% below the 10 ps figure: their bit-error rows understate the margin, they do not overstate it. The datasheet's detector transfer comes from the model, whose parameters were measured with the 10 ps cap.

## Comparator deck stopped on its last line

What failed: the first `make model-records` run of 2026-12-25 failed at every corner in benches/model_comparator.sp with "Error: &flip_current: no such variable", after the bisection had found the flip.

Cause: the deck echoed the vector flip_current after an `op`, which starts a new plot where the vector of the previous one is not visible; scripts/model.tcl fails a deck on any error line, as it should.

Fix: the deck keeps the flip current in a string variable, which survives the new plot. The records then ran at all three corners.

## Transfer check at -60 dBm read 36 to 46% apart

What failed: the first model-records run (`make model-records`, core extracted) checked the model's detector transfer against the transistor chain at -60 and -20 dBm. At -20 dBm the two agreed within 4.4%, but at -60 dBm the model read 35.6%, 21.0% and 46.1% below the chain (typ, slow_cold, fast_hot; 0.207 against 0.322 mV at typ).

Cause: the chain's integration, not the model. The step at -60 dBm is about 0.2 mV on a node near 0.6 V, and at reltol 1e-3 the local error allowed on that node is comparable to it. The same deck at typ, run by hand with `ngspice -b` in a copy of the run folder, gave 0.322 mV (reltol 1e-3, 10 ps steps), 0.831 mV (1e-3, 5 ps), 0.203 mV (1e-5, 10 ps) and 0.200 mV (1e-5, 5 ps): only the tight tolerance converges. At -40 dBm the chain gave 19.00 mV at 1e-3 and 18.64 mV at 1e-5, so the agreement figure moved by about 2% as well.

Fix: the chain and the detector bench run at reltol 1e-5, which took the -40 dBm chain from 267 to 344 CPU-seconds. The model bench and model-records were run again with it (datasheet, "Real-number model").

## The detector's fitted U_T is not kT/q

What failed: the model's detector law U_T ln I0(V_pk / (n U_T)), fitted to the detector bench's two levels (gate peaks of 63.5 and 127 mV at typ, core extracted, 10 ps steps), gave n = 1.160 and U_T = 36.5 mV, where kT/q is 25.9 mV at 27 C (`make model-check`, reltol 1e-5).

Cause: the law holds for a follower in weak inversion. At the peaks of a 63 to 127 mV carrier the followers leave weak inversion, so the output grows less than the exponential law predicts, and the fit takes the softer compression up into a larger U_T and a smaller n. The product n^2 U_T, which sets the small-signal (square-law) gain, came out at 49.1 mV.

Fix: none is needed. The model takes n and U_T as fitted at each corner (both are parameters measured by the bench, not kT/q), and at -40 dBm the model's baseband output agrees with the chain's within 0.5% at typ. At other levels the fit holds less well; the model-records run checks two of them against transistor chains (datasheet, "Detector transfer").

## Choosing the model's planted fault

What failed: the fault that comes with the model had to be a slip in a block that moves one of the model's parameters and is caught by a short row. Three slips of the RF stage, each run with the rf bench at the three corners (schematic RF stage, core extracted), were not caught by every corner: the L-match shunt capacitor XCsh at 16.1 um instead of 10.6 um failed the S11 row at slow_cold only; the feedback resistor XRf at 6.2 um long and the common-gate bypass XCcg at 3.7 um wide failed no row.

Cause: the S11 limit of -8 dB leaves room for a shunt arm half as large again at two of the corners, and the other two slips moved neither S11 nor the gain, the spread or the stability past a row's limit. Why they move so little was not studied further.

Fix: tests/faults/rf_dc_block.patch writes the input DC block 5.77 um wide instead of 57.7 um, a slipped decimal point. S11 rises to -2.86, -3.17 and -2.53 dB (typ, slow_cold, fast_hot) and the gain into the detector, the model's rf_gain, falls by about 3 dB, to 22.5 to 23.1 dB. signoff's [[fault]] rf_dc_block_narrow plants it and expects the s11 row to fail; the rf bench runs in about a second.

## A held trim leaves the limit 11 C away in samples with large offsets

What failed: holding the code found at 27 C from -40 to 85 C (benches/retrim.sp, typ, core extracted, `make records-retrim` and `make records-retrim-samples`) kept the nominal part within 250 uV at every temperature (172.3 uV at -40 C), but mismatch sample 1, whose untrimmed offset of -5.37 mV is the largest of the 20, reached 685.2 uV at 85 C and -379.1 uV at -40 C, and sample 3 (-3.91 mV) passed 250 uV between 10 and 45 C.

Cause: the DAC step is I_unit / gm of the baseband pair and follows n U_T, so a code that cancels an offset at 27 C cancels it in proportion to absolute temperature; the part of the offset set by threshold mismatch does not scale so. The drift is about 8.5 uV/C for the largest offset against 1 to 3 uV/C for the nominal part.

Fix: none in the circuit. The datasheet asks for en to be cycled, with the input quiet, after a temperature change of more than 10 C. A DAC whose step does not follow n U_T was not tried.

## Strong inputs misread below the plan's -10 dBm

What failed: the rx bench above the rows' levels (thr 3, core extracted, `signoff sim signoff/cistern_wake.toml rx` on the sources of 65671a0) made 2 bit errors at -33 and -30 dBm at slow_cold and at -20 and -10 dBm at typ; -36 dBm at slow_cold and -30 dBm at typ and fast_hot were received without error. The plan's budget is -10 dBm at every corner. The typ run at -10 dBm also passed the bench's 20-minute time-out and was finished by hand with `ngspice -b` (28 CPU-minutes).

Cause: in every misread bit the first one to three decisions of a 0 that follows a 1 read 1. In the rx_plot run at -20 dBm (typ) det_sig - det_ref reaches 471 mV during the 1 and falls at about 1.55 V/us when the carrier stops, as the follower's sink discharges the detector filter, so the baseband stays saturated for the first 0.25 us of the 0.

A study deck made the causes visible (the RIC, the RF stage and the offset core from their schematics, the comparator clock gated off, the DAC at code 64, carrier bursts of 1 and 2 us; the time below is when det_sig - det_ref last falls below 0.8 mV after the carrier stops, and "baseband" is bb_p - bb_n 250 ns after it stops, when the second decision of the bit, the first one judged, is made; thr 3 slices it at about 8 mV). Three things set the fall:

- The follower slews its filter at its sink current: 529 mV at -20 dBm (typ) takes 385 ns, 731 mV at -10 dBm 510 ns.
- The sink current follows the core bias, which is lowest at slow_cold (about 2.1 uA, against 3.9 uA at typ and 6.5 uA at fast_hot), so both the slew (0.85 V/us) and the small-signal tail (31.8 ns, datasheet) are slowest there. A 96 mV step at -33 dBm took 189 ns.
- The follower gate comes back about 14 mV high after a strong carrier, from the follower's nonlinear gate charge and a 3 mV rise of rf_load as the RF stage's current falls, and it decays with the gate feed's time constant (0.11 us at 100 kohm).

First attempt, a clamp on each detector output (blocks/det_pair.sp): a PMOS from the output to ground, in a well on its own output, with its gate on a bias vcl that a replica four clamps wide sets from the level node x. At rest each clamp carries about 1.6% of its sink at typ (62 nA; 18 nA at slow_cold, 95 nA at fast_hot), and above about 100 mV it discharges the filter far faster than the sink. The fall at -10 dBm took 288 ns at typ and 377 ns at slow_cold: the gate's own recovery was left.

Second attempt, kept: the same clamps with the gate feeds shortened from 100 to 50 kohm (55 ns). The fall at -10 dBm took 191 ns at typ, 142 ns at fast_hot and 246 ns at slow_cold, where the baseband still held 19.5 mV at the first judged decision. The -40 dBm step fell from 25.6 to 23.6 mV at typ, about 0.35 dB of input, most of it the gate's own rectified shift that the shorter feed removes. On the extracted core (the rx bench at thr 3, `signoff sim signoff/cistern_wake.toml rx --corner typ,slow_cold,fast_hot --at pin_dbm=-10 --at step_mv=0`, sources of dc50720 but with one empty line beside each crossing pair), the pattern was received without error at typ and at fast_hot, and at slow_cold the first decision of each 0 that follows a 1 read 1 (decisions 11111 10000 11111 11111 10000 00000, 2 bit errors). Each run took 22 to 24 minutes on a loaded machine.

Third attempt, not kept (study deck, slow_cold, -10 dBm): stronger clamps and a limit on the tank. A replica two clamps wide, which doubles the clamps' rest current, left 12.7 mV on the baseband at the judged decision; the replica's drop resistor halved left 16.2 mV; two 10 um PMOS diodes from rf_load to vdd, one each way, left 19.9 mV and rf_load still reached 2.01 V at typ. None reached the 8 mV slicing level, and the stronger clamps double the small-signal conductance that they add at typ (to about 3%), which the detector's time constant and gain would feel.

Fourth attempt, a study only (schematic, slow_cold, -10 dBm, the recover bench with code 68 held, from a copy of the deck and configuration with ideal current sinks added beside the followers and the clamp replica to stand in for a bias that does not fall at slow_cold; four runs). With the follower sinks raised from 2.05 uA to about typ's 3.9 uA, the 0 after the burst read 00000: det_sig - det_ref fell below 0.8 mV 191 ns after the carrier stopped (254 ns before), and the baseband held 4.7 mV above its rest level at the first judged decision (26.2 mV before), against the 11.6 mV to the slicing level. The output level fell 15 mV and the clamps' rest current halved (37 to 20 nA). An extra 0.24 uA in the clamp replica changed nothing (10000, 26.5 mV): the replica's own sink went deeper into triode and the level node fell 12 mV, taking vcl with it. Both together read as the sinks alone. A sink bias that holds its current at slow_cold is therefore the remedy, but it was not built: the sinks and their bias are in the drawn core, the change moves the detector's level and time constant at every corner, and its gain, noise and layout were not studied.

The row, now recover_10dbm on the short recover bench (1 us burst at -10 dBm and the 0 after it, code held), stays pending with 1 bit error at slow_cold. The row rx_10dbm at slow_cold had stood pending with its 2 bit errors. The fall below the clamp's knee at slow_cold is set by the 2.1 uA sink and the 31.8 ns tail, which the detector's stated small-signal time constant fixes, and by the clamp's weak bias there (vcl at 91 mV leaves the replica's 0.5 uA sink about 70 mV, so each clamp carries 0.86% of its sink against 1.6% at typ). In the study deck the baseband at the judged decision at slow_cold held 13.3 mV at -20 dBm, 17.0 mV at -15 dBm and 1.3 mV at -33 dBm.

## CI run past 30 minutes with the -10 dBm row

What failed: the clean-clone CI run of 867c141 took 38 min 44 s on 8 cores (156.8 CPU-minutes), where the runs before the -10 dBm row took 25 to 29 minutes.

Cause: signoff starts the runs of the own rows after those of the locked rows, and the own row rx_10dbm was started about 16 minutes into its run. That run then took about 22 minutes on one core: at -10 dBm the rx deck needs about 91,000 time points for each microsecond of carrier, against 40,000 at -40 dBm.

Fix: not found. The rx deck of slow_cold at -10 dBm, cut at 18.3 us and run by hand on one thread, took 306 s with reltol 3e-3 and 398 s with reltol 2e-3 and trtol 14, while the run at the deck's own reltol 1e-3 had not finished after 430 s. Even the loosest of these would take the whole run to about 31 minutes, and a tolerance three times looser than the one the other rows are judged at was not kept for a row that decides bits a fraction of a millivolt from the slicing level. itl4 = 40 left the run's time unchanged. The row stays in CI, and signoff/pending lists the wall time (ci_wall_time).

Later fix: the row moved to the short recover bench (one 1 us burst at -10 dBm and the 0 after it, with the code held), which reads the same decisions as the whole rx run at every corner and takes 154 s at slow_cold, and the wait after en fell from 96 to 28 clocks. The clean-clone CI run of e722121 took 26 min 1 s and 151.7 CPU-minutes.

## Gain moved with supply and temperature at the crossings

What failed: the rf bench at all 81 crossings of process (tt, ss, ff), supply (1.08, 1.2, 1.32 V), temperature (-40, 27, 85 C) and passives (typical, wcs, bcs), with the core extracted as the tank's load (sources of 8ba3e46), gave 26.086 dB (ss, 1.08 V, 85 C, bcs) to 28.183 dB (ff, 1.32 V, -40 C, wcs), a spread of 2.10 dB. The 2.5 dB row held at each crossing, but not the 1.5 dB aim. The sign-off corners move supply and temperature together, and there the spread was 0.10 dB. Averaged over the other 27 crossings, the gain rose 0.71 dB from 1.08 to 1.32 V and fell 0.77 dB from -40 to 85 C. The passives moved it 0.29 dB and the process 0.26 dB.

Cause: two effects each, read from operating points and from the conductance at rf_load at 2.45 GHz (scratch decks made from the rf runs' folders).

- Supply. The replica side's PMOS mirror device had vb_cg on its drain, so the whole supply change fell across it, while the diode side's drain sat at a fixed gate-source voltage. Their currents moved 2% apart, and the loop current rose 6.7% (66.6 to 71.0 uA at tt, 27 C), with the input device's gm 4.7%. The offset core's bias output from the same mirror rose 5.8%. The RF stage's own output conductance at 2.45 GHz also fell from 0.164 to 0.145 mS as the cascode's drain-source voltage grew, out of about 1.1 mS for the whole tank, which added 0.2 dB.
- Temperature. The input device's gm fell 4.5% from -40 to 85 C (13.90 to 13.28 mS at tt, 1.2 V), as the loop holds gm times its resistor only in the square-law and exponential limits, and the devices here sit between them. The stage's output conductance rose from 0.138 to 0.171 mS, so the tank's resistance fell from 915 to 884 ohm.

First attempt, not kept: the mirror devices at 2 um, twice as wide. The loop current still rose 4.9% from 1.08 to 1.32 V, and the gain 0.59 dB at tt, 27 C.

Second attempt, kept: a wide-swing cascoded mirror. The cascodes share a gate set by a narrow PMOS diode, so every mirror device sees the same drain-source voltage at every supply (blocks/ric_bias.sp). What is left of the supply effect comes from the degenerated branch, whose cascode drain sits on the mirror's gate and follows the supply. A 1 um cascode there did not lower the gain's supply effect and was not kept. With the mirror at its old width (48 um) and cascodes of 96 um, the spread over the 81 crossings was 1.82 dB, and the temperature effect stayed at 0.73 dB.

Third attempt, kept: the tank's de-Q resistor split into rppd and rsil in series. The rsil's +3100 ppm/K raises the load with temperature. With 33% and 40% of the resistor in rsil the spread was 1.44 and 1.43 dB, and 1.25 dB with the cascode bias sink halved to 3.8 uA.

That design was reviewed (doc/design_review.rst, G1 to G4). The reviewer's headroom case held: an operating point at each crossing showed the replica side's cascode under the model's saturation voltage at 15 of the 27 crossings at 1.08 V, by up to 157 mV at ss, 1.08 V, 85 C, bcs, where vb_cg leaves 0.28 V for the mirror device and its cascode. At those crossings the cascode's source followed vb_cg and not the supply, which is the error the cascodes were meant to remove.

Fourth attempt, kept: the mirror four times wider (192 um) and the cascodes 384 um, which lowers both devices' saturation voltages, with the bias diode sized so that the mirror devices get 0.08 V (ss, -40 C) to 0.24 V (ff, 85 C). Two crossings remain under the model's saturation voltage, ss, 1.08 V, 85 C with bcs (60 mV) and typical (20 mV) passives, and the two branches' currents still agree within 0.4% at every crossing. A narrower diode (2 um wide) kept the cascode saturated everywhere, but left the mirror devices at 44 mV at -40 C, where the branch currents parted by 0.8% and the spread was 1.09 dB. A 768 um cascode gained nothing, as the diode then sets a larger mirror voltage. The loop's rppd (XRs) was lengthened from 8.3 to 8.42 um and Xpc widened to 28 um, so that the supply current at typical stays below that of the uncascoded mirror (1.127 mA in the input device against 1.134 mA, 68.6 against 69.0 uA a branch, 3.9 uA more in the bias sink) and the offset core's bias stays within 1% at typical (10.14 against 10.24 uA).

Result (`make crossings`, rf and start at the 81 crossings, core extracted): the gain lies between 26.732 dB (ss, 1.08 V, 85 C, bcs) and 27.689 dB (ff, 1.32 V, 85 C, wcs), a spread of 0.957 dB. Averaged as above, supply moves it 0.44 dB, passives 0.34 dB, temperature 0.14 dB and process 0.06 dB. The loop current rises 1.6% from 1.08 to 1.32 V at tt, 27 C, and the offset core's bias 1.1%. S11 stays at or below -17.50 dB, mu at or above 1.0825, and the RIC settles within 1.19 us at every crossing. The loop's return ratio (ric_loop) peaks at -5.34 dB at worst over the 81.

## Receive runs at -10 dBm passed the bench's time-out

What failed: the rx runs at -10 dBm at typ, slow_cold and fast_hot (sources of 7a8c297, run beside eight to ten other simulations on 8 cores) were stopped by signoff at the rx bench's 30-minute time-out and gave no figure. The fast_hot run was stopped again at 45 minutes.

Cause: a run at -10 dBm needs about 26 CPU-minutes at slow_cold and more at fast_hot, and on a shared machine its wall time is longer still. CI's own row rx_10dbm at slow_cold would have had about 4 minutes of margin.

Fix: the rx bench's time-out is 45 minutes, and the fast_hot record was run from a copy of the configuration with a 120-minute time-out. A time-out bounds a hung run and judges no figure.

## Planted start-up fault no longer applied

What failed: tests/faults/ric_startup.patch failed to apply to the cascoded RIC (its hunk sat at the old line numbers), so CI would have reported the fault as not run.

Cause: the mirror's new devices moved the start-up lines.

Fix: the patch was rewritten for the new lines, and run on a copy with the start bench at the three corners. It still moves ric_startup past 5 us at slow_cold (9.82 us after enable, 9.86 us after the ramp), but typ now settles in 4.12 us, so the patch's text no longer claims the typ case.

## Model transfer at -20 dBm 43% above the transistors

What failed: `make model-records` on 7a8c297 read the detector step at -20 dBm 43 to 44% above the transistor chain at every corner, where on 65671a0 it agreed within 1.5%. At -60 dBm the difference grew from at most 3.2% to 11.3% (slow_cold).

Cause: the detector clamps and the shorter gate feeds came after the model's detector law, and the model has no clamp, so it misses the clamps' limiting of a strong step.

Fix: none yet. The datasheet states the model's transfer above about -30 dBm as an upper bound. model_agreement at -40 dBm is met (3.57% at typ).

## Trim logic held code 0 through its wait in simulation

What failed: the first wake runs (benches/wake.sp, clock held low) showed 0.20 V across the baseband outputs for the whole wait, 16.9 mV at the detector output, where the DAC should sit at code 64 and leave only the path's own offset.

Cause: the trim logic resets asynchronously on a falling en. In silicon the reset holds while en is low, but the cosimulated logic sees only edges, and every bench started with en already low, so no falling edge ever came. The registers kept Verilator's initial zeros, and the DAC ran at code 0 until the search set code 64. In the trim and rx benches the search's first trial then had to settle a 0.2 V baseband step within two clocks.

Fix: every bench that runs the logic (trim, rx, rx_plot, wake) pulses en high for 2 ns at 10 ns, so the logic is reset before the wake. residual.tcl times trim_done from the last rise of en before it, not from the pulse (the first run of the new trim bench read 5.74 us instead of 5.19 us).

## Trim run still took 80 s after the shorter wait

What failed: with the wait cut from 96 to 28 clocks and the ramp moved up by the same 8.5 us, the trim run at typ still took 80 s of CPU (one thread, `ngspice -b` on the run folder's deck of `signoff sim signoff/cistern_wake.toml trim --corner typ`, core extracted, on the working sources that became e722121), against 116.5 s before and the 0.8 minutes the budget allows.

Cause: the wait is cheap, since the comparator is not clocked then (about 590 time points a microsecond against 1,800 with the comparator clocked). The ramp after trim_done held 74% of the run's points: a hold and a first fall of 1 us, then 33 clocks a direction.

Fix: the ramp starts two clocks after trim_done, falls in two clocks, and sweeps each direction in 20 clocks, with the turn still 63.75 ns after an edge so that the two directions interleave. ramp_gain went from 46 to 40 nA a unit, which sweeps +-0.28 mV at fast_hot, where the followers' conductance is highest, and +-0.34 mV at typ, so that the steps are 28 to 41 uV a clock and the mean of the two flips is within about 10 uV. The run at typ took 60.5 s alone on the machine, and 64 s with four other runs beside it (README, "CPU time"). The nominal residuals moved from 101.7, 47.4 and 132.5 uV to 91.4, 45.5 and 131.5 uV (typ, slow_cold, fast_hot) with the same codes. A still shorter ramp was not taken, as the steps would pass 50 uV at slow_cold.

# cistern-wake

cistern-wake is a 2.45 GHz on-off-keyed wake-up receiver, delivered as hard IP for the always-on domain of a low-power microcontroller on IHP SG13G2. It runs from one 1.2 V rail (1.08 to 1.32 V, -40 to 85 C), uses sg13_lv devices only, and hands over sliced data at 1 Mb/s. Its RF stage is biased by the common-rail reliability improving circuit (RIC), a threshold-tracking replica fed from the supply rail, closed here in a constant-gm loop so that the gain is a ratio of two rppd resistors. doc/datasheet.md describes its use and what moved from the published RIC.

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

## Results

The offset core (detector pair, baseband, trim DAC and comparator) is drawn, and every bench simulates the netlist extracted from its layout (capacitance only, with parallel fingers merged and couplings under 0.1 fF grounded; see below). The RIC and the RF stage are not drawn: they are simulated from their schematics with junction areas and estimated wire loads, and so are the kit buffers and the wires between the core and the trim logic, which is co-simulated through d_cosim. signoff's table says "met on the schematic" for every row for that reason, as not every cell is extracted. Each figure comes from `signoff run signoff/cistern_wake.toml` in the whole CI run of 2026-12-25 on a clean clone of e722121 (core extracted), and the bench and corner are named beside it. doc/datasheet.md holds every characteristic with its run, and the records made outside CI (noise estimates, the model's transfer and sensitivity, the largest input, the trim over temperature and over mismatch).

| Figure | Value | Row limit | Bench and corner |
|---|---|---|---|
| Bit errors in 101100 at -40 dBm | 0 at every corner | 0 | rx, typ, slow_cold, fast_hot |
| Bit errors at -44 dBm | 0 | 0 | rx, typ |
| Bit errors at -46 dBm (stretch) | 0 at every corner | 0 | rx, typ, slow_cold, fast_hot |
| Bit errors at -40 dBm with a 5 mV supply step | 0 | 0 (own row) | rx, typ |
| Bit errors in a 1 us burst at -10 dBm and the 0 after it, code held | 1 at slow_cold (pending; decisions 11111 10000); 0 at typ and fast_hot, outside CI | 0 (own row, slow_cold) | recover |
| Receive power at -40 dBm | 1.591 mW (1.001 at slow_cold, 2.493 at fast_hot) | at most 3 mW at typ | rx |
| RF gain into the detector at 2.45 GHz | 27.08 to 27.35 dB, spread 0.27 dB | spread at most 2.5 dB | rf, three corners |
| RF gain at 1.08 and 1.32 V and -40 and 85 C, at each corner's process and passives | 26.77 to 27.57 dB, spread 0.79 dB | spread at most 1.5 dB (own goal) | rf_far |
| S11 at 2.45 GHz | -19.1 dB worst (fast_hot) | at most -8 dB | rf |
| Stability factor mu, 0.1 to 10 GHz | 1.088 least (slow_cold) | at least 1 | rf |
| RIC settling after en or a supply ramp | 1.19 us worst (slow_cold, ramp) | at most 5 us | start |
| Enable to trim done, detectors settled | 5.19 us at every corner | at most 20 us; at most 6 us (own row) | trim |
| Residual offset after trim, nominal | 91.4, 45.5 and 131.5 uV (typ, slow_cold, fast_hot) | at most 250 uV | trim |
| Residual offset after trim, mismatch samples | at most 160.7 uV in all 60 runs (127.3 typ, 145.4 slow_cold, 160.7 fast_hot) | at most 250 uV | trim, 20 samples a corner |
| Trim range, lesser direction | 16.91 mV (16.87 slow_cold, 18.03 fast_hot) | at least 16 mV at typ | dac |
| DAC step at the detector output | 0.269 mV (0.268, 0.285) | plan: at most 0.31 mV | dac |
| RIC loop gain, highest from 1 kHz to 10 GHz | -5.76 dB (-5.73 slow_cold, -5.38 fast_hot), positive feedback below unity | at most -3 dB (own row) | ric_loop |
| Real-number model against the transistor chain, baseband output at -40 dBm | 3.57% | at most 15% at typ | model, typ |
| Trim logic's self-checking bench around the model; reset test | 0 failures in 92 cases; 0 unknown outputs | 0; 0 | logic |
| Trim logic through the stock OpenROAD flow on sg13g2_stdcell, 8 MHz | 0 violations (router DRC, antennas, placement, slew, capacitance, fanout, kit DRC); worst slack 0.420 ns slow, 0.177 ns fast, 5% derate | 0; at least 0 ns | flow |
| Offset core: DRC, LVS | no DRC violation, LVS match, planted layout fault caught | signoff PASS | `signoff run signoff/offset_core.toml` |

These are the figures of the whole CI run on a clean clone of e722121. The receiver's configuration ends SIGNOFF OPEN, as its one failing row, recover_10dbm, is on the pending list; the offset core's ends SIGNOFF PASS.

Outside CI (runs of 2026-12-25 on the sources of 7a8c297, core extracted, each named in the datasheet): `make crossings` gives an RF gain of 26.73 to 27.69 dB over all 81 crossings of process, supply, temperature and passives, a spread of 0.96 dB, with S11, stability and start-up met at each. `make mc SEEDS=20` gives untrimmed offset means of 187, 191 and 163 uV (typ, slow_cold, fast_hot) and sigmas of 0.99, 1.04 and 0.99 mV, with all 60 runs finished. On e722121, the second draw (`make mc SEEDS=20 MC_SEED=7`) gives means of -180, -133 and -156 uV and sigmas of 1.57, 1.61 and 1.55 mV, with the residual at most 239.8 uV and all 60 runs finished. `make records-wake` (e722121) finds the offset path settled within 1.92 us of en at every corner and offset-path crossing, and within 3.14 us in every mismatch sample, with the detectors' gate bias vgb the slowest node; the logic waits 28 clocks (3.44 us). The largest input received without error is -10 dBm at typ and fast_hot (the whole rx run, `make records-rx-strong`, e722121) and -30 dBm at slow_cold (7a8c297). The absolute maximum RF input, where every gate and drain-source voltage of the RF stage and the detectors stays within the kit's 1.6 V at fast_hot, is -20 dBm. The noise estimates from .noise give a noise-limited sensitivity of -53.9 dBm at typ (-52.3 dBm at fast_hot).

Rows that are not met or not built yet are listed in signoff/pending, which CI prints.

## Getting started

The project needs these tools on PATH: `signoff` (the project's sign-off tool, described below), ngspice 45 with the kit's OSDI models, Verilator, Icarus Verilog, Yosys, Magic, Netgen, KLayout and OpenROAD (Magic draws the core; signoff runs KLayout's DRC, Magic's extraction and Netgen's LVS), tclsh 8.6 with tcllib, make and patch. PDK_ROOT must point at the folder that holds ihp-sg13g2 (default /opt/pdk), and FLOW_HOME at the stock OpenROAD flow's flow folder (the one that holds its Makefile). `make core-png` also needs a Python with the klayout module ($PYTHON_EXE), and `make plots` gnuplot.

Run the main job, the trim and receive benches at one corner:

```
make sim CORNER=typ
```

Run every test and sign off every configuration (this is what CI runs):

```
make test
```

Draw the offset core and check it: `make core` runs layout/offset_core.tcl in Magic (build/core/offset_core.gds), `signoff run signoff/offset_core.toml` (the kit's DRC, LVS against blocks/offset_core.sp, extraction and the planted layout fault), and the project's own rule scripts for the latch-up rule LU.b and the wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR), each of which prints its violations and a count such as `lub.violations = 0` and must count zero. `make all` draws the core and writes the netlist that the receiver benches simulate (build/core/offset_core.reduced.spice: signoff's extraction with parallel fingers merged and couplings under 0.1 fF grounded); `make rules` runs the two rule scripts alone and `make core-png` redraws doc/offset_core.png.

```
make core
```

Longer runs, outside CI, whose results are recorded in doc/:

```
make model-check       # the real-number model against the transistor chain at all three corners
make model-records     # the model's detector transfer and lowest received level at each thr word, with two transistor checks
make mc SEEDS=20       # offset before and after trim over the sign-off mismatch samples (MC_SEED=7 for the second draw)
make records           # noise estimates, trim held over temperature, RF sweep, received pattern for the plot
make records-retrim-samples  # trim held over temperature in three mismatch samples (after make mc)
make plots             # the datasheet's plots from the records above (gnuplot)
make flow              # the trim logic through the stock OpenROAD flow, checked by flow/check.tcl
make edge-stress       # the frozen clock-edge case at 30 temperatures
make crossings        # rf and start benches at all 81 crossings of process, supply, temperature and passives
make crossings-offset # trim, dac and rx benches at the eight crossings of the offset path
make records-wake     # the offset path's settle after en: three corners, their 20 mismatch samples, the offset path's crossings
make records-recover  # the strong burst and the 0 after it at typ and fast_hot, each at its own nominal code plus thr
make records-rx-strong  # the whole rx run at -10 dBm at three corners (exits non-zero while slow_cold misreads)
```

`make test` builds the trim logic's d_cosim library from source with `ngspice vlnggen`, draws the offset core and reduces its extracted netlist, runs the two rule scripts on it, the Tcl measurement tests (tcltest), the logic testbenches in Icarus, `signoff run` on each configuration in signoff/ (which runs the model, logic and flow benches among the others), prints signoff/pending and ends with a line "N passed, N failed". .ci/run installs the system packages first and then calls `make test`.

## Sign-off

`signoff` is a tool that the project needs and does not contain. It runs the project's benches at the corners and mismatch samples that the locked limits (signoff/cistern_wake.limits.toml, a copy that is never edited) name, holds each figure to its row, and plants the faults listed in the configuration. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

To run one bench at one corner while you work:

```
signoff sim signoff/cistern_wake.toml rf --corner typ
signoff sim signoff/cistern_wake.toml trim --corner typ --samples 0
```

## CPU time

CI must finish within 30 minutes on 8 cores and within 200 CPU-minutes (user time as `time` prints it), which a 2-core machine would need in 120 minutes. The whole `.ci/run` on a clean clone of e722121, with an empty HOME and the machine otherwise idle, took 26 min 1 s and 151.7 CPU-minutes, and printed 336 passed, 0 failed. The receiver's configuration ended SIGNOFF OPEN (its one failing row, recover_10dbm, is pending) and the offset core's SIGNOFF PASS, with all four planted faults caught. A run's CPU time has moved by about a third with the machine's load before (269.2 against 200.7 CPU-minutes for one commit), so the table below is kept with that margin in view. The same `.ci/run` on a clean clone of a4eafd4, which changed only the datasheet, took 43 min 42 s and 212.9 CPU-minutes on another machine, over both limits, with the same 336 passed, 0 failed, verdicts and caught faults. On that machine the trim, rx and recover decks of that run, run again by hand as below but one to four at a time with the machine otherwise idle, took 1.25 to 1.43 times the CPU time of the e722121 timings (the table's last column against its third), and the hypervisor's steal time over the machine's first 48 minutes, 43.7 of which were the run, came to 67 CPU-minutes (/proc/stat). The budget's margin is thus smaller than the spread of a run's CPU time between machines (signoff/pending, ci_wall_time and ci_cpu_time).

Runs in CI, by row, with the single-thread CPU time of one run. The trim, rx and recover decks of that CI run (run.sp and cells.spice from its run folders) were run again by hand with `ngspice -b` and `set num_threads=1`, five at a time, their user time read from /usr/bin/time. The flow was timed with `make flow` on the same sources. rf, start, dac, ric_loop, rf_far, logic and model were not timed again: their figures are from the earlier runs named in the Timed on column. The budget column is the plan's (cistern-wake architecture, section Budgets).

| Bench (rows) | Runs in CI | CPU time a run | CPU-minutes in CI | Plan | Timed on | CPU time a run, a4eafd4's machine |
|---|---|---|---|---|---|---|
| trim (trim_time, trim_time_wake, residual_offset): nominal and 20 samples at three corners | 63 | 64 s typ, 67 s slow_cold, 84 s fast_hot | about 75 | 63 x 0.8 | e722121 | 83.9 and 86.4 s typ, 84.0 s slow_cold, 116.7 s fast_hot |
| rx (rx_typ, rx_40dbm, rx_44dbm, rx_46dbm, rx_power, rx_supply_step): -40 and -46 dBm at three corners, -44 dBm and the supply step at typ | 8 | 444 s at -40 dBm, typ | about 60 | 8 x 7 | e722121 | 632.7 s at -40 dBm, typ |
| recover (recover_10dbm): -10 dBm, slow_cold | 1 | 154 s | 2.6 | 1 x 9 | e722121 | 204.5 s |
| model (model_agreement), typ | 1 | 286 s | 4.8 | | 867c141 | not timed |
| flow (flow rows) | 1 | 172 s | 2.9 | | e722121 | not timed |
| rf, start, dac, ric_loop, rf_far at three corners; logic; the faults' reruns of start, rf and logic | 23 | 1.6 to 11.4 s; rf_far 7 s a corner | about 2 | | 7a8c297, 43e10c4, 65671a0 | not timed |
| Build, layout and its checks, the offset core's configuration, tcltest and the logic tests | | | about 4 | | e722121 (the rest of the CI run) | not timed |

The wait after en was cut from 96 to 28 clocks and the trim bench's ramp to 20 clocks a direction, so a trim run takes 64 s at typ where it took 116.5 s on 7a8c297, and an rx run 444 s where it took 499 s; the -10 dBm row moved from the whole rx run (about 26 CPU-minutes) to the recover bench. The trim bench stays at the header's reltol of 1e-4 (doc/design_notes.md, "Mismatch runs stop at a clock edge"). signoff starts the own rows' runs after the locked rows', so the recover run and the rx supply step came last; in this CI run they ended about 25 minutes in. The model bench exceeds the plan's two minutes a bench, as it runs several transient decks at 10 ps steps; CI runs it at typ only.

Longer runs are make targets outside CI, with their results in doc/: `make records-rx-strong` (the whole rx run at -10 dBm at three corners, 75.6 CPU-minutes), `make records-recover`, `make records-wake`, `make mc` and the others listed above.

## Files

| Folder | Contents |
|---|---|
| blocks/ | One hand-written SPICE subcircuit a block, and the receiver top (cistern_wake.sp) |
| layout/ | The Magic script that draws the offset core, and the script that draws its picture |
| mk/ | Make rules of the trim logic, the drawn core, the model's checks and records, the flow and the datasheet's records |
| benches/ | ngspice decks of the benches, the held-code receiver that the retrim and recover decks share, and the lumped off-core coil |
| logic/ | The trim logic, its d_cosim wrapper and its testbenches, among them the self-checking bench around the model |
| model/ | The real-number model, one SystemVerilog module a block, its receiver top, its two testbenches (the chain against the transistors, and the sweeps of the records) and their plusarg reader |
| flow/ | The stock OpenROAD flow's configuration for the trim logic, its constraints and track script, and the check of its routed design |
| scripts/ | Tcl measurements that read the benches' waveforms, the model bench's driver, the noise estimate, the plot writer, the wiring capacitance table of the extracted core's pairs, the far supply and temperature runs of the rf deck, the crossings' configuration writer and table, the layout rule checks and their GDSII reader, and the test runner |
| tests/ | tcltest files, test inputs (cases/), planted faults (faults/) and the writer of the rule checks' test layouts |
| signoff/ | The sign-off configurations of the receiver and of the drawn core, the copy of the locked limits, and the pending list |
| doc/ | Datasheet with its plots, design review, design notes and the crossings of the RF stage and the offset path |

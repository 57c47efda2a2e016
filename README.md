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

Every figure is from the schematic: transistors with junction areas and estimated wire loads, the kit's rppd and cap_cmim, and the trim logic co-simulated through d_cosim. No block is drawn yet, so no figure is from an extracted layout, and the real-number model is not built yet. Each figure comes from `signoff run signoff/cistern_wake.toml` (the run of 2026-12-24 on a clean clone of 97122bb, which gave the same figures as the earlier run of the commit that gated the comparator clock), and the bench and corner are named beside it.

| Figure | Value | Row limit | Bench and corner |
|---|---|---|---|
| Bit errors in 101100 at -40 dBm | 0 at every corner | 0 | rx, typ, slow_cold, fast_hot |
| Bit errors at -44 dBm | 0 | 0 | rx, typ |
| Bit errors at -46 dBm (stretch) | 0 at every corner | 0 | rx, typ, slow_cold, fast_hot |
| Bit errors at -40 dBm with a 5 mV supply step | 0 | 0 (own row) | rx, typ |
| Receive power at -40 dBm | 1.59 mW (0.97 at slow_cold, 2.55 at fast_hot) | at most 3 mW at typ | rx |
| RF gain into the detector at 2.45 GHz | 27.47 to 27.57 dB, spread 0.10 dB | spread at most 2.5 dB | rf, three corners |
| S11 at 2.45 GHz | -19.0 dB worst (fast_hot) | at most -8 dB | rf |
| Stability factor mu, 0.1 to 10 GHz | 1.085 least (slow_cold) | at least 1 | rf |
| RIC settling after en or a supply ramp | 1.15 us worst (slow_cold, ramp) | at most 5 us | start |
| Enable to trim done, detectors settled | 13.69 us at every corner | at most 20 us | trim |
| Residual offset after trim, nominal | 22, 102 and 19 uV (typ, slow_cold, fast_hot) | at most 250 uV | trim |
| Residual offset after trim, mismatch samples | at most 142.5 uV in the 55 of 60 runs that finished (122.4 typ, 141.1 slow_cold, 142.5 fast_hot) | at most 250 uV | trim, 20 samples a corner |
| Trim range, lesser direction | 16.95 mV (17.34 slow_cold, 17.92 fast_hot) | at least 16 mV at typ | dac |
| DAC step at the detector output | 0.269 mV (0.276, 0.284) | plan: at most 0.31 mV | dac |
| RIC loop gain, highest from 1 kHz to 10 GHz | -6.1 dB (-6.0 slow_cold, -5.7 fast_hot), positive feedback below unity | at most -3 dB (own row) | ric_loop |

Five of the 60 mismatch runs of the trim bench (typ sample 4 and fast_hot samples 6, 11, 12 and 18) stopped in ngspice with "timestep too small" at a clock edge, so residual_offset has no value for them and is not signed off yet. The stop is a Newton attempt that diverges and is then retried from its own NaN iterate; tests/cases/edge_stop.sp reproduces it with the comparator alone, and doc/design_notes.md records the trace and every change tried. The offset path at five crossings of the specification's ranges is in doc/crossings.md, and the untrimmed offset over the mismatch samples (make mc) is in the datasheet.

Rows that are not met or not built yet are listed in signoff/pending, which CI prints.

## Getting started

The project needs these tools on PATH: `signoff` (the project's sign-off tool, described below), ngspice 45 with the kit's OSDI models, Verilator, Icarus Verilog, Yosys, Magic, Netgen and KLayout (Magic draws the core; signoff runs KLayout's DRC, Magic's extraction and Netgen's LVS), tclsh 8.6 with tcllib, make and patch. PDK_ROOT must point at the folder that holds ihp-sg13g2 (default /opt/pdk). `make core-png` also needs a Python with the klayout module ($PYTHON_EXE).

Run the main job, the trim and receive benches at one corner:

```
make sim CORNER=typ
```

Run every test and sign off every configuration (this is what CI runs):

```
make test
```

Draw the offset core and check it: `make core` runs layout/offset_core.tcl in Magic (build/core/offset_core.gds), `signoff run signoff/offset_core.toml` (the kit's DRC, LVS against blocks/offset_core.sp, extraction and the planted layout fault), and the project's own rule scripts for the latch-up rule LU.b and the wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR), each of which prints its violations and a count such as `lub.violations = 0` and must count zero. `make all` draws the core and writes the netlist that the receiver benches simulate (build/core/offset_core.reduced.spice: signoff's extraction with parallel fingers merged and couplings under 1 fF grounded); `make rules` runs the two rule scripts alone and `make core-png` redraws doc/offset_core.png.

```
make core
```

Longer runs, outside CI, whose results are recorded in doc/:

```
make mc SEEDS=20       # offset before and after trim over the sign-off mismatch samples
make edge-stress       # the frozen clock-edge case at 30 temperatures
```

`make test` builds the trim logic's d_cosim library from source with `ngspice vlnggen`, draws the offset core and reduces its extracted netlist, runs the two rule scripts on it, the Tcl measurement tests (tcltest), the logic testbenches in Icarus, `signoff run` on each configuration in signoff/, prints signoff/pending and ends with a line "N passed, N failed". .ci/run installs the system packages first and then calls `make test`.

## Sign-off

`signoff` is a tool that the project needs and does not contain. It runs the project's benches at the corners and mismatch samples that the locked limits (signoff/cistern_wake.limits.toml, a copy that is never edited) name, holds each figure to its row, and plants the faults listed in the configuration. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

To run one bench at one corner while you work:

```
signoff sim signoff/cistern_wake.toml rf --corner typ
signoff sim signoff/cistern_wake.toml trim --corner typ --samples 0
```

## CPU time

Single-thread CPU time of one run at the typical corner, from `signoff sim` (user time).

| Bench | CPU time | Budget |
|---|---|---|
| rf | 1.3 s | 2 min |
| start | 2.3 s | 2 min |
| dac | 6.5 s | 2 min |
| logic | under 1 s | 2 min |
| ric_loop | 1.5 s | 2 min |
| trim | 53.7 s | 1 min |
| rx | 346 s | 12 min |

The trim, dac and rx times were measured on the present netlists, each with its own `signoff sim ... --corner typ`; rf and start were measured before the comparator clock was gated and use none of the blocks it changed. A whole `.ci/run` on a clean clone took 22 minutes on 8 cores (122.6 CPU-minutes user time, as `time` printed it), most of it in the 63 trim runs and 8 rx runs of `signoff run`. A second clean-clone run, of the commit that corrected comments and notes after it, gave the same figures and counts and took 17 minutes (95.3 CPU-minutes). The run of 97122bb, with the RIC loop bench and the new tests, took 21 minutes (124.8 CPU-minutes) and printed 177 passed, 0 failed. doc/design_notes.md records how the trim run came within its budget.

## Files

| Folder | Contents |
|---|---|
| blocks/ | One hand-written SPICE subcircuit a block, and the receiver top (cistern_wake.sp) |
| layout/ | The Magic script that draws the offset core, and the script that draws its picture |
| mk/ | Make rules of the trim logic and of the drawn core |
| benches/ | ngspice decks of the benches, and the lumped off-core coil |
| logic/ | The trim logic, its d_cosim wrapper and its testbenches |
| scripts/ | Tcl measurements that read the benches' waveforms, the layout rule checks and their GDSII reader, and the test runner |
| tests/ | tcltest files, test inputs (cases/), planted faults (faults/) and the writer of the rule checks' test layouts |
| signoff/ | The sign-off configurations of the receiver and of the drawn core, the copy of the locked limits, and the pending list |
| doc/ | Datasheet, design review, design notes and the crossings of the RF stage |

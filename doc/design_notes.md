# Design notes

Each entry records a failure met while building the receiver, its cause and its fix. Figures name the run that showed them. Every run here is on the schematic.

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

Fix: the trim and rx decks set reltol to 1e-3 (the residual moved by less than 1 uV), and the ramp now spans about plus and minus 0.4 mV at typical in 12 uV steps. The receive bench also uses trapezoidal integration, which took its run from 10.6 to 6.2 CPU-minutes with the same decisions. One trim run still takes about 80 CPU-seconds at typical (signoff sim, schematic), which is above the budget of 60 (see the README).

Three other changes were tried and dropped. A largest time step of 20 ns saved 15% at typical, but in the first whole `signoff run` 14 of the 63 trim runs stopped with "timestep too small" at a clock edge, and in one mismatch sample at slow_cold the comparator read 1 through the whole ramp, which a rerun of the same sample at the default step did not. A smooth clock source (tanh of a sine) stopped at 7.6 us with "timestep too small". `option interp` with the 20 ns step wrote values far outside the rails (the clock at -24 V), so the decks write the raw time points.

## A start-up fault that stops the loop is not a caught fault

The first planted start-up fault sensed the wrong node, so the RIC never started at typical and slow_cold. The start post script then exits non-zero and the run gives no value, which signoff reports as an error rather than a row that went from pass to fail. The planted fault is therefore a start-up pull-down drawn too weak, which slows the start past 5 us at slow_cold.

## Mismatch runs stop at a clock edge

In the whole `signoff run`, 9 of the 60 mismatch runs of the trim bench stopped with "timestep too small" (timestep 6e-21 s), each at a clock edge, so residual_offset has no value for those samples. The 51 runs that finished gave at most 121 uV (typ), 134 uV (slow_cold) and 156 uV (fast_hot).

Cause, as far as it was traced: the stop needs an XSPICE dac_bridge output driving a kit buffer. In the shortest failing case (a fast_hot sample that stops at the second clock edge, 0.25 us, with en still low and no logic output changing) the run passes when the bridges are removed, or when the bridge of code bit 6 drives a resistor instead of its buffer, but still stops with a 500 ohm resistor between bridge and buffer, with slower bridge edges, with a longer d_cosim delay, and with a band between the adc_bridge thresholds.

Settings tried on the 18 samples that had stopped in the first two runs, each to the end of the bench:

| Setting | Runs that stopped | CPU per run |
|---|---|---|
| gear, reltol 3e-4 | 3 of 18 | 110 s |
| gear, reltol 1e-3, 1 ns clock edges | 4 of 18 | 100 s |
| gear, reltol 1e-3, chgtol 1e-15 | 3 of 18 | 135 s |
| gear, reltol 1e-3, abstol 1e-13 | 7 of 18 | 95 s |
| gear, reltol 1e-4 (the header's setting) | 1 of 18 | 150 s |

Trapezoidal integration, itl4 = 60, rshunt and gmin also left runs stopping. No setting removes the stop, so the bench keeps reltol 1e-3 and the row stays on the pending list until the bridge and buffer interaction is resolved.

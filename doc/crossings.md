# RF stage and RIC at the crossings

The RF stage takes its bias from the RIC, a constant-gm loop around a replica of the input device, so its gain is set by a ratio of two rppd resistors and not by the transistor corner. The three sign-off corners (typ, slow_cold and fast_hot) move process, supply, temperature and passives together. The specification's ranges also allow corners where these move against each other, and the runs below check that the rf and start benches still meet their rows there.

## Corners

The crossings are the sign-off corners plus six more. Where no resistor or capacitor corner is given, the kit's typical one is used.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| typ | tt | 1.20 | 27 | typical |
| slow_cold | ss | 1.08 | -40 | wcs |
| fast_hot | ff | 1.32 | 85 | bcs |
| ss_cold_typ_passives | ss | 1.08 | -40 | typical |
| ff_hot_low_supply | ff | 1.08 | 85 | bcs |
| ss_passives_bcs | ss | 1.20 | 27 | bcs |
| ff_passives_wcs | ff | 1.20 | 27 | wcs |
| ss_cold_passives_bcs | ss | 1.08 | -40 | bcs |
| ff_hot_passives_wcs | ff | 1.32 | 85 | wcs |

## Results

Every figure is from the schematic (ric_bias, rf_stage and det_pair, with estimated wire loads). The rows hold gain_db to a spread of at most 2.5 dB over all corners, s11_db to at most -8 dB, mu_min to at least 1 and settle_us to at most 5 us. The start bench prints two settling times, the first after the enable edge and the second after the supply ramp from zero.

| Corner | gain_db | s11_db | mu_min | settle_us, enable | settle_us, ramp |
|---|---|---|---|---|---|
| typ | 27.573 | -20.003 | 1.0945 | 0.2377 | 0.9921 |
| slow_cold | 27.471 | -19.676 | 1.0847 | 0.3390 | 1.1527 |
| fast_hot | 27.556 | -18.977 | 1.1039 | 0.1810 | 0.9592 |
| ss_cold_typ_passives | 27.366 | -20.622 | 1.0917 | 0.2981 | 1.1114 |
| ff_hot_low_supply | 26.845 | -18.699 | 1.1068 | 0.2185 | 0.9850 |
| ss_passives_bcs | 27.255 | -20.878 | 1.1024 | 0.2274 | 1.0012 |
| ff_passives_wcs | 27.826 | -17.579 | 1.0874 | 0.2428 | 0.9844 |
| ss_cold_passives_bcs | 27.182 | -20.388 | 1.1001 | 0.2583 | 1.0706 |
| ff_hot_passives_wcs | 27.829 | -17.688 | 1.0888 | 0.2230 | 0.9767 |

The gain lies between 26.845 dB (ff_hot_low_supply) and 27.829 dB (ff_hot_passives_wcs), a spread of 0.98 dB, which also meets the 1.5 dB stretch goal. Over the three sign-off corners alone the spread is 0.10 dB. At ff, 85 C and bcs passives the gain is 0.71 dB lower at 1.08 V than at 1.32 V. Worst-case passives raise the gain by about 0.3 dB against best-case ones, at both process extremes.

Every corner meets every row, so no block was changed for the crossings. The smallest margin is on stability: mu_min is 1.085 at slow_cold and at most 1.107 anywhere. You should rerun the rf bench at slow_cold after any change to the cascode, the tank de-Q resistor or the load coil.

## Offset path

The trim and rx benches were run once at five crossings of the offset path, where process, supply, temperature and passives move against each other. Each figure is from the schematic, nominal (no mismatch), with the rx bench at -40 dBm and thr = 3. These crossings use the configuration's corner names below in addition to the table above.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot_low_supply | ss | 1.08 | 85 | wcs |
| ff_hot_low_supply | ff | 1.08 | 85 | bcs |
| ff_cold_high_supply | ff | 1.32 | -40 | typical |
| ss_cold_passives_bcs | ss | 1.08 | -40 | bcs |
| ff_hot_passives_wcs | ff | 1.32 | 85 | wcs |

| Corner | bit errors | power (mW) | trim done (us) | residual (uV) | DAC step (mV) | DAC range (mV) |
|---|---|---|---|---|---|---|
| ss_hot_low_supply | 0 | 1.397 | 13.69 | -80.7 | 0.3104 | 19.56 |
| ff_hot_low_supply | 0 | 1.942 | 13.69 | -20.3 | 0.2716 | 17.22 |
| ff_cold_high_supply | 0 | 1.523 | 13.69 | 0.2 | 0.2206 | 13.87 |
| ss_cold_passives_bcs | 0 | 1.267 | 13.69 | -121.3 | 0.2587 | 16.30 |
| ff_hot_passives_wcs | 0 | 1.954 | 13.69 | -11.9 | 0.2899 | 18.31 |

Every crossing receives the pattern and finishes the trim, including the ss, 1.08 V, 85 C case with wcs passives that stopped at 0.251 us before the comparator clock was gated. No block was changed for these crossings.

The DAC step is 0.3104 mV at ss_hot_low_supply, above the 0.31 mV that the plan allows. The step sets the quantisation of the residual, at most half a step (155 uV) after the half-step cell, against the 250 uV limit. Ten mismatch samples at that crossing (`signoff sim build/crossings.toml trim --corner ss_hot_low_supply --samples 10`) all finished, with residuals from 27.8 to 111 uV, so the larger step does no harm there and the DAC was left as it is.

At ff_cold_high_supply the step falls to 0.2206 mV and the range to 13.87 mV, under the 16 mV that the specification asks for at typical. The largest untrimmed offset of the 60 sign-off mismatch samples is 3.17 mV (make mc, schematic, at the sign-off corners), and 15 thr steps add 3.3 mV at this step, so the range still covers it with more than 10 mV to spare. The stretch row trim_range_corners, which gates nothing, shows this corner as missed.

## Running the crossings

The crossings are not part of CI. To repeat them, copy the configuration to a scratch file under build/, add one [[corner]] entry for each row of the corner tables, and run each bench at each corner:

```
signoff sim build/crossings.toml rf --corner ff_hot_low_supply
signoff sim build/crossings.toml start --corner ff_hot_low_supply
signoff sim build/crossings.toml trim --corner ss_hot_low_supply --samples 0
signoff sim build/crossings.toml rx --corner ss_hot_low_supply --at pin_dbm=-40 --at step_mv=0
```

One rf run takes about 1.3 s of CPU time and one start run about 2.3 s at typ.

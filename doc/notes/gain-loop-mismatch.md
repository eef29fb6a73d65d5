# Gain loop: stage-gain spread over mismatch

## Symptom
After the rework for phase margin (note "Gain loop: no phase margin at the fast cold corner"), unit_stage_gain spread from 1.571 to 1.724 over the 30 mismatch samples at ff_cold, with a sigma of 0.037 (0.029 at tt). The limits are 1.5675 to 1.7325, and a figure that matching moves must keep 3 sigma plus its corner value inside them. Run: `signoff sim signoff/weyvcseldrive.toml loops --corner ff_cold,tt --samples 30 -j 2 --out build/h4/base30`.

## Cause
The three stages move together (correlation 0.83 to 0.96 between stages), so almost all of the spread is in the loop. We found the shares by repeating the 30 samples with the mismatch of one group of vd_gain devices switched off (`mult` raised on those instances in a scratch copy of each sample's netlist, with the same seeds). The contribution of a group is the drop in variance, given here as a sigma.

| Group | ff_cold | tt |
|---|---|---|
| replica pair (xr1, xr2) | 0.023 | 0.018 |
| amplifier input pair (xa1, xa2) | 0.023 | 0.016 |
| error-sum arms (20 kohm, w=0.5) | 0.020 | 0.017 |
| reference string (80 ohm units, w=8) | 0.017 | 0.015 |
| rest of vd_gain (loads, tails, drive, later amplifier stages) | under 0.007 | under 0.005 |
| stages 1 to 3 and the other blocks (everything in vd_gain matched) | 0.007 | 0.004 |

The replica input had dropped to 68 mV at ff_cold (93 mV at tt) when it began to track the stage swing. It is now 72 mV at ff_cold and 100 mV at tt. The replica pair offset (about 1.2 mV) and the amplifier offset (0.6 mV, counted twice by the equal-weight sum) are large against it. The string and arm units were short and narrow, so their heads (6.3%/sqrt(w) in the kit model) set their mismatch.

The input cannot simply be made larger. The replica compresses, and its large-signal gain is what the start-up check reads (startup_gain, 1.5675 or more). With the input at 1.5 times its old share the replica read 1.534 at start-up, and the stages spread from 1.625 (ss_hot) to 1.676 (ff_cold) (runs build/h4/e8c, build/h4/start).

## Fix
- The replica has 20 units instead of 16.
- The replica input is 9/32 of the stage swing instead of 1/4. The string runs at half a unit tail (two tail fingers) through 40 ohm units, w=32, l=2.64, so a sink mismatch moves the compression less and the heads hardly count.
- Each summing node takes the replica side through one 10 kohm arm unit (w=4) and the string side through two. The replica carries two thirds of the weight, so the amplifier offset counts 1.5 times. The target is 28.5/9 of the input, which holds the replica at 1.583.
- The amplifier input pair is 64/2 um and the second pair 32/1 um. The compensation capacitor is 6.7 pF (58 by 58 um) to pay for the slower summing nodes.

The replica pair is still the largest part of the spread (about 0.022 at ff_cold over 100 samples). Bringing it well under 0.02 would need a replica about twice the size, which is about 14 mA more supply current.

## Results
Supply power at tt is 64.0 mW against 60.0 mW before (pattern16), which is 2.2 mA more.

| Figure | tt | ff_cold |
|---|---|---|
| unit_stage_gain, no mismatch | 1.636 | 1.661 |
| unit_stage_gain over the 30 samples | 1.598 to 1.669 | 1.611 to 1.707 |
| sigma over the 30 samples | 0.0155 | 0.0213 |
| sigma over 100 samples, before and after | | 0.040, 0.026 |
| gain_pm_deg, worst sample | 79.8 | 69.7 |

| Corner | gain_pm_deg | unit_stage_gain | replica gain | ocl_loop_gain | ocl_pm_deg |
|---|---|---|---|---|---|
| tt | 81.1 | 1.636 | 1.585 | 9.45 | 96.0 |
| ss_cold | 75.3 | 1.626 | 1.584 | 12.2 | 94.6 |
| ss_hot | 89.1 | 1.628 | 1.583 | 7.34 | 97.8 |
| ff_hot | 86.0 | 1.650 | 1.581 | 7.26 | 97.9 |
| ff_cold | 72.3 | 1.661 | 1.585 | 12.8 | 94.4 |

At ff_cold the nominal value plus 3 sigma of the 30 samples is 1.725, and at tt the nominal value minus 3 sigma is 1.590. On 100 samples the ff_cold sigma gives 1.739, so the margin rests on the fixed set.

Runs (all with `--samples 0` unless given):
- `signoff sim signoff/weyvcseldrive.toml loops --corner tt,ss_cold,ss_hot,ff_hot,ff_cold -j 2 --out build/h4/final_loops`
- `signoff sim signoff/weyvcseldrive.toml loops --corner ff_cold,tt --samples 30 -j 2 --out build/h4/final_mm`
- `signoff sim signoff/weyvcseldrive.toml pattern16 --corner tt,ff_cold -j 2 --out build/h4/final_p16`: no bit errors, rise 75 and 80 ps, fall 90 and 92 ps, pwd 6.4 and 6.2 ps
- `signoff sim signoff/weyvcseldrive.toml startup --corner ff_cold,ss_hot -j 2 --out build/h4/final_start`: no bit errors, start_gain 1.585 and 1.586, bias error 0.32% and 0.20%
- `signoff sim crossings/crossings.toml loops --corner tt_cold_reshigh,ss_cold_reslow,ff_hot_lowvdd -j 2 --out build/h4/cross`: gain_pm_deg 73.7 or more, unit_stage_gain 1.622 to 1.642, ocl_loop_gain 7.0 or more
- `signoff sim crossings/crossings.toml startup --corner ss_cold_reslow,tt_cold_reshigh,ff_hot_lowvdd_reshigh -j 2 --out build/h4/cross_start`: start_gain 1.578 or more
- 100-sample comparison: `signoff sim signoff/weyvcseldrive.toml loops --corner ff_cold --samples 300 -j 2 --out build/h4/e10big` (samples 1 to 100 rerun with the earlier vd_gain in build/h4/base100)

In a few samples at ff_cold the first operating point of the loops bench falls back to a transient operating point, and replica_gain prints low there (0.99 in one sample). The later AC analyses find their own operating point normally, and no printed row uses that value.

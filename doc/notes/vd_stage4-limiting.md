# vd_stage4: too little swing to switch the output pair

## Symptom

With all four stages at the unit ratio, stage 4 swung 0.29 V single-ended at tt and at ss_hot, against the 0.40 V for which the output pair had been sized. With both pads forced to VDD, so that each pad current is the drain current of its own pair device, the off side kept 2.7 % of the tail at tt and 4.2 % at ss_hot (high range, MOD = 7, whole driver, the measurement that imod now prints as off_share_pct).

## Cause

The gain loop holds gm * R of every stage at 1.65, and the stages run near gm/ID 10, so the product I * R of a stage is only about 0.38 V at tt. Stage 3 delivers about 0.18 V, which switches stage 4 to only about 75 % of its tail, so its output swing is about 0.29 V. At ss_hot the output pair also needs more swing, because its subthreshold slope is shallower.

## Fix

Stage 4 keeps the unit pair and tail but takes 840 ohm load units instead of 640 ohm (105 ohm per side), so it limits and its gain at 100 MHz is about 2.1. The output pair went from 150 um at L = 0.15 to 200 um at L = 0.18, which needs 0.35 V for 1 % at ss_hot (a DC sweep of the pair alone gives 0.38 V for the old one). Wider loads or more tail current were tried and traded the same way, since the output-pair gate dominates the stage-4 node:

| stage 4 | swing at ss_hot | off side at ss_hot | stage-4 -3 dB at tt |
| --- | --- | --- | --- |
| 640 ohm, 8 tails (first circuit) | 0.29 V | 4.2 % | 6.1 GHz |
| 840 ohm, 8 tails, 150 um pair | 0.37 V | 1.1 % | 4.6 GHz |
| 928 ohm, 8 tails, 150 um pair | 0.41 V | 0.57 % | 4.2 GHz |
| 1000 ohm, 10 tails, 150 um pair | 0.39 V | 0.80 % | 4.4 GHz |
| 840 ohm, 8 tails, 200 um pair at L = 0.18 (chosen) | 0.37 V | 0.65 % | 3.8 GHz |

The larger swings also raised the pulse-width distortion at ss_hot (vd_out-crossover-pwd.md), which is why the swing was not pushed further. The stage-4 small-signal bandwidth now misses the 4.5 GHz budget of a linear stage (3.1 GHz at ss_cold). The limiting stage is judged on the laser-current edges instead, and rise and fall stay under 100 ps at every corner.

`signoff sim signoff/weyvcseldrive.toml imod --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0` now gives off_share_pct:

| tt | ss_cold | ss_hot | ff_hot | ff_cold |
| --- | --- | --- | --- | --- |
| 0.29 | 0.24 | 0.65 | 0.48 | 0.29 |

Over the 30 mismatch samples the share moves with the stage currents that the gain loop sets, from 0.18 to 0.52 % at tt and from 0.34 to 0.65 % at ss_hot.

The loads are now 880 ohm units, which win back the off-side share that the wider OUTP device of the output pair costs (note pwd-ss-hot-mismatch, attempt 4). `signoff sim signoff/weyvcseldrive.toml imod --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0` then gives off_share_pct:

| tt | ss_cold | ss_hot | ff_hot | ff_cold |
| --- | --- | --- | --- | --- |
| 0.43 | 0.31 | 0.77 | 0.85 | 0.39 |


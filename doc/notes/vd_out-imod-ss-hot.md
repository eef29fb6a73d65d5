# vd_out: high-range maximum short at ss 85C in the whole driver

## Symptom

`signoff sim signoff/weyvcseldrive.toml imod` with the current leaves gives the following (pin_mean_mv 0.23 to 0.26 mV throughout):

| corner | high_min_ma | high_max_ma | low_min_ma | low_max_ma |
| --- | --- | --- | --- | --- |
| tt | 5.57 | 8.48 | 2.80 | 4.29 |
| ss_cold | 5.47 | 8.36 | 2.74 | 4.21 |
| ss_hot | 5.08 | 7.38 | 2.64 | 3.99 |
| ff_hot | 5.50 | 8.14 | 2.81 | 4.28 |

At ss_hot the high-range maximum misses 8.0 mA and the low-range maximum misses 4.0 mA. The block harness with a 0.40 V input swing gives 8.44 mA and 4.29 mA at the same corner.

## Cause

The stage-4 outputs that drive the pair have less swing than vd_out was sized for. Probing the tool's ss_hot deck (RANGE = 1, MOD = 7) shows the following settled levels:

| corner | high gate | low gate | swing | off-side current |
| --- | --- | --- | --- | --- |
| tt | 1.718 V | 1.375 V | 0.34 V | 0.7 % |
| ss_cold | 1.685 V | 1.353 V | 0.33 V | 0.3 % |
| ss_hot | 1.482 V | 1.226 V | 0.26 V | 5.5 % |
| ff_hot | 1.663 V | 1.366 V | 0.30 V | 3.2 % |

At ss_hot the high gate is 0.23 V below VDD and the swing is 0.26 V, so stage 4 is not fully switched. The off side of the output pair keeps 0.45 mA, which is taken twice from the modulation current. The low common mode also pulls the tail node down to 0.46 V, leaving the mirrors 0.40 V of drain voltage, so the tail itself drops to 8.29 mA.

## Fix

This has to be fixed ahead of vd_out. Stage 4 must reach at least 0.40 V of single-ended swing with its high output near VDD at every corner. A pair wide enough to switch 99 % at 0.26 V would need several times the present 150 um per side and would slow stage 4 further. The block meets its targets at every corner once the input swing is 0.40 V.

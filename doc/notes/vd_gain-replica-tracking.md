# vd_gain: replica reads low against the stages at cold corners

## Symptom
At ff_cold the stages ran at 1.67 to 1.80 (geometric mean 1.744) while the replica read 1.626. At tt the two differed by 2%, at ss_hot by 0.4% (`signoff sim signoff/weyvcseldrive.toml loops --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0`, run build/h2/base5).

## Cause
The replica measures a large-signal gain with a fixed 80 mV input, and the stage gain is a small-signal figure. At ff_cold the stages run near gm/ID 17, so 80 mV compresses the replica pair by about 7%. At ss_hot they run near gm/ID 7.5, where the same input compresses it by about 1%. The loop holds the compressed gain at the target, so the stages drift up as the corner gets colder. The replica input common mode (0.12 V under VDD) also did not follow the stages' output common mode (0.12 to 0.24 V under VDD).

## Fix
The reference string is now driven by a copy of the unit tail (one 10 um finger, a quarter of the unit current) instead of a fixed 100 uA from NBREF, and its units are 80 ohm. The replica input is then a quarter of the stage swing at every corner. Because the swing is 2 * 1.65 / (gm/ID), the input is always the same share of the pair's linear range, and the compression changes much less between corners. The input common mode follows the swing too and sits within about 40 mV of the stages' common mode. The ratio does not depend on the string current. It is now 12.75/8, which sets the stages near 1.65.

| Corner | Stages 1 to 4 over replica, before | Stages 1 to 3 over replica, after |
|---|---|---|
| tt | 1.019 | 1.025 |
| ss_cold | 1.036 | 1.017 |
| ss_hot | 1.004 | 1.022 |
| ff_hot | 1.028 | 1.037 |
| ff_cold | 1.073 | 1.040 |

Stages 1 to 3 now give 1.625 to 1.663 over the corners and 1.571 to 1.724 over the 30 mismatch samples at ff_cold (build/h2/v3loops, build/h2/v3mm). The residual rise at ff_cold comes from the shape of the compression, which is closer to tanh near weak inversion than the square law elsewhere. A smaller input would shrink it, but it would raise the replica offset as a share of the input, and that offset already sets most of the mismatch spread.

Stage 4 now has its own load and tail ratio, so the stage gain over all four stages no longer measures the replica's target. The loops bench prints unit_stage_gain, the geometric mean of stages 1 to 3, for that.

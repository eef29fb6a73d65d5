# Pulse-width distortion over mismatch at ss_hot

## Symptom

The project row pwd_worst_corner runs pattern16 over the 30 fixed-seed samples at ss_hot, with vd_stage4 and vd_out extracted. In `signoff run signoff/weyvcseldrive.toml` three samples missed the 15 ps limit, the worst at 16.0 ps, and the samples spread from 3.8 to 16.0 ps. With nominal devices ss_hot gives 11.6 ps, tt 8.4 ps, and the 30 samples at tt stay between 2.9 and 11.7 ps, inside the locked pwd row.

## Cause

Two parts add at this corner. The systematic part is the largest of the five corners: the tail node dips at each crossover and the pair sits at L = 0.18 with the OUTP drain lower than OUTN by the bias current (vd_out-crossover-pwd.md), and the extracted cores add about 2 ps to the schematic's 9.3 ps. The random part comes from the stage offsets, which the offset loop divides by one plus its loop gain, and that gain is lowest here (6.9 against 8.9 at tt).

## Fix

None yet. The row stands in signoff/pending with its best figure. The levers are a higher offset-loop gain at the hot corners, without more load on the stage-1 outputs, and a smaller systematic part from the output stage.

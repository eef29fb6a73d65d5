# vd_out: output pair too narrow to switch fully

## Symptom

With the output pair at 80 um per side (160 um of gate in all, inside the budget set for the stage-4 load), the off side of the pair kept 2.3 % of the 8.6 mA tail at tt for a 0.40 V single-ended input swing. At 100 um per side it still kept 2.1 % at ss 1.71 V 85C. The requirement is 1 % or less at every corner (block-level harness deck with an ideal 88 ohm driver, high range, MOD = 7).

## Cause

At 8.6 mA the pair runs at 86 to 107 uA/um, so the on device needs about 1.0 V of VGS. The off gate is then only 0.6 V above the tail node, which is close to threshold with 0.6 V of source-body bias. Above 27C the subthreshold slope is near 100 mV/decade, and 0.40 V is not enough to push the off device two decades down from that density.

## Fix

The pair is 150 um per side at L = 0.15 um (nf = 30), which puts the density at 57 uA/um. The harness shows the following off-side share at MOD = 7, high range, 0.40 V swing:

| corner | off side |
| --- | --- |
| tt 1.8 V 27C | 0.17 % |
| ss 1.71 V -40C | 0.04 % |
| ss 1.71 V 85C | 0.49 % |
| ff 1.89 V 85C | 0.54 % |

The cost is gate load. The pair presents 91 to 99 fF to each stage-4 output at 1 GHz (harness AC run, `cap.py`), against roughly 60 fF for the 80 um pair, so the total gate width is 300 um instead of the 150 to 200 um first planned. With the 88 ohm stage-4 load this adds about 4 ps to the time constant of that node. The pad capacitance with the pair off stays at 142 fF at tt and 161 fF at ss 85C.

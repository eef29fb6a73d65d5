# vd_out: modulation-current spread over mismatch

## Symptom

Over the 30 mismatch samples at tt the four range ends of the first circuit spread by about 3 % sigma each, and high_min, high_max and low_min each crossed their limits in some samples (Review of the first circuit, row 8).

## Cause

NBOUT reached the tail through three small mirrors (a 9 um^2 copy of the master, a 21 um^2 PMOS diode into a 49 um^2 PMOS mirror, and a 5 um^2 NBOUT diode) and then about 1:93 into the tail mirrors. With the kit's threshold mismatch of 3.4 mV um for the nfet and 5.9 mV um for the pfet, each of them adds 0.8 to 1.8 % at its gm/ID. The tail mirrors were also 8 % over their ratio, fitted to their drain voltage at one operating point.

The master finger itself sets a floor. Its 7 fingers of 3 um at L = 1 give 0.73 % sigma at gm/ID 9.9, and that error is shared by the bias DAC.

## Fix

The tail mirrors copy the master directly. nbout is now the master mirror gate in vd_bias, and each tail unit is one 3 um finger at L = 1 over one 1.5 um switch finger, the same two devices as a master finger and its switch, so a unit carries 1/7 of IREF with no width correction. The MOD switch moved under the mirror source for this, and the RANGE switch stayed in the drain at a third of the width. An LSB is 16 units and the base 194, a span of 12.1 to 19.1 LSB, wider than the first 13 to 20, which centres both ranges over the corners.

`signoff sim signoff/weyvcseldrive.toml imod --corner CORNER --samples 30`, sigma over mean:

| corner | high_min | high_max | low_min | low_max |
| --- | --- | --- | --- | --- |
| tt | 0.84 % | 0.88 % | 0.82 % | 0.85 % |
| ss_hot | 0.66 % | 0.68 % | 0.62 % | 0.64 % |
| ff_hot | 0.82 % | 0.88 % | 0.80 % | 0.83 % |
| ff_cold | 0.85 % | 0.86 % | 0.84 % | 0.82 % |

The part above the master's 0.73 % comes mostly from the off-side share of the pair, which follows the stage currents that the gain loop sets.

The ends at `--samples 0` and the extremes of the 30 samples at the corner where each end is tightest:

| end | limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | tightest | 30 samples there |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| high_min_ma | <= 6.0 | 5.551 | 5.533 | 5.531 | 5.591 | 5.529 | ff_hot | 5.697 |
| high_max_ma | >= 8.0 | 8.624 | 8.620 | 8.490 | 8.617 | 8.620 | ss_hot | 8.450 |
| low_min_ma | <= 3.0 | 2.795 | 2.784 | 2.799 | 2.821 | 2.780 | ff_hot | 2.878 |
| low_max_ma | >= 4.0 | 4.379 | 4.367 | 4.366 | 4.404 | 4.363 | ff_cold | 4.299 |

The imod transient starts from the balanced operating point, so the first edge moves the mirror drains by about 12 mV, and their overlap kicks nbout by about 0.7 mV for longer than the run. While nbout hung on its own 10 kOhm branch this read the ends 0.7 % high. With nbout on the master net the kick is shared with the DAC gates and mostly gone, and the figures above are within about 0.3 % of the settled currents.

# vd_out: modulation-current spread over mismatch

## Symptom

Over the 30 mismatch samples at tt the four range ends of the first circuit spread by about 3 % sigma each, and high_min, high_max and low_min each crossed their limits in some samples (Review of the first circuit, row 8).

## Cause

NBOUT reached the tail through three small mirrors (a 9 um^2 copy of the master, a 21 um^2 PMOS diode into a 49 um^2 PMOS mirror, and a 5 um^2 NBOUT diode) and then about 1:93 into the tail mirrors. With the kit's threshold mismatch of 3.4 mV um for the nfet and 5.9 mV um for the pfet, each of them adds 0.8 to 1.8 % at its gm/ID. The tail mirrors were also 8 % over their ratio, fitted to their drain voltage at one operating point.

The master finger itself sets a floor. Its 7 fingers of 3 um at L = 1 give 0.73 % sigma at gm/ID 9.9, and that error is shared by the bias DAC.

## Fix

The first fix let the tail mirrors copy the master finger in vd_bias directly, one 3 um unit per master finger. That unit was later replaced, because an extracted vd_out held about 1,500 fingers and its 3 um fingers fell in a narrower model bin than the schematic master (vd_out-extracted-speed-and-bins.md).

The tail now copies a reference inside vd_out, a cascoded diode of four 24 um x 1 um fingers built like a tail segment. vd_bias feeds it 457.1 uA from a cascoded copy of 32 master fingers through a 1:1 PMOS mirror of 2560 um x 1 um per side. Only the master's 7 fingers are small, so the master sets most of the spread and the path to the tail adds little.

`signoff sim signoff/weyvcseldrive.toml imod --corner tt --samples 30`, 29 of the 30 samples:

| end | limit | mean | sigma over mean | least | greatest |
| --- | --- | --- | --- | --- | --- |
| high_min_ma | <= 6.0 | 5.538 | 0.87 % | 5.458 | 5.632 |
| high_max_ma | >= 8.0 | 8.635 | 0.86 % | 8.511 | 8.779 |
| low_min_ma | <= 3.0 | 2.779 | 0.88 % | 2.734 | 2.823 |
| low_max_ma | >= 4.0 | 4.373 | 0.88 % | 4.304 | 4.449 |

The ends at `--samples 0`:

| end | tt | ss_cold | ss_hot | ff_hot | ff_cold |
| --- | --- | --- | --- | --- | --- |
| high_min_ma | 5.532 | 5.477 | 5.554 | 5.609 | 5.483 |
| high_max_ma | 8.631 | 8.571 | 8.577 | 8.693 | 8.573 |
| low_min_ma | 2.776 | 2.749 | 2.791 | 2.816 | 2.754 |
| low_max_ma | 4.369 | 4.333 | 4.377 | 4.420 | 4.341 |

The tightest ends are high_min and low_min at ff_hot and high_max and low_max at ss_cold. With 3 sigma at 0.9 % each keeps about 3 % to its limit. The first 8 samples at ff_hot gave 0.94 to 1.00 % sigma, with high_min at most 5.690 mA and low_min at most 2.856 mA.

The copy and the reference were later doubled, to 64 master fingers and eight tail fingers at 914.3 uA, to bring the imod sigma further under its 1% row (imod-sigma-reference).

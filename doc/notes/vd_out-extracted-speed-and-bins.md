# vd_out: extracted core too slow, and its fingers in the wrong model bin

## Symptom

With vd_out drawn and extracted, `signoff sim` of pattern16 at tt took 134 s against 4.5 s on the schematic, and still 121 s with every extracted capacitor removed. The whole configuration would need about 10 CPU-hours in CI.

A small op deck also showed that one extracted 3 um x 1 um finger carried 5.68 uA where the schematic device W = 21, nf = 7 carried 5.96 uA per finger at the same bias, 4.7 % less.

## Cause

Magic extracts every finger as its own instance. The tail was built from 3 um mirror units over 1.5 um switch fingers that copied the master in vd_bias directly, so the extracted vd_out held about 1,500 transistors. The run time follows the device count, not the parasitics.

ngspice picks the kit's nfet bin from the total width of an instance, while BSIM4 evaluates the model at W/nf. The schematic device of 21 um uses the wide bin (model.5), but the extracted 3 um finger falls in model.29. An extracted tail copying a schematic master is therefore off by about 5 %.

## Fix

Every finger whose ratio matters is now 7 um or wider, so one finger and the multi-finger device share the widest bin, and no current ratio crosses between the extracted core and a schematic block.

- vd_out holds its own reference, a cascoded diode of four 24 um x 1 um fingers over 12 um switch fingers, drawn from the same units as the tail. The tail ratio is set inside the extracted core alone.
- Every tail finger is 24 um x 1 um (114.3 uA, eight master fingers' worth). An LSB is two fingers and the base 24, which leaves each range end about 8.6 % inside its limit.
- The output pair is drawn in 10 um fingers and the tail cascode in 10 um fingers.
- vd_bias feeds 457.1 uA into nbout from a cascoded copy of 32 master fingers and a 1:1 PMOS mirror of 2560 um x 1 um per side. The mirror gate of the master is an internal net again (nbias).

The extracted vd_out now holds about 280 transistors. The PMOS mirror is 1 um long because at L = 4 its diode needed a VSG of 1.44 V at tt, which put the drain of xcascode_out at 0.36 V, below the master drain, and the reference came out 2 % low (an op deck of the whole driver at tt, range 1 and MOD = 7).

## Extracted against schematic

| run | high_min_ma | high_max_ma | low_min_ma | low_max_ma | off_share_pct | wall time |
| --- | --- | --- | --- | --- | --- | --- |
| imod tt, schematic | 5.532 | 8.631 | 2.776 | 4.369 | 0.345 | 15 s |
| imod tt, vd_out and vd_stage4 extracted | 5.536 | 8.634 | 2.777 | 4.370 | 0.343 | 83 s |

The ends agree within 0.1 %, so the bin offset is gone. The run time is not yet solved. pattern16 at tt took 263 s with both cores extracted (bit_errors 0, pwd_ps 8.7, rise 79.5 ps, fall 99.9 ps), and 224 s in a second run, against about 9 s on the schematic. With 280 transistors left, the 369 extracted capacitors of vd_out and the extracted vd_stage4 are the next suspects.

## Commands

```
signoff sim signoff/weyvcseldrive.toml imod --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0
signoff sim signoff/weyvcseldrive.toml imod --corner tt --samples 30
make layout
signoff sim MAIN imod --corner tt --samples 0 -j 1
```

MAIN is the main configuration with `layout = "build/gds/vd_out.gds"` in the vd_out `[[cell]]` entry.

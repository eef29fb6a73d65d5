# Pulse-width distortion at the bottom of the low range

## Symptom

Every PWD row ran at RANGE = 1, MOD = 7. At RANGE = 0, MOD = 1 (3.0 mA), `signoff sim signoff/weyvcseldrive.toml pattern16 --corner tt --samples 0 --at range=0 --at mod=1` on commit aac3899 gave 23.2 ps against the specification's 15 ps, with no bit error. The same bench gave 28.6 ps at ss_hot and 15.8 ps at ff_cold. The laser current rose in 53 ps and fell in 117 ps at tt, so the ones were short.

## Cause

The output pair was one device pair of 240 um and 200 um on one tail node, sized for the 8.7 mA of the high range. At each crossover the tail node dips and its capacitance takes current from the pair, which delays the OUTP turn-on and advances its turn-off (vd_out-crossover-pwd, pwd-ss-hot-mismatch). Both parts of that charge grow as the current falls. The capacitance belongs to the pair and the cascode and does not shrink with the tail, and at a lower current density the pair's VGS changes less between half and full current, so the node dips further. The 20 % width skew that cancels the effect at 8.7 mA acts like a smaller offset at the lower density.

A run with the schematic pair and cascode at half width (one pair's share), with the low range alone on it, gave 3.2 ps at tt against 12.4 ps for the full pair (both runs on the schematic, `--schematic`), which confirmed that the density of the pair sets the effect.

PWD at ss_hot fell steadily with MOD in both ranges, since the current of each range runs from 24 to 38 units of the tail. With the pair split as below and the old 1.2 width ratio, MOD = 0 to 7 gave 10.8 to 4.2 ps in the low range and 13.8 to 5.5 ps in the high range (`--corner ss_hot --at range=0,1 --at mod=0,2,3,4,5,6,7` and the MOD = 1 run, cores extracted).

## Fix

Each range copy of the tail now drives its own pair through its own cascode, tail node and stack node. The low copy (always on) and the high copy (on with RANGE) each carry 2.74 to 4.34 mA, so the pair runs at the same density in both ranges and the low range no longer runs on devices sized for twice its current. The pair of each copy is 16 OUTP and 12 OUTN fingers of 8.335 um at L = 0.18, common-centroid with a dummy at each end, and each cascode is 15 fingers of 10 um at 29 uA/um at its range maximum, the density of the reference cascode. The low copy is drawn left of the centre line and the high copy right, each pair straight over its cascode, with split met3 planes for the two stack nodes and the two tail nodes.

The OUTP share went from 1.2 to 1.33 times OUTN at the same OUTN width, so that the skew also covers the lower density at the bottom of each range. The off-side share bounds it, because a wider OUTP leaks more in the zero state. Each step below was made by editing the widths in a scratch copy of the extracted netlist of the split pair and running pattern16 and the imod off-side share again.

| attempt | pair of each copy, OUTP / OUTN | PWD ss_hot, RANGE = 0, MOD = 1 | PWD ss_hot, RANGE = 1, MOD = 2 | PWD ff_cold, RANGE = 1, MOD = 7 | off-side share ff_hot |
| --- | --- | --- | --- | --- | --- |
| 1, split pair | 120 / 100 um | 9.5 ps | 10.6 ps | 0.7 ps | 0.85 % |
| 2 | 130 / 97 um | 5.1 ps | 6.4 ps | 4.0 ps | 1.00 % |
| 3 | 130 / 100 um | 6.3 ps | 7.7 ps | 2.6 ps | 0.92 % |
| 4, drawn | 133.4 / 100 um | 5.3 ps | 6.7 ps | 3.7 ps | 0.94 % |

A ratio of 1.4 on the low copy alone gave 3.7 ps at ss_hot but a 0.99 % off-side share in the low range at ff_hot, and 14 against 10 fingers has no common-centroid order, so it was not kept.

## Result

The drawn cores pass DRC and LVS (`signoff run signoff/vd_out.toml --only drc,lvs`), and the planted missing contact, now in the low-range pair, still fails LVS. On the extracted cores with nominal devices (`signoff sim signoff/weyvcseldrive.toml pattern16 --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 --at range=0,1 --at mod=1,2,7`):

| PWD | tt | ss_cold | ss_hot | ff_hot | ff_cold |
| --- | --- | --- | --- | --- | --- |
| RANGE = 0, MOD = 1 | 2.0 ps | 1.6 ps | 5.4 ps | 2.6 ps | 0.2 ps |
| RANGE = 0, MOD = 2 | 0.8 ps | 0.5 ps | 4.1 ps | 1.5 ps | 1.2 ps |
| RANGE = 0, MOD = 7 | 3.9 ps | 3.9 ps | 0.6 ps | 3.1 ps | 4.9 ps |
| RANGE = 1, MOD = 1 | 4.5 ps | 4.0 ps | 8.4 ps | 5.1 ps | 1.7 ps |
| RANGE = 1, MOD = 2 | 2.9 ps | 2.6 ps | 6.8 ps | 3.6 ps | 0.6 ps |
| RANGE = 1, MOD = 7 | 2.7 ps | 2.6 ps | 1.1 ps | 2.0 ps | 3.8 ps |

The off-side share reads 0.35 to 0.94 % (imod, five corners) and up to 0.99 % at the crossing ff_hot_lowvdd, against 0.89 % there before (`make crossings`, doc/crossings.md), so it holds with little margin, and the imod ends move by at most 1.3 % (the low range now runs its cascode at the reference's density, so its mirror drains sit slightly lower). Rise and fall at RANGE = 1, MOD = 7 read 71 to 90 ps and 104 to 122 ps. The stage-4 bandwidth with the wider OUTP devices reads 2.07 to 3.29 GHz against 2.13 to 3.40 GHz before (`signoff sim signoff/vd_stage4.toml stage4_block` at the five corners), which no row holds, and its off-side share row reads 0.35 to 0.94 %.

Over 30 mismatch samples at ss_hot, the corner with the largest PWD (`signoff sim signoff/weyvcseldrive.toml pattern16 --corner ss_hot --samples 30 --at range=... --at mod=...`):

| setting | modulation current | samples | mean + 3 sigma |
| --- | --- | --- | --- |
| RANGE = 0, MOD = 1 | 3.0 mA | 1.1 to 11.2 ps | 12.6 ps |
| RANGE = 1, MOD = 2 | 6.4 mA | 2.0 to 13.2 ps | 14.9 ps |
| RANGE = 1, MOD = 1 | 5.98 mA | 3.5 to 15.0 ps | 16.8 ps |

RANGE = 1, MOD = 1 gives 5.96 to 6.04 mA over the corners and 5.98 mA at ss_hot, just under the specification's 6.0 mA, and one of its samples there reads 15.02 ps. The lowest high-range code inside 6.0 mA at ss_hot is MOD = 2, which holds. In attempt 1, where the high range runs two halves of the old pair at the old 1.2 ratio, RANGE = 1, MOD = 2 gave 10.6 ps at ss_hot with nominal devices, so the new ratio also helps the bottom of the high range.

The locked row pwd_low_range holds the 30 samples at tt, and the project rows pwd_low_range_corners (nominal, five corners) and pwd_low_range_3sigma (mean plus three sigma at tt) hold the same setting in every sign-off run.

In the sign-off run of commit 7462a66 (`.ci/run` in a fresh clone), pwd_low_range reads 0.003 to 5.62 ps over the 30 samples at tt, pwd_low_range_3sigma 6.79 ps and pwd_low_range_corners 0.24 to 5.38 ps. The locked pwd row reads 0.01 to 6.24 ps and pwd_worst_corner_3sigma 6.5 ps at ss_hot, against 12.2 ps with the single pair. The random-jitter estimate (stretch row rj) rose from 1.35 to 2.40 ps to 1.41 to 2.51 ps, which fits the lower stage-4 bandwidth but was not traced further.

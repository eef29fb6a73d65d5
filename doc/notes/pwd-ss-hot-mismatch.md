# Pulse-width distortion over mismatch at ss_hot

## Symptom

The project row pwd_worst_corner runs pattern16 over the 30 fixed-seed samples at ss_hot, with vd_stage4 and vd_out extracted. In `signoff run signoff/weyvcseldrive.toml` three samples missed the 15 ps limit, the worst at 16.0 ps, and the samples spread from 3.8 to 16.0 ps. With nominal devices ss_hot gave 11.6 ps, tt 8.4 ps, and the 30 samples at tt stayed between 2.9 and 11.7 ps, inside the locked pwd row.

## Cause

Two parts add at this corner.

- The systematic part is the largest of the five corners (7.7 ps at ff_hot to 11.5 ps at ss_hot, every corner with the rising laser crossing late). The tail node dips at each crossover and the common dip of the tail current shortens the OUTP pulse (vd_out-crossover-pwd). Running pattern16 at ss_hot with BIAS = 0, 3 and 7 gave 10.7, 11.0 and 11.5 ps, so the IBIAS drop on OUTP adds only about 1 ps of it.
- The random part is the residual offset at the stage-4 output. The 16-bit run is far shorter than the offset loop, so the loop acts on the operating point with balanced inputs and leaves the stage offsets divided by one plus its loop gain, 6.9 at ss_hot. Two samples written out with every stage output (sample 20 at 16.0 ps, sample 9 at 3.8 ps) had 6.9 mV and +17.1 mV of static offset at stage 4. Between them the stage-4 PWD moved by 10.4 ps and the laser PWD by 13.5 ps, about 0.4 ps per millivolt at stage 4.

## Attempts

| attempt | change | ss_hot, 30 samples | mean + 3 sigma |
| --- | --- | --- | --- |
| first run | injection pair 20 um x 0.25 um, loop gain 6.9 | 3.8 to 16.0 ps, 3 misses | |
| 1 | injection pair 40 um x 0.5 um, four times the gate area | 4.6 to 16.1 ps, 4 misses | |
| 2 | error amplifier in vd_ocl ahead of the injection pair, loop gain 29 at ss_hot | 10.2 to 14.5 ps, no miss | 15.6 ps |
| 3 | error-amplifier pair 40 um x 2 um instead of 20 um x 1 um, four times the gate area | 10.2 to 14.4 ps, no miss | 15.3 ps |
| 4 | OUTP pair device 240 um against 200 um on OUTN, stage-4 load units 880 ohm instead of 840 | 2.7 to 9.0 ps, no miss | 10.2 ps |

Each line is `signoff sim signoff/weyvcseldrive.toml pattern16 --corner ss_hot --samples 30` with the cores extracted. The first attempt showed that the injection pair's own offset is not the main part. Between the second and third attempts the injection pair was also run at twice its current and width (0.9 mA, 40 um), for a loop gain of 56 at ss_hot, but the extra output conductance on the stage-1 loads cut the stage-1 gain from 1.58 to 1.47 and brought stage_gain to 1.575 at ss_cold, 0.5% inside its limit, so that change was not kept. The error amplifier runs in weak inversion at 10 uA a side into 30 kohm loads, a gain near 6. Its outputs carry 1 pF each, because without them the Cgd of the injection drains moved the gates and cut the stage-1 gain by 4%. The filter resistors went from 100 to 825 kohm, so the loop still crosses over below 1 MHz at its highest-gain corner (0.91 MHz and 77.8 degrees of phase margin at ff_cold, `signoff sim signoff/weyvcseldrive.toml loops`).

## Attempt 4: the systematic part

We wrote the drain currents of the output pair, the tail node and the stage-4 outputs out of a scratch copy of the deck of `signoff sim signoff/weyvcseldrive.toml pattern16 --corner ss_hot --samples 0` (cores extracted, nominal devices). The stage-4 difference itself has 0.1 ps of PWD, and the OUTP drain current already has all of the laser's:

| pads | laser current | OUTP drain current | OUTP drain current 20-80 rise, fall |
| --- | --- | --- | --- |
| board of the bench | 11.7 ps | 11.8 ps | 72 ps, 98 ps |
| both forced to VDD | 9.2 ps | 9.5 ps | 64 ps, 94 ps |
| forced to their means, OUTP 0.25 V and OUTN 0.115 V under VDD | 11.2 ps | 11.5 ps | 66 ps, 93 ps |

About 2 ps come from OUTP sitting lower than OUTN (the DIBL offset of the pair), and the rest is there with equal drains. At each crossover the sum of the two drain currents falls from 8.6 to 7.3 mA and then overshoots to 9.2 mA, while the tail node dips by 80 mV (0.58 to 0.50 V) and recovers. The dip lags the stage-4 crossing, so at the crossing the tail capacitance still takes current from the pair and the OUTP device carries less than half the tail. A rising OUTP current therefore starts late and ends fast, and a falling one starts early and ends slowly. The unequal edge rates and the late rising crossing have this one cause.

The cause cannot be sized away. With the pads at their means, 0.5 pF more on the tail node raised the PWD from 11.2 to 16.4 ps, about 10 ps per pF, so the tail acts as about 1.1 pF. Only 0.17 pF of it is extracted wiring, and the rest is the gate-source and source capacitance of the pair and the cascode drain, which the switching and the headroom fix. A 1 pF capacitor on the stage-4 tail, meant to raise the stage-4 crossing point, moved the PWD by only 0.3 ps.

A fixed crossing offset behind the loop's sense point works instead. A 20 mV source between stage 4 and the OUTP gate cut the PWD to 1.7 ps, but a voltage offset at the pair gates takes the same voltage off the drive of one data state, whose off-side share already read 0.87 % (ss_hot) and 0.91 % (ff_hot). A width ratio costs less. At the crossing the pair is in strong inversion, where 20 % more width on OUTP acts like about 20 mV, while in the off state it raises the OUTP leakage only in proportion to its width. Longer stage-4 loads then win the share back. Because the ratio acts on the pair currents and not through the loop's average, it does not depend on the data's transition density, and it moves the crossing by a similar time at every corner.

| change, scratch copies of the extracted decks | PWD ss_hot | PWD tt | PWD ff_cold | off side ss_hot | off side ff_hot |
| --- | --- | --- | --- | --- | --- |
| none | 11.7 ps | 8.4 ps | 7.9 ps | 0.87 % | 0.91 % |
| OUTP device 24 fingers, OUTN 20 | 3.9 ps | 0.7 ps | 0.2 ps | 1.04 % | 1.09 % |
| same, stage-4 loads 4 % longer | 4.9 ps | 1.2 ps | 0.5 ps | 0.83 % | 0.90 % |
| same, loads 880 ohm (chosen) | 5.2 ps | 1.3 ps | 0.6 ps | 0.77 % | 0.85 % |
| same, loads 6 % longer | 5.4 ps | 1.4 ps | 0.6 ps | 0.74 % | 0.82 % |

The PWD columns are pattern16 and the off-side columns the imod bench, each from the decks of `signoff sim ... --samples 0` at that corner with the edits made in the extracted netlist. The chosen sizes are drawn (xpairp 240 um in 24 fingers, xpairn 200 um in 20, mirrored about the centre of the pair row, and stage-4 load units at l = 23.1 um), and DRC and LVS are clean for both cores (`signoff run signoff/vd_out.toml --only drc,lvs`, the same for vd_stage4). On the extracted cores `signoff sim signoff/weyvcseldrive.toml pattern16 --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0` gives:

| | tt | ss_cold | ss_hot | ff_hot | ff_cold |
| --- | --- | --- | --- | --- | --- |
| PWD | 1.39 ps | 2.03 ps | 5.34 ps | 1.59 ps | 0.59 ps |
| rise | 81.2 ps | 90.1 ps | 81.2 ps | 72.3 ps | 87.0 ps |
| fall | 109.5 ps | 116.5 ps | 113.8 ps | 100.5 ps | 109.2 ps |

The rising crossing is still the late one at every corner. `signoff sim signoff/weyvcseldrive.toml pattern16 --corner ss_hot --samples 30` then gave 2.67 to 8.99 ps, a mean of 5.81 ps and a sigma of 1.46 ps, so the mean plus three sigma is 10.2 ps. At tt (`--corner tt --samples 30`) the samples run from 0.07 to 3.32 ps.

The other figures that the change moves, all on the extracted cores with nominal devices unless noted:

- PRBS7 DJ falls from 7.9 to 12.2 ps to 1.5 to 5.8 ps, with the eye at 97.2 to 98.1 % (`signoff sim signoff/weyvcseldrive.toml prbs7 --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0`).
- The off-side share reads 0.31 to 0.85 % (imod), against 0.39 to 0.91 % before.
- The offset loop crosses over at 823 kHz at ff_cold instead of 793 kHz, because stage 4 has more gain (loops bench). Over the 30 samples at ff_cold it reaches 958 kHz against the 1 MHz of row ocl_corner_mismatch (`signoff sim signoff/weyvcseldrive.toml loops --corner ff_cold --samples 30`), against 885 kHz on the draw before.
- The laser swing at ff_cold with the 3.3 V anode moves from 28.2 to 24.2 % under its split, still outside the row (vcsel bench, five corners).
- The random-jitter estimate rises by about 10 % at every corner, to 1.36 to 2.37 ps, now over the 2 ps of the stretch row at ss_cold (2.14 ps) as well as at ff_cold (`signoff sim signoff/weyvcseldrive.toml rj --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0`). We did not separate how much of it is the lower stage-4 bandwidth.
- The imod spread rows miss on the fresh draw that the new netlist gives, which note imod-sigma-reference shows to be the draw and not the pair.

## State

Before attempt 4 the sign-off run of commit b80e89f read 16.58 ps (mean 12.2 ps, sigma 1.46 ps). The row pwd_worst_corner_3sigma now holds at 10.2 ps against 15 ps on the 30-sample run of attempt 4, and its line is out of signoff/pending. The sigma is the same as before (1.46 ps), so the random part described above is still there. It now has the room that the systematic part gave up. The stage offsets still reach stage 4 divided by a loop gain of 29, and a second gain stage in the error amplifier would cut that part further at the cost of a larger filter.

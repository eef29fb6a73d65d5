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

Each line is `signoff sim signoff/weyvcseldrive.toml pattern16 --corner ss_hot --samples 30` with the cores extracted. The first attempt showed that the injection pair's own offset is not the main part. Between the second and third attempts the injection pair was also run at twice its current and width (0.9 mA, 40 um), for a loop gain of 56 at ss_hot, but the extra output conductance on the stage-1 loads cut the stage-1 gain from 1.58 to 1.47 and brought stage_gain to 1.575 at ss_cold, 0.5% inside its limit, so that change was not kept. The error amplifier runs in weak inversion at 10 uA a side into 30 kohm loads, a gain near 6. Its outputs carry 1 pF each, because without them the Cgd of the injection drains moved the gates and cut the stage-1 gain by 4%. The filter resistors went from 100 to 825 kohm, so the loop still crosses over below 1 MHz at its highest-gain corner (0.91 MHz and 77.8 degrees of phase margin at ff_cold, `signoff sim signoff/weyvcseldrive.toml loops`).

## State

The last attempt left pwd_worst_corner holding at ss_hot (10.2 to 14.4 ps in the whole sign-off run of the third attempt). Since then the filter went to 950 kohm, and the vd_bias copy and the vd_out reference doubled (imod-sigma-reference), which gives a fresh draw of samples. `signoff sim signoff/weyvcseldrive.toml pattern16 --corner ss_hot --samples 30` then gave 9.1 to 14.8 ps, a mean of 11.9 ps and a sigma of 1.47 ps, so every sample still holds. The two draws put the sigma between 1.0 and 1.5 ps. The project row pwd_worst_corner_3sigma, the mean plus three sigma at ss_hot against the same 15 ps, reads 16.3 ps on the last draw and stands in signoff/pending after three attempts. Two parts are left.

- The stage offsets still reach stage 4 divided by a loop gain of 29, about 0.8 ps of the sigma. A second gain stage in the error amplifier would divide them further, but its pole and the filter would then need about 2 Mohm per side to keep 60 degrees of phase margin at ff_cold.
- The systematic part of the output stage, 11.6 ps at ss_hot. With the pads forced, the pair current alone already shows 4.3 ps of it, with its rising 50% point 4.4 ps late against the stage-4 crossing and its falling one on time, and a 57 ps rise against an 80 ps fall. Neither cure below was simulated. A deliberate width offset in the pair would cancel the mean, but by hand it needs about 25% more width on one side, which raises that side's off-state current by the same ratio where the off-side share already reads 0.87 to 0.91% at the hot corners. An offset inside the loop would move with the data's transition density once the loop averages real data.

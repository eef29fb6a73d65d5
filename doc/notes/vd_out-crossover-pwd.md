# vd_out: pulse-width distortion from a fully switched pair

## Symptom

Once stage 4 limited and the new tail was in place, `signoff sim signoff/weyvcseldrive.toml pattern16 --corner tt --samples 0` gave pwd_ps 12.2 against 7.2 with the first circuit's output stage. After the first fixes tt was back at 8.1 ps, but ss_hot gave 14.0 and ff_cold 10.3, against 7.8 and 8.6 ps with the first output stage.

## Cause

Three effects add up, all found by writing out the tail node, the stack node and the drain currents of the pair and the cascode in the pattern16 deck.

- At each crossover both pair devices carry half the tail with their gates at the crossing point, so the tail node falls by half the swing less the VGS step, about 90 mV for a 0.40 V swing. Through the cascode overlap this moved vcas, and the stack node with its range switches followed, so the cascode current dipped by up to 0.55 mA at tt.
- At ss_hot the low stage-4 common mode put the tail node at 0.45 V at the dip while the stack sat at 0.32 V. The 150 um cascode went into triode there and its current dipped by 1.2 mA.
- IBIAS shares the OUTP pad, so the OUTP drain sits 0.175 V below the OUTN drain. At L = 0.15 the DIBL of the pair turns that into an offset of the drain-current crossing, and the difference of the two drain currents alone had 8.4 ps of distortion at ff_cold while the stage-4 difference had 0.5 ps.

A common dip of the tail current delays the OUTP turn-on and advances its turn-off, and the DIBL offset acts in the same direction, so both shorten the OUTP pulse.

## Fix

| change | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| first limiting version: 150 um pair, 928 ohm stage-4 loads, 300 um cascode, stack at 0.48 V | 12.2 | | |
| stack 90 mV lower | 10.4 | | |
| 150 um cascode, vcas decap 40 x 40 um instead of 20 x 20, range switches at a third of the width | 8.1 | 14.0 | 10.3 |
| pair 200 um, stage-4 loads 840 ohm | 8.0 | 11.0 | 10.7 |
| cascode 300 um, stack 25 mV lower | 8.1 | 9.1 | 10.8 |
| pair at L = 0.18, stack 25 mV lower again | 6.4 | 9.1 | 6.2 |

Each line is pattern16 with `--samples 0`, in ps. A cascode at L = 0.25 or 0.35 did not help, and neither did a narrower one. The tail cascode is now 300 um at L = 0.15, its bias decap 40 x 40 um, and the pair 200 um at L = 0.18. The mirror drains sit near 0.32 V at tt and 0.27 V at ss_hot (high range, MOD = 7, inputs balanced), which leaves the cascode its headroom at ss_hot. The tail reference in vd_out is built like a segment and sits on the same vcas, so its drain follows the tail drains.

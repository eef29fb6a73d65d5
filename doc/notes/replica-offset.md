# vd_gain: replica and amplifier offsets move the gain of every stage

## Symptom
Over the 30 mismatch samples at tt the stage gain spread from 1.57 to 1.79 (loops bench, row stage_gain_mismatch), against 1.65 within 5%. Every stage follows the replica, so the whole cascade moved together.

## Cause
The kit gives nfet_01v8 a threshold sigma of about 3.4 mV/sqrt(W L) in um, raised by 42% at L = 0.15. The four-unit replica pair (48 um by 0.15 um) then has about 2.5 mV of offset, which is 3.1% of its 80 mV input. The error amplifier pair (16 um by 1 um) adds 1.2 mV, which counts twice because the passive sum halves the error, so 1.9% of the 130 mV target. A larger input would cut both, but the replica compresses more at a larger input and the compression changes over the corners.

## Fix
The replica is now sixteen units in parallel (about 8 mA, 192 um pair), and the amplifier pair is 32 um by 2 um. The NBPRE diode went from 1:20 to 1:10 of a unit tail to keep its pole above the crossover, and the first amplifier stage dropped to about 1.2 uA to hold the phase margin. The lower loop gain then left the replica at 1.55 at ff_hot, under its band, so the first-stage loads went from 150 to 400 kohm, which raises the DC gain without moving the crossover. The stage gain is now 1.60 to 1.71 over the 30 samples and 1.63 to 1.70 over the corners, the gain-loop phase margin is 68.6 deg or more, and supply power rose to 61 mW at tt (signoff run, schematic).

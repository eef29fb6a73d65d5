# Modulation current short of 8.0 mA at the hot corners

## Symptom
The high-range maximum read 7.93 mA at ss_hot and 7.99 mA at ff_hot against 8.0 mA, with 8.21 mA at tt (imod bench, schematic, all leaves at their first cut).

## Cause
With the three-finger stages the stage-4 swing is smaller than the 0.40 V that vd_out was sized for, so the off side of the output pair keeps a few percent of the tail, and at 85 C the pair needs more VGS, which pulls the tail node down to about 0.46 V where the mirrors and their two switches lose current. Two attempts did not help enough: 20% larger stage-4 loads lowered the stage-4 common mode and gave 7.84 mA at ss_hot, and switches as wide as their mirrors gave 7.98 mA at ss_hot and made the tt run fail to converge.

## Fix
Every tail mirror was made 4% wider than its ratio to NBOUT, so the nominal ends are about 5.8 and 8.9 mA. The range ends then read 5.57 to 5.73, 8.23 to 8.54, 2.85 to 2.93 and 4.33 to 4.45 mA over the four corners, each inside its limit. The real cure is more stage-4 swing or more tail headroom, and the low-range minimum is now within 0.07 mA of its 3.0 mA limit at ff_hot.

The tail cascode added later for pulse-width distortion lowered the mirror drains further, and the mirrors are now 8% wide (see pwd-tail-capacitance.md).

# vd_bias: model bin chosen by total width

## Symptom
A switch of 7 fingers of 1 um (W = 7 um, L = 0.15) stopped every run with a BSIM4 fatal parameter error in nshort_model.16.
The copy cascode, with three fingers of 1.1 um, failed the same way in nshort_model.23.

## Cause
ngspice picks the kit's model bin from the total width of the instance, while BSIM4 evaluates the equations at the finger width W/nf.
Bin 16 covers W = 5 to 7 um, and its parameters extrapolated to a 1 um finger give a negative PDIBL.
Devices that are meant to match but fall into different bins also drift apart without any error, as the copy switch did (vd_bias-copy-switch.md).

## Fix
Every matched nfet in the DAC and the master has a finger width of 1.5 um or 4.5 um and a total width above 7 um, so all of them share the wide bin of their length.
The only narrow instance left is the three-finger copy cascode, which sets no ratio.
No nfet instance exceeds 1.01 mm, the top of the widest bin. The base mirror of 280 fingers of 4.5 um is therefore two instances of 140 fingers.

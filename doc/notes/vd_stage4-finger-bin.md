# vd_stage4: extracted pair fingers that stall the transient

## Symptom

With both cores extracted in the main configuration, `signoff sim signoff/weyvcseldrive.toml pattern16 --corner tt --samples 0` took 3 min 48 s against 4.5 s on the schematic. The time step sat near 0.1 ps through the whole run. Replacing the extracted vd_stage4 by its schematic, with vd_out still extracted, brought a 0.4 ns run from 59 s to 3.5 s, so vd_out was not the cause.

## Cause

The stage-4 pair was drawn in 4 um fingers (24 a side). Magic extracts each finger as a device of W = 4 um, and ngspice picks the kit's bin from the instance width, so the drawn pair ran on the 3 to 5 um bin at L = 0.15, while the schematic (W = 96, nf = 24) runs on the widest bin. Under the sign-off tool's `ngbehavior=hsa` that narrow bin made the solver take tiny steps. Writing the same extracted fingers as W = 8, nf = 2 (widest bin, 4 um evaluated) gave the 0.4 ns run in 2.5 s.

## Fix

The stage-4 pair is drawn and written in 8 um fingers, 12 a side (six ABBA units), so one finger and the whole device share the widest bin. pattern16 and imod at tt, both cores extracted, now take 27 s together (`signoff sim signoff/weyvcseldrive.toml pattern16 imod --corner tt --samples 0 -j 2`). Every matched or switching finger in the two drawn cores is now 7 um or wider, as vd_out-extracted-speed-and-bins.md describes for vd_out.

# vd_gain: PMOS loads leave no headroom at the replica's common mode

## Symptom
The first gain loop used a differential-difference amplifier with a PMOS mirror load and a PMOS second stage. At tt the loop settled with the replica gain at 1.08 and the stage tails at half their current, and the second-stage PMOS carried 31 uA with 1.2 V of VSG.

## Cause
pfet_01v8 needs about 1.0 to 1.1 V of VSG at L = 0.5 to 1 um (gm/ID sweep, tt). The amplifier inputs sit at the replica outputs, about 0.25 V under VDD, so an NMOS pair under a PMOS mirror has its drains near 0.7 V with its gates near 1.55 V, which is triode at tt and worse at ss_cold.

## Fix
Every amplifier stage in vd_gain is an NMOS pair with res_high_po loads and a drop of 0.6 V or less. The only PMOS left is the current limiter on NBPRE, which needs just its own saturation voltage.

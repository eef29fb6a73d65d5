# vd_out: block harness read the modulation current 3 % high

## Symptom

The first `signoff sim signoff/weyvcseldrive.toml imod --corner tt` run gave 8.31 mA at the high-range maximum, while a block-level harness deck had shown 8.55 mA for the same netlist. The other three range ends were low by the same 2.5 to 3 %.

## Cause

The signoff tool runs ngspice with `ngbehavior=hsa`, the compatibility mode that the kit expects. The block harness ran without it. In the default mode the mirror fingers (5.25 um against the 5 um reference diode) mirrored about 2 % high, and a 2 % width reduction had been made to cancel that. In the hsa mode that finger effect is absent, so the reduction only made the currents low. Rerunning the same decks from the tool's run folder with `set ngbehavior=hsa` in a local .spiceinit reproduced the tool's figures to the last digit.

## Fix

The harness now runs with the same .spiceinit. The finger correction was removed and the LSB mirror was set to 21.6 um (4 fingers of 5.4 um), 1 % over the 21.4 um ratio, to make up for the mirror drains sitting about 0.15 V below the reference diode. The harness then gives, at MOD = 0 and 7 with a 0.40 V input swing:

| corner | high min | high max | low min | low max |
| --- | --- | --- | --- | --- |
| tt 1.8 V 27C | 5.60 mA | 8.56 mA | 2.82 mA | 4.32 mA |
| ss 1.71 V -40C | 5.62 mA | 8.59 mA | 2.82 mA | 4.33 mA |
| ss 1.71 V 85C | 5.55 mA | 8.44 mA | 2.80 mA | 4.29 mA |
| ff 1.89 V 85C | 5.58 mA | 8.49 mA | 2.81 mA | 4.31 mA |

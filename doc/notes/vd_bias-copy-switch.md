# vd_bias: NBREF and NBOUT currents low

## Symptom
The first copy of the master for the PMOS diode gave 82 uA on nbref and nbout at tt.
A second version, with its own three-finger switch and cascode, still gave 95.4 uA at ss_hot and 96.7 uA at ff_hot (block testbench, operating point, k = 7).

## Cause
In the first version, a 0.6 um copy cascode needed so much gate voltage that the copy mirror left saturation.
In the second, the copy switch had a different bin and density from the master switch.
The switch drop sits in series with the mirror source, and the master mirror has a gm/ID of about 10, so a 2.7 mV difference in drop moved the copy by 2.6 %.

## Fix
The copy mirror now shares the master's always-on switch, which was widened to 10 fingers.
It carries 100 + 42.9 uA, the same 14.3 uA per finger as every DAC switch, so the master also keeps the DAC switch density.
The PMOS mirrors then deliver 96.7 to 100.9 uA over the four corners.

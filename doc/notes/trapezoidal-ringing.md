# Bench run times: trapezoidal ringing under the kit's compatibility mode

## Symptom
After the sixteen-unit replica went in, the ibias bench at ss_cold took 9.5 minutes through `signoff sim`, against 4 s before. Its transient was flat, but ngspice took 17,142 steps of about 1.2 ps for each 20 ns run. The same deck without the tool's .spiceinit (which sets ngbehavior=hsa) finished all eight codes in 5.7 s. Reverting any one of three unrelated changes in vd_gain also made it fast, so the circuit itself was not at fault.

## Cause
Trapezoidal integration rings on a stiff node, and the step control then holds the step near its minimum although nothing moves. The effect depends on small details of the operating point, so it can appear or disappear with any change.

## Fix
The configuration's [spice] options add method=gear for every bench. The same one-code run then took 0.7 s, and the bias figures are unchanged to the last printed digit (0.1412% at ss_cold).

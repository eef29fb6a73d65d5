# Pulse-width distortion from the output tail node

## Symptom
The 16-bit pattern at tt gave 14.9 ps of PWD in the laser current, and 9.9 to 19.6 ps over the 30 mismatch samples, against 15 ps. The laser-current fall was 97 ps and the rise 83 ps, while the stage-4 drive was symmetric within 0.2 ps (pattern16 bench with the stage-4 difference written out).

## Cause
The difference of the two output-pair drain currents had only 4 ps of PWD, but each drain current alone had 17 ps. The sum of the two dipped by about 1 mA at every crossover, because the tail node falls by 30 mV while both devices are half on, and the tail carried about 1.7 pF: the mirror drains and the switches, which run in triode and so hang directly on the tail. A common dip delays the turn-on of OUTP and advances its turn-off, so the single-ended laser current sees it as PWD. An extra 0.5 pF on the tail raised the PWD to 18.4 ps.

## Fix
A single L = 0.15, 300 um cascode now sits between the tail node and the switch stack. It is biased by a replica at the same current density over a 4 kohm resistor, which puts the stack near 0.45 V. PWD fell to 7.4 ps at tt and 4.0 to 10.9 ps over the 30 samples. The mirror drains now sit at about 0.45 V against 0.81 V on the nbout diode, so the mirrors are 8% wide to hold the modulation current (imod at the four corners: 5.58 to 5.75, 8.12 to 8.60, 2.87 to 2.93 and 4.35 to 4.46 mA).

# vd_bias: pad swing coupled into the mirror gates

## Symptom
The first DAC had one L = 0.15 cascode for each segment, with its gate on the iref pin and no decoupling.
The block testbench (AC at the ibias pin, tt, k = 7) read an equivalent pin capacitance of 5 pF at 1 MHz, 1 pF at 100 MHz and 0.6 pF at 1 GHz.

## Cause
The cascode gate is the iref pin, which is held only by the off-chip current source and the 4.7 kOhm resistor.
The pad swing reaches that node through the overlap capacitance of about 150 um of cascode, then reaches the mirror gate through the resistor.
The mirror gate drives 70 times the master, so a few millivolts there become a large current at the pin.

## Fix
A 4 pF MIM capacitor was placed on iref and a 2 pF one on nbias, next to the 8 pF of mirror gates.
With that alone, the same run read 190 fF at 100 MHz, and the rest of the excess was found to come from the weak cascode (see vd_bias-pin-capacitance.md).

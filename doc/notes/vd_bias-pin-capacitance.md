# vd_bias: ibias pin capacitance above 100 fF

## Symptom
After the gate decoupling, the single-cascode DAC still loaded the ibias pin with 176 fF at 1 GHz (block testbench, AC at the ibias pin, tt, k = 7).
The cascode drain alone accounts for only about 40 fF of the 4 mA base segment, measured with its source held by an ideal source.

## Cause
An L = 0.15 cascode has a gm/gds of about 13, so the pin sees the capacitance of the node below it divided by only 13.
That node carried the mirror drains (840 um of L = 1 in the base segment, 0.43 fF/um of overlap alone) and the switch channels, close to 1 pF.
A denser cascode would cut its own drain capacitance, but the self-biased wide-swing reference needs the resistor drop to sit between the cascode overdrive and its threshold, so the overdrive cannot go much above 0.3 V.

## Fix
The DAC now has two cascodes.
Each segment keeps a low-overdrive L = 0.25 cascode, biased by the master, which fixes the mirror drain voltage.
One shared L = 0.25, 100 um cascode with its gate on VDD sits above them and is the only device on the pin, running at 70 uA/um at k = 7.
The switches were moved to the mirror sources, so their channel capacitance is hidden behind two cascodes.
The pin now reads 67 to 86 fF from 100 MHz to 1 GHz at all four corners, and the worst DAC error stays below 0.25 %.

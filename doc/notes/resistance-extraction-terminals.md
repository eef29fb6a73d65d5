# Resistance extraction: what remains after the redraw

## Symptom

After the wiring was sized for its current (wiring-current.md), `make resistance` still reads the output tail about 1 % low and the stage-4 tail about 3 % low with resistance, against the capacitance-only extraction (doc/resistance.md).

## Cause

The drop is at the device terminals, not in the wiring. An operating point of vd_out alone with the resistance extraction (tt, 914.3 uA into NBOUT, pads at VDD, the netlist of `make resistance`) puts every mirror source 17 mV above the drain of its own mod switch, for 114 uA a finger. The drawn path between them (contacts, met1 strap, vias, the column strap) is a few ohms. The extracted netlist joins each transistor terminal to its net at a single point of its diffusion strip, through the diffusion (120 ohm/sq in the Magic tech file) and the nearest licon contacts (185 ohm each): for one 24 um mirror finger, 171 and 68 ohm from the terminal to the strip, about 100 ohm in all. Current that in silicon crosses 0.065 um of diffusion along the whole finger is forced lengthwise through the strip instead. The same happens on every finger, so the copy and its reference mostly keep their ratio. What is left varies with where the extractor splits each strip. Before attempt 3 below, the same operating point gave:

| Segment | Mirror Vgs against the reference |
|---|---|
| base, high and low copies | -0.26 to -0.39 mV |
| bit0 | -0.34 to -0.46 mV |
| bit1 | -0.79 to -0.92 mV |
| bit2 | -1.02 to -1.14 mV |

The mirrors run in moderate inversion at 114 uA in 24 um x 1 um, and these offsets, weighted by the size of each segment, account for the 1 % of the tail.

In stage 4 the same terminals add 17 to 70 ohm to each source strip of the tail, against about 6 ohm for its row of 29 licon contacts, and the tail runs at gm/ID near 10 with a gate voltage from the schematic replica in vd_gain, which has no such resistance. Half of the stage-4 deficit is real: 185 ohm a licon over a 10 um strip that carries two fingers costs about 1.7 % of tail current at tt, and neither the device model nor the capacitance-only extraction has it.

## Attempts

1. The redraw itself (wiring-current.md) took the output tail from 37 to 47 % low to 0.9 to 1.3 % low, and the stage-4 tail from 45 to 48 % low to 2.7 to 3.2 % low.
2. Two licon columns on the stage-4 tail's source strips halve the real contact resistance, but the extraction read the tail 3.5 % low at tt instead of 3.0 %, because the point terminal then falls farther from the contacts. The single column stays.
3. A met4 plane over the switch and mirror rows of vd_out, joined to the met3 VSS plane by via3, took the switches' VSS spread from 0.3 mV to about 0.1 mV. At tt the four range ends then read 0.72 to 1.10 % low.

## What is left

The low-range maximum of vd_out at the three corners and the stage-4 tail and swing miss the 1 % of the record, and stand in signoff/pending with their figures. The levers that remain are in the circuit: a stage-4 tail at lower current density (a longer, wider device at the same gm/ID) and a replica in vd_gain drawn with the same fingers, so that both see the same contact resistance. Both change the drawn design and its rows, and belong with the gain-loop work.

The operating points of the resistance extraction need KLU (`.option klu` in benches/tail_dc.sp). With the default solver one took more than 15 minutes and had not converged, against about a minute with KLU.

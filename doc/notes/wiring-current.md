# Drawn cores: wiring too narrow for its current

## Symptom

With the first drawn cores extracted with wire resistance (`make resistance`, parasitics "rc" on both cells), the output tail at RANGE = 1, MOD = 7 with both pads at VDD read 5.40 mA at tt, 4.88 mA at ss_cold and 4.54 mA at ss_hot, against 8.65, 8.59 and 8.59 mA from the capacitance-only extraction. The other range ends were 15 to 38 % short, and the stage-4 tail and swing 40 to 48 % short. The sign-off extracts capacitance only, so no row saw it.

## Cause

Both cores took VSS through the 0.41 um met1 of the substrate ring, and every net ran on met2 buses of 0.5 to 1 um joined by 0.6 um met3 trunks at the edges of the block.

- In vd_out the 9.6 mA of the tail and its reference left through a 0.8 um VSS bus and the ring, tens of ohms to the port. The whole tail rose by a few hundred millivolts against its cascode bias, which is referred to VSS near the port, and the mirrors fell out of saturation.
- The tail and stack currents went out to the edge trunks and back, about 200 um of 1 um met2.
- In vd_stage4 the tail's sources reached VSS through a 0.6 um bus and the ring, about 18 ohm, so the tail lost about half its current. That is a gm * R of a few units for a tail at gm/ID near 10.
- Most strips had one via1 for up to 0.9 mA, against 0.29 mA a cut in the kit's technology LEF.

## Fix

The routing was redrawn around the current, with the devices, their fingers and their order kept.

- VSS: the source strips of the stage-4 tail and of every vd_out mod switch rise through via stacks along their whole length into a met3 plane over the row, which is the VSS port. The reference's switches sit in the middle of the same plane, so the copies and the reference share one source potential.
- Tail and stack of vd_out: the pair's tail strips rise into a met3 plane that drops onto the cascode's tail bus, and the cascode's stack strips into a plane that drops onto the range switches' stack bus. Nothing goes to the edges.
- Each mirror unit's source drops on its own met3 strap to its switch unit below, and each range unit takes its segment's drain current on a strap from the mirror bus below it.
- Outputs: each bank of loads or back-terminations sits on a met3 plane that collects the pair's drain bus and every bottom head, with straps to the heads of the second row. OUTP and OUTN are mirror images, and in vd_out the planes are the pins. VDD comes in on a met3 bar along the top edge, strapped to every top head.
- Buses are sized for their current, and strips take as many vias as their current needs.

`make layout` prints each current path's worst density, fewest cuts and estimated IR drop against the kit's LEF and a budget per net, and tests/test_wiring.py fails on any excess. The resistance record is doc/resistance.md. What it still leaves between the two extractions is in resistance-extraction-terminals.md.

The wider wiring adds about 30 fF to each vd_out pad: `signoff sim signoff/vd_out.toml pad_cap` gives 276 to 321 fF with the side on and 268 to 308 fF off over the five corners, against 247 to 293 and 233 to 272 fF for the first drawing on the same bench.

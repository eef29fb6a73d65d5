# Drawn cores: vd_stage4 and vd_out

Both cores are drawn by `layout/cores.py` (device shapes in `layout/shapes.py`) and written to build/gds/ by `make layout`, which takes under a second. Every size comes from the tables `STAGE4` and `OUT` at the top of the script, which must follow circuits/vd_stage4.spice and circuits/vd_out.spice. LVS reports any size that no longer agrees.

## Construction

Each transistor is a row of fingers on one diffusion. Source and drain strips are contacted over their whole width and strapped in met1 to horizontal met2 buses on one side of the row, and the gates are joined in poly bars and strapped to buses on the other side. Gate and bias nets that appear in more than one channel are joined by vertical met3 trunks at the sides. Every row has a p-tap along its strip side, tied in li to the substrate ring. A row of fingers wider than 14 um gets a second tap beyond its gate bars.

Current never runs through the ring or the side trunks. Source strips that carry a large current rise through via stacks into met3 planes over their row (VSS under both tails, the pair's tail in vd_out and stage 4, the cascode's stack in vd_out), outputs collect in a met3 plane under each bank of loads, and VDD comes in on a met3 bar along the top edge strapped to every head. In vd_out each mirror unit's source drops on its own met3 strap to the switch unit below it, each range unit takes its drain current on a strap from the mirror bus below, and a met4 plane over the switch and mirror rows carries VSS sideways. The current of every path, and its density and IR drop, are in the table that `make layout` prints (wiring-current.md).

| Part | vd_stage4 | vd_out |
|---|---|---|
| input pair | ABBA in two-finger units of 8 um fingers, 6 units a side, one dummy finger at each end | same, 10 units a side of 10 um fingers |
| tail | one 32-finger row with end dummies | columns of two 24 um mirror fingers over their own two 12 um switch fingers, interleaved so that every segment spans the array, and a row of 8 um range-switch units below the cascode |
| reference | | two columns in the middle of the tail, the reference range and cascode units in the middle of the range row |
| loads | two mirrored banks of 2 x 4 res_high_po units, a dummy bar at each row end | back-terminations as two mirrored banks of 2 x 3 units with end dummies |
| other | | cascode row, cascode bias row (p-devices in their own n-well), cas_res, cas_decap as a MIM |

Signal and bias ports are labelled on met2 in the top cell. VSS is labelled on its plane (met3 in vd_stage4, met4 in vd_out) and VDD on its bar. OUTP and OUTN of vd_out are labelled on their planes at the two sides of the block, mirror images of each other, where the pad route lands. Dummy fingers have their gate tied in li to their outer strip, which carries the same net as the inner strip, so they are shorted on every terminal and drop out of LVS. Dummy resistor bars are plain poly under rpm, with no marker and no contacts.

In vd_out the MIM and cas_res sit at the bottom, and the rows above them run from VSS to the pads: cascode bias, mod switches, mirrors, range switches, cascode, output pair and back-terminations. Each switch unit is centred under its own mirror unit. The block is 179 x 264 um (47,300 um^2). vd_stage4 is 122 x 95 um.

## Extraction checks

The extracted sizes agree with the schematic: res_high_po extracts with l equal to the drawn 66/13 marker length, and the nfet fingers as w = w/nf each. Resistor widths of 9, 15 and 2 um avoid the fixed-width devices (0.35, 0.69, 1.41, 2.85, 5.73 um).

Magic extracts every finger as its own transistor. The extracted vd_out holds 280 of them (the 278 fingers of the schematic and the two pair dummies), against about 1,500 with the 3 um tail units. Every matched finger is 7 um or wider, so one finger falls in the same model bin as the multi-finger device of the schematic. The out_block runs at the five corners now take 132 s in all on two cores, against 245 s before.

## Problems met

- Tail shorted to VSS in the first vd_stage4 (`signoff extract signoff/vd_stage4.toml vd_stage4`). The met1 straps of two rows facing one channel overlapped where their strip pitches drifted apart. Straps now stop in the near part of their bus, and a channel between two rows holds at most one shared net, in the middle.
- The pair dummies stayed in the layout netlist. signoff drops a dummy only when drain, gate and source are one net, so the dummy gate was moved from VSS to its own strip.
- Magic's LU.2 (n-diffusion within 15 um of a p-tap) failed in the middle of the rows, which is why each row has its own tap. The gate end of a 24 um finger is still too far from the strip-side tap, so the mirror row and the cascode bias row (24 um sink) have the second tap. The 10 um output-pair fingers are too far from the cascode tap below, so the pair row has its own tap under the drain straps.
- Implants and npc of side-by-side unit islands left 0.15 to 0.2 um gaps (nsdm.1, npc.2). They now run 0.2 um past each island, so neighbours merge.
- In the current-sized redraw, via2 arrays that were centred and then snapped to the 5 nm grid came out at 0.395 um pitch, which left 0.195 um between cuts (via2.2). Cuts are now placed from a snapped origin at whole pitches.
- Met3 planes wider than 3 um need 0.4 um to other met3 (m3.3cd), which the 0.3 um bus spacing and the split between the OUTP and OUTN planes did not give. The VSS and tail buses of stage 4 are now 0.5 um apart, and the two output planes stop 0.25 um either side of the centre.
- Via2 placed over the full width of a bus ran past the bus where no strap had reached it (via2.4a). Via2 along a bus now stays inside the bus's drawn span.
- psd.5a (psdm 0.125 um past diffusion and tap) failed at four places in vd_out, where the cascode-bias row's two p-taps stop 1.5 um short of its pfet's n-well and their psdm stopped flush with them. signoff's drc passed them (Magic's rules, and the kit's KLayout deck sky130A_mr.drc run alone has no such rule); an enclosure check of diffusion and tap by each implant in KLayout's Python API found them. The psdm of every tap strip now runs 0.125 um past both of its ends, and tests/test_implants.py checks the enclosure of both implants on both cores with gdstk (it names the four places on the old drawing). Both checks then find no place in either core, `signoff run signoff/vd_out.toml --only drc,lvs` passes, and Magic's extraction of vd_out is the same file as before, so no simulated figure moves.

## Stage 4 behind the output pair

Stage 4 limits, and its block row is the share of the output-pair current left in the off device: at most 1 % at RANGE = 1, MOD = 7. Both pads are held at VDD, so the back-terminations carry nothing and each pad current is the drain current of its own pair device, and the worse of the two data states counts. The same bench prints the settled swing and the stage-4 bandwidth, which have no row. For the AC run the pads see the 50 ohm of the board's laser load.

`signoff sim signoff/vd_stage4.toml stage4_block --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0` on the stage 4 redrawn for its current (wiring-current.md):

| corner | off side | swing | -3 dB, drawn |
|---|---|---|---|
| tt | 0.50 % | 0.335 V | 2.93 GHz |
| ss_cold | 0.40 % | 0.301 V | 2.40 GHz |
| ss_hot | 0.86 % | 0.351 V | 3.13 GHz |
| ff_hot | 0.91 % | 0.346 V | 3.80 GHz |
| ff_cold | 0.48 % | 0.282 V | 2.58 GHz |

With 880 ohm load units and the output pair at 24 fingers on OUTP and 20 on OUTN (note pwd-ss-hot-mismatch, attempt 4), `signoff run signoff/vd_stage4.toml` gives:

| corner | off side | swing | -3 dB, drawn |
|---|---|---|---|
| tt | 0.43 % | 0.349 V | 2.64 GHz |
| ss_cold | 0.31 % | 0.315 V | 2.16 GHz |
| ss_hot | 0.77 % | 0.367 V | 2.82 GHz |
| ff_hot | 0.85 % | 0.359 V | 3.42 GHz |
| ff_cold | 0.39 % | 0.295 V | 2.33 GHz |

The longer loads and the wider OUTP gate take about 10 % off the bandwidth. The laser edges stay within their rows (72 to 90 ps rise, 100 to 117 ps fall in pattern16).

The first drawing, with the same pair and its wiring on narrow buses, gave the same off-side shares and 2.69 to 4.22 GHz. The output planes under the loads and the tail plane over the pair take about 10 % off the bandwidth.

With the pair still in 4 um fingers the same run gave 0.33 to 0.66 % off side, and the schematic bandwidth was 2.85 to 4.44 GHz against 2.56 to 3.95 GHz drawn.

The bandwidth misses the 4.5 GHz budget of a linear stage at every corner, on the schematic as well, because the limiting loads (840 ohm, now 880 ohm) were chosen for swing. The drawing takes about 10 % off the bandwidth, mostly through the met1 straps of the drains running beside the tail straps (about 22 fF to the tail and 20 fF to VSS per side).

With the first drawing and 640 ohm load units the stage-4 bandwidth at tt fell from 6.17 GHz (schematic) to 4.92 GHz. Channel buses that ran the full width of the block added about 12 fF between OUTP and OUTN and 33 fF from OUTP to the tail, and cutting each bus to the span that reaches it, with narrower straps and no tap under the pair, brought it back to 5.28 GHz.

## VTERM, its decoupling and its clamp

The back-terminations of vd_out return to VTERM, the bar along the top edge that used to be VDD. Above the bar sit the VTERM clamp and four 40 um MIM units. The clamp's VTERM strips rise into a met3 plane that stands on the bar, and its 6 um VDD bus runs out to the VDD trunk, which now rises to meet it and carries the VDD label. The MIM bottom plates are strapped down to the bar over the clamp row, and their top plates join in one met4 plate that drops over both trunk zones into the VSS plane of the tail. The block grew from 179 x 264 um to 179 x 320 um.

- The clamp carries up to 15 mA while VDD is held at 0 V with the anode at 3.7 V. In 20 fingers of 10 um its VDD straps read 6.5 mA/um RMS on 0.23 um of met1, against 6.1. It is drawn in 40 fingers of 5 um with 0.31 um straps, 2.4 mA/um, and the schematic took the same finger form.
- The clamp's VDD path has a 50 mV drop budget at 15 mA, because a drop there only moves the clamp's level while VDD is down.

`signoff run signoff/vd_out.toml --only drc,lvs` passed on the first drawing of each step, and `make layout` prints the clamp's path under vterm and vdd.

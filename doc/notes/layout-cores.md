# Drawn cores: vd_stage4 and vd_out

Both cores are drawn by `layout/cores.py` (device shapes in `layout/shapes.py`) and written to build/gds/ by `make layout`, which takes under a second. Every size comes from the tables `STAGE4` and `OUT` at the top of the script, which must follow circuits/vd_stage4.spice and circuits/vd_out.spice. LVS reports any size that no longer agrees.

## Construction

Each transistor is a row of fingers on one diffusion. Source and drain strips are contacted over their whole width and strapped in met1 to horizontal met2 buses on one side of the row, and the gates are joined in poly bars and strapped to buses on the other side. Nets that appear in more than one channel are joined by vertical met3 trunks. Every row has a p-tap along its strip side, tied in li to the substrate ring, which also carries the block's single VSS.

| Part | vd_stage4 | vd_out |
|---|---|---|
| input pair | ABBA in two-finger units, one dummy finger at each end | same, 15 units a side, so the middle unit pair is AB |
| tail | one 32-finger row with end dummies | mirror, mod switch and range switch units interleaved over the rows, so every segment spans the array |
| loads | two mirrored banks of 2 x 4 res_high_po units, a dummy bar at each row end | back-terminations as two mirrored banks of 2 x 3 units with end dummies |
| other | | cascode row, cascode bias row (p-devices in their own n-well), cas_res, cas_decap as a MIM |

Ports are labelled on met2 in the top cell. Dummy fingers have their gate tied in li to their outer strip, which carries the same net as the inner strip, so they are shorted on every terminal and drop out of LVS. Dummy resistor bars are plain poly under rpm, with no marker and no contacts.

## Extraction checks

The extracted sizes agree with the schematic: res_high_po extracts with l equal to the drawn 66/13 marker length, and the nfet fingers as w = w/nf each. Resistor widths of 9, 15 and 2 um avoid the fixed-width devices (0.35, 0.69, 1.41, 2.85, 5.73 um).

## Problems met

- Tail shorted to VSS in the first vd_stage4 (`signoff extract signoff/vd_stage4.toml vd_stage4`). The met1 straps of two rows facing one channel overlapped where their strip pitches drifted apart. Straps now stop in the near part of their bus, and a channel between two rows holds at most one shared net, in the middle.
- The pair dummies stayed in the layout netlist. signoff drops a dummy only when drain, gate and source are one net, so the dummy gate was moved from VSS to its own strip.
- Magic's LU.2 (n-diffusion within 15 um of a p-tap) failed in the middle of the rows, which is why each row has its own tap.
- Implants and npc of side-by-side unit islands left 0.15 to 0.2 um gaps (nsdm.1, npc.2). They now run 0.2 um past each island, so neighbours merge.

## Stage-4 bandwidth and wiring

With the 640 ohm load units, the first vd_stage4 draw cut the stage-4 bandwidth at tt from 6.17 GHz (schematic) to 4.92 GHz (`signoff sim signoff/vd_stage4.toml stage4_block --corner tt`, run build/h3/s4sim). Channel buses that ran the full width of the block added about 12 fF between OUTP and OUTN and 33 fF from OUTP to the tail. With each bus cut to the span that reaches it, narrower straps and no tap under the pair, the extracted bandwidth rose to 5.28 GHz at tt and 4.40 GHz at ss_cold (`signoff run signoff/vd_stage4.toml`, run build/h3/s4). With the 928 ohm units now in the schematic it reads 3.52 GHz at tt and 2.87 GHz at ss_cold, against 3.28 GHz at ss_cold on the schematic. The remaining OUTP load is mostly the met1 straps of the drains running beside the tail straps, about 22 fF to the tail and 20 fF to VSS per side.

.subckt vd_stage4 inp inn outp outn nbpre vdd vss

* PAIR
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=12 ad=13.92 as=15.08 pd=99.5 ps=107.8  ; eight stage-1 units in 8 um fingers, see vd_stage4-finger-bin
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=12 ad=13.92 as=15.08 pd=99.5 ps=107.8

* LOADS
* Loads 37 % above the unit-stage ratio make this a limiting stage, with about 0.37 V of swing at ss_hot, where the
* output pair needs 0.35 V to leave 1 % of its tail in the off side. The unit stages keep their gain of 1.65.
* 880 rather than 840 ohm wins back the off-side share that the wider OUTP device of vd_out costs.
xrp1 vdd outp vss sky130_fd_pr__res_high_po w=9 l=23.1  ; 880 ohm unit, 9 um wide keeps 0.85 mA under 100 uA/um
xrp2 vdd outp vss sky130_fd_pr__res_high_po w=9 l=23.1
xrp3 vdd outp vss sky130_fd_pr__res_high_po w=9 l=23.1
xrp4 vdd outp vss sky130_fd_pr__res_high_po w=9 l=23.1
xrp5 vdd outp vss sky130_fd_pr__res_high_po w=9 l=23.1
xrp6 vdd outp vss sky130_fd_pr__res_high_po w=9 l=23.1
xrp7 vdd outp vss sky130_fd_pr__res_high_po w=9 l=23.1
xrp8 vdd outp vss sky130_fd_pr__res_high_po w=9 l=23.1
xrn1 vdd outn vss sky130_fd_pr__res_high_po w=9 l=23.1
xrn2 vdd outn vss sky130_fd_pr__res_high_po w=9 l=23.1
xrn3 vdd outn vss sky130_fd_pr__res_high_po w=9 l=23.1
xrn4 vdd outn vss sky130_fd_pr__res_high_po w=9 l=23.1
xrn5 vdd outn vss sky130_fd_pr__res_high_po w=9 l=23.1
xrn6 vdd outn vss sky130_fd_pr__res_high_po w=9 l=23.1
xrn7 vdd outn vss sky130_fd_pr__res_high_po w=9 l=23.1
xrn8 vdd outn vss sky130_fd_pr__res_high_po w=9 l=23.1

* TAIL
xmt tail nbpre vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.25 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9  ; 8 unit tails, 0.51 mA each at tt, gm/ID about 10 leaves 0.3 V of headroom
.ends vd_stage4

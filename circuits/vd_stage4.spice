.subckt vd_stage4 inp inn outp outn nbpre vdd vss

* PAIR
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=109.9 ps=117.9  ; eight stage-1 units
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=109.9 ps=117.9

* LOADS
xrp1 vdd outp vss sky130_fd_pr__res_high_po w=9 l=16.46  ; 640 ohm unit, 9 um wide keeps 0.85 mA under 100 uA/um
xrp2 vdd outp vss sky130_fd_pr__res_high_po w=9 l=16.46
xrp3 vdd outp vss sky130_fd_pr__res_high_po w=9 l=16.46
xrp4 vdd outp vss sky130_fd_pr__res_high_po w=9 l=16.46
xrp5 vdd outp vss sky130_fd_pr__res_high_po w=9 l=16.46
xrp6 vdd outp vss sky130_fd_pr__res_high_po w=9 l=16.46
xrp7 vdd outp vss sky130_fd_pr__res_high_po w=9 l=16.46
xrp8 vdd outp vss sky130_fd_pr__res_high_po w=9 l=16.46
xrn1 vdd outn vss sky130_fd_pr__res_high_po w=9 l=16.46
xrn2 vdd outn vss sky130_fd_pr__res_high_po w=9 l=16.46
xrn3 vdd outn vss sky130_fd_pr__res_high_po w=9 l=16.46
xrn4 vdd outn vss sky130_fd_pr__res_high_po w=9 l=16.46
xrn5 vdd outn vss sky130_fd_pr__res_high_po w=9 l=16.46
xrn6 vdd outn vss sky130_fd_pr__res_high_po w=9 l=16.46
xrn7 vdd outn vss sky130_fd_pr__res_high_po w=9 l=16.46
xrn8 vdd outn vss sky130_fd_pr__res_high_po w=9 l=16.46

* TAIL
xmt tail nbpre vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.25 nf=32 ad=92.8 as=92.8 pd=338.6 ps=358.6  ; 8 unit tails of 0.7 mA, gm/ID about 10 leaves 0.3 V of headroom
.ends vd_stage4

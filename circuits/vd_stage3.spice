.subckt vd_stage3 inp inn outp outn nbpre vdd vss

* PAIR
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=13.92 as=13.92 pd=54.96 ps=62.96  ; four stage-1 units
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=13.92 as=13.92 pd=54.96 ps=62.96

* LOADS
xrp1 vdd outp vss sky130_fd_pr__res_high_po w=9 l=16.46  ; 640 ohm unit, 9 um wide keeps 0.85 mA under 100 uA/um
xrp2 vdd outp vss sky130_fd_pr__res_high_po w=9 l=16.46
xrp3 vdd outp vss sky130_fd_pr__res_high_po w=9 l=16.46
xrp4 vdd outp vss sky130_fd_pr__res_high_po w=9 l=16.46
xrn1 vdd outn vss sky130_fd_pr__res_high_po w=9 l=16.46
xrn2 vdd outn vss sky130_fd_pr__res_high_po w=9 l=16.46
xrn3 vdd outn vss sky130_fd_pr__res_high_po w=9 l=16.46
xrn4 vdd outn vss sky130_fd_pr__res_high_po w=9 l=16.46

* TAIL
xmt tail nbpre vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.25 nf=16 ad=46.4 as=46.4 pd=169.3 ps=189.3  ; 4 unit tails, 0.51 mA each at tt, gm/ID about 10 leaves 0.3 V of headroom
.ends vd_stage3

.subckt vd_stage2 inp inn outp outn nbpre vdd vss

* PAIR
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=6.96 as=6.96 pd=27.48 ps=35.48  ; twice stage 1, so every stage drives the same fan-out
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=6.96 as=6.96 pd=27.48 ps=35.48

* LOADS
xrp1 vdd outp vss sky130_fd_pr__res_high_po w=9 l=16.46  ; 640 ohm unit, 9 um wide keeps 0.85 mA under 100 uA/um
xrp2 vdd outp vss sky130_fd_pr__res_high_po w=9 l=16.46
xrn1 vdd outn vss sky130_fd_pr__res_high_po w=9 l=16.46
xrn2 vdd outn vss sky130_fd_pr__res_high_po w=9 l=16.46

* TAIL
xmt tail nbpre vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=8 ad=23.2 as=23.2 pd=84.64 ps=104.6  ; 2 unit tails, 0.51 mA each at tt, gm/ID about 10 leaves 0.3 V of headroom
.ends vd_stage2

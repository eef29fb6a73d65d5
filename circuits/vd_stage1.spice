.subckt vd_stage1 inp inn outp outn nbpre vdd vss

* PAIR
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=17.74 ps=17.74  ; three 4 um fingers, because velocity saturation holds gm near 0.3 mS/um and ss_hot with res low needs 3 mS
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=17.74 ps=17.74

* LOADS
xrp1 vdd outp vss sky130_fd_pr__res_high_po w=9 l=16.46  ; 640 ohm unit, 9 um wide keeps 0.85 mA under 100 uA/um
xrn1 vdd outn vss sky130_fd_pr__res_high_po w=9 l=16.46

* TAIL
xmt tail nbpre vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32  ; 1 unit tail, 0.51 mA at tt and 0.31 to 0.76 mA over the corners as the gain loop holds gm * R, gm/ID about 10 leaves 0.3 V of headroom
.ends vd_stage1

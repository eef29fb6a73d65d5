.subckt vd_stage1 inp inn outp outn nbpre vdd vss

* PAIR
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16  ; 4 um fingers give gm/ID near 7.5 at 44 uA/um, so gm * R = 1.65 with about 0.48 V of swing
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16

* LOADS
xrp1 vdd outp vss sky130_fd_pr__res_high_po w=9 l=17.5  ; 680 ohm unit, 9 um wide keeps 0.85 mA under 100 uA/um
xrn1 vdd outn vss sky130_fd_pr__res_high_po w=9 l=17.5

* TAIL
xmt tail nbpre vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32  ; 1 unit tail of 0.7 mA, gm/ID about 10 leaves 0.3 V of headroom
.ends vd_stage1

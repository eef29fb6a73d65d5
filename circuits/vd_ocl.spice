.subckt vd_ocl sensep sensen filtp filtn ctlp ctln injp injn nbref vdd vss

* LOW-PASS
* 100 kohm per side into 7.2 pF across the pair puts the filter near 110 kHz, so the closed loop
* stays under 1 MHz with a loop gain of 8.
xrp sensep filtp vss sky130_fd_pr__res_high_po w=0.5 l=153
xrn sensen filtn vss sky130_fd_pr__res_high_po w=0.5 l=153
xc1 filtp filtn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 filtp filtn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 filtp filtn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4 filtp filtn sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* INJECTION PAIR
xmp injp ctlp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=2 ad=5.8 as=5.8 pd=21.16 ps=41.16  ; gm/ID near 13, shared drain keeps stage 1 near 10 fF
xmn injn ctln tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=2 ad=5.8 as=5.8 pd=21.16 ps=41.16
xmt tail nbref vss vss sky130_fd_pr__nfet_01v8 w=45 l=0.5 nf=5 ad=13.05 as=13.05 pd=56.9 ps=56.9  ; 0.45 mA from the 100 uA NBREF diode, loop gain 5 at the hot corners
.ends vd_ocl

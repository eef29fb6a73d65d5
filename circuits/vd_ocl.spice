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
xmp injp ctlp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16  ; gm/ID near 13, shared drain keeps stage 1 under 10 fF
xmn injn ctln tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16
xmt tail nbref vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=8.7 as=8.7 pd=41.74 ps=41.74  ; 0.3 mA from the 100 uA NBREF diode
.ends vd_ocl

.subckt vd_ocl sensep sensen filtp filtn ctlp ctln injp injn nbref vdd vss

* LOW-PASS
* 1.09 Mohm per side into 7.2 pF across the pair puts the filter near 10 kHz, so the loop crosses
* over under 1 MHz at ff_cold over mismatch too, with the error amplifier's gain of about 5.4.
* The loops bench judges the worse phase of the gain-loop chopper, whose stage gains differ by the
* replica offset, so the filter carries 15 % more resistance than the chopped mean would need.
xrp sensep filtp vss sky130_fd_pr__res_high_po w=0.5 l=1725
xrn sensen filtn vss sky130_fd_pr__res_high_po w=0.5 l=1725
xc1 filtp filtn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 filtp filtn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 filtp filtn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4 filtp filtn sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ERROR AMPLIFIER
* Without it the stage offsets reach stage 4 divided by a loop gain of only 7 at ss_hot, and each
* millivolt there moves the pulse width by about 0.4 ps. Weak inversion at about 9 uA a side and a
* 0.27 V load drop give a gain near 5.4 and leave the injection gates near stage 4's common mode.
xap ampn ctlp amptail vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48  ; 80 um2 holds its offset near 0.5 mV
xan ampp ctln amptail vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
xrap vdd ampn vss sky130_fd_pr__res_high_po w=1 l=94.4  ; 30 kohm
xran vdd ampp vss sky130_fd_pr__res_high_po w=1 l=94.4
xcap ampp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  ; 1 pF, so that the injection drains' Cgd cannot move the gates at data rates and load stage 1
xcan ampn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xat amptail nbref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 18 uA from the NBREF diode, short of 20 because the diode's fingers are 5 um

* INJECTION PAIR
xmp injp ampp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=2 ad=5.8 as=5.8 pd=21.16 ps=41.16  ; gm/ID near 13, shared drain keeps stage 1 near 10 fF
xmn injn ampn tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=2 ad=5.8 as=5.8 pd=21.16 ps=41.16
xmt tail nbref vss vss sky130_fd_pr__nfet_01v8 w=45 l=0.5 nf=5 ad=13.05 as=13.05 pd=56.9 ps=56.9  ; 0.45 mA from the 100 uA NBREF diode
.ends vd_ocl

.subckt vd_out inp inn outp outn nbout range mod2 mod1 mod0 vdd vss

* OUTPUT PAIR
xpairp outp inp tail vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3  ; 57 uA/um at 8.6 mA, so 0.40 V switches 99 % at 85C
xpairn outn inn tail vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3  ; matches xpairp

* TAIL SEGMENTS, LOW RANGE
* The LSB is 21.6 um, 1 % over the ratio, because the mirror drains sit about 0.15 V below the
* reference diode. Every segment has the same two switches, so the mirror drains agree.
xmirror_base_low mirror_base_low nbout vss vss sky130_fd_pr__nfet_01v8 w=292 l=0.5 nf=52 ad=42.35 as=43.97 pd=307.7 ps=319.6  ; 13 LSB of 3/14 mA at the 10 uA/um of nbout, 4% wide to cover what the tail loses at the hot corners
xmod_base_low mid_base_low vdd mirror_base_low vss sky130_fd_pr__nfet_01v8 w=140.4 l=0.15 nf=26 ad=20.36 as=21.92 pd=147.9 ps=159.3  ; half the mirror width, under 40 mV each
xrange_base_low tail vdd mid_base_low vss sky130_fd_pr__nfet_01v8 w=140.4 l=0.15 nf=26 ad=20.36 as=21.92 pd=147.9 ps=159.3  ; half the mirror width, under 40 mV each
xmirror_bit0_low mirror_bit0_low nbout vss vss sky130_fd_pr__nfet_01v8 w=22.46 l=0.5 nf=4 ad=3.257 as=4.886 pd=23.67 ps=35.51  ; 1 LSB
xmod_bit0_low mid_bit0_low mod0 mirror_bit0_low vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 nf=2 ad=1.566 as=3.132 pd=11.38 ps=22.76  ; half the mirror width
xrange_bit0_low tail vdd mid_bit0_low vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 nf=2 ad=1.566 as=3.132 pd=11.38 ps=22.76  ; half the mirror width
xmirror_bit1_low mirror_bit1_low nbout vss vss sky130_fd_pr__nfet_01v8 w=44.93 l=0.5 nf=8 ad=6.515 as=8.143 pd=47.34 ps=59.18  ; 2 LSB
xmod_bit1_low mid_bit1_low mod1 mirror_bit1_low vss sky130_fd_pr__nfet_01v8 w=21.6 l=0.15 nf=4 ad=3.132 as=4.698 pd=22.76 ps=34.14  ; half the mirror width
xrange_bit1_low tail vdd mid_bit1_low vss sky130_fd_pr__nfet_01v8 w=21.6 l=0.15 nf=4 ad=3.132 as=4.698 pd=22.76 ps=34.14  ; half the mirror width
xmirror_bit2_low mirror_bit2_low nbout vss vss sky130_fd_pr__nfet_01v8 w=89.86 l=0.5 nf=16 ad=13.03 as=14.65 pd=94.68 ps=106.5  ; 4 LSB
xmod_bit2_low mid_bit2_low mod2 mirror_bit2_low vss sky130_fd_pr__nfet_01v8 w=43.2 l=0.15 nf=8 ad=6.264 as=7.83 pd=45.52 ps=56.9  ; half the mirror width
xrange_bit2_low tail vdd mid_bit2_low vss sky130_fd_pr__nfet_01v8 w=43.2 l=0.15 nf=8 ad=6.264 as=7.83 pd=45.52 ps=56.9  ; half the mirror width

* TAIL SEGMENTS, HIGH RANGE COPY
xmirror_base_high mirror_base_high nbout vss vss sky130_fd_pr__nfet_01v8 w=292 l=0.5 nf=52 ad=42.35 as=43.97 pd=307.7 ps=319.6  ; same as the low-range copy
xmod_base_high mid_base_high vdd mirror_base_high vss sky130_fd_pr__nfet_01v8 w=140.4 l=0.15 nf=26 ad=20.36 as=21.92 pd=147.9 ps=159.3  ; same as the low-range copy
xrange_base_high tail range mid_base_high vss sky130_fd_pr__nfet_01v8 w=140.4 l=0.15 nf=26 ad=20.36 as=21.92 pd=147.9 ps=159.3  ; same as the low-range copy
xmirror_bit0_high mirror_bit0_high nbout vss vss sky130_fd_pr__nfet_01v8 w=22.46 l=0.5 nf=4 ad=3.257 as=4.886 pd=23.67 ps=35.51  ; same as the low-range copy
xmod_bit0_high mid_bit0_high mod0 mirror_bit0_high vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 nf=2 ad=1.566 as=3.132 pd=11.38 ps=22.76  ; same as the low-range copy
xrange_bit0_high tail range mid_bit0_high vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 nf=2 ad=1.566 as=3.132 pd=11.38 ps=22.76  ; same as the low-range copy
xmirror_bit1_high mirror_bit1_high nbout vss vss sky130_fd_pr__nfet_01v8 w=44.93 l=0.5 nf=8 ad=6.515 as=8.143 pd=47.34 ps=59.18  ; same as the low-range copy
xmod_bit1_high mid_bit1_high mod1 mirror_bit1_high vss sky130_fd_pr__nfet_01v8 w=21.6 l=0.15 nf=4 ad=3.132 as=4.698 pd=22.76 ps=34.14  ; same as the low-range copy
xrange_bit1_high tail range mid_bit1_high vss sky130_fd_pr__nfet_01v8 w=21.6 l=0.15 nf=4 ad=3.132 as=4.698 pd=22.76 ps=34.14  ; same as the low-range copy
xmirror_bit2_high mirror_bit2_high nbout vss vss sky130_fd_pr__nfet_01v8 w=89.86 l=0.5 nf=16 ad=13.03 as=14.65 pd=94.68 ps=106.5  ; same as the low-range copy
xmod_bit2_high mid_bit2_high mod2 mirror_bit2_high vss sky130_fd_pr__nfet_01v8 w=43.2 l=0.15 nf=8 ad=6.264 as=7.83 pd=45.52 ps=56.9  ; same as the low-range copy
xrange_bit2_high tail range mid_bit2_high vss sky130_fd_pr__nfet_01v8 w=43.2 l=0.15 nf=8 ad=6.264 as=7.83 pd=45.52 ps=56.9  ; same as the low-range copy

* BACK-TERMINATIONS
xtermp0 outp vdd vss sky130_fd_pr__res_high_po w=15 l=12.56  ; six 300 ohm units, 90 um keeps res low under 100 uA/um
xtermp1 outp vdd vss sky130_fd_pr__res_high_po w=15 l=12.56  ; parallel unit
xtermp2 outp vdd vss sky130_fd_pr__res_high_po w=15 l=12.56  ; parallel unit
xtermp3 outp vdd vss sky130_fd_pr__res_high_po w=15 l=12.56  ; parallel unit
xtermp4 outp vdd vss sky130_fd_pr__res_high_po w=15 l=12.56  ; parallel unit
xtermp5 outp vdd vss sky130_fd_pr__res_high_po w=15 l=12.56  ; parallel unit
xtermn0 outn vdd vss sky130_fd_pr__res_high_po w=15 l=12.56  ; six 300 ohm units, 90 um keeps res low under 100 uA/um
xtermn1 outn vdd vss sky130_fd_pr__res_high_po w=15 l=12.56  ; parallel unit
xtermn2 outn vdd vss sky130_fd_pr__res_high_po w=15 l=12.56  ; parallel unit
xtermn3 outn vdd vss sky130_fd_pr__res_high_po w=15 l=12.56  ; parallel unit
xtermn4 outn vdd vss sky130_fd_pr__res_high_po w=15 l=12.56  ; parallel unit
xtermn5 outn vdd vss sky130_fd_pr__res_high_po w=15 l=12.56  ; parallel unit

* MIRROR DECOUPLING
xdecap nbout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; 1.8 pF holds nbout against tail-node kicks

.ends vd_out

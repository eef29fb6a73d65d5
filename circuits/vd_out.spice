.subckt vd_out inp inn outp outn nbout range mod2 mod1 mod0 vdd vss

* OUTPUT PAIR
xpairp outp inp tail vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3  ; 57 uA/um at 8.6 mA, so 0.40 V switches 99 % at 85C
xpairn outn inn tail vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3  ; matches xpairp

* TAIL SEGMENTS, LOW RANGE
* The mirrors are 8% over their ratio to nbout, because their drains sit near 0.45 V under the tail
* cascode against 0.81 V on the nbout diode. Every segment has the same two switches, so the mirror
* drains agree.
xmirror_base_low mirror_base_low nbout vss vss sky130_fd_pr__nfet_01v8 w=303.2 l=0.5 nf=52 ad=43.98 as=45.66 pd=319.5 ps=331.9  ; 13 LSB of 3/14 mA at the 10 uA/um of nbout
xmod_base_low mid_base_low vdd mirror_base_low vss sky130_fd_pr__nfet_01v8 w=140.4 l=0.15 nf=26 ad=20.36 as=21.92 pd=147.9 ps=159.3  ; half the mirror width, under 40 mV each
xrange_base_low stack vdd mid_base_low vss sky130_fd_pr__nfet_01v8 w=140.4 l=0.15 nf=26 ad=20.36 as=21.92 pd=147.9 ps=159.3  ; half the mirror width, under 40 mV each
xmirror_bit0_low mirror_bit0_low nbout vss vss sky130_fd_pr__nfet_01v8 w=23.32 l=0.5 nf=4 ad=3.382 as=5.074 pd=24.58 ps=36.88  ; 1 LSB
xmod_bit0_low mid_bit0_low mod0 mirror_bit0_low vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 nf=2 ad=1.566 as=3.132 pd=11.38 ps=22.76  ; half the mirror width
xrange_bit0_low stack vdd mid_bit0_low vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 nf=2 ad=1.566 as=3.132 pd=11.38 ps=22.76  ; half the mirror width
xmirror_bit1_low mirror_bit1_low nbout vss vss sky130_fd_pr__nfet_01v8 w=46.66 l=0.5 nf=8 ad=6.766 as=8.456 pd=49.16 ps=61.46  ; 2 LSB
xmod_bit1_low mid_bit1_low mod1 mirror_bit1_low vss sky130_fd_pr__nfet_01v8 w=21.6 l=0.15 nf=4 ad=3.132 as=4.698 pd=22.76 ps=34.14  ; half the mirror width
xrange_bit1_low stack vdd mid_bit1_low vss sky130_fd_pr__nfet_01v8 w=21.6 l=0.15 nf=4 ad=3.132 as=4.698 pd=22.76 ps=34.14  ; half the mirror width
xmirror_bit2_low mirror_bit2_low nbout vss vss sky130_fd_pr__nfet_01v8 w=93.32 l=0.5 nf=16 ad=13.53 as=15.21 pd=98.32 ps=110.6  ; 4 LSB
xmod_bit2_low mid_bit2_low mod2 mirror_bit2_low vss sky130_fd_pr__nfet_01v8 w=43.2 l=0.15 nf=8 ad=6.264 as=7.83 pd=45.52 ps=56.9  ; half the mirror width
xrange_bit2_low stack vdd mid_bit2_low vss sky130_fd_pr__nfet_01v8 w=43.2 l=0.15 nf=8 ad=6.264 as=7.83 pd=45.52 ps=56.9  ; half the mirror width

* TAIL SEGMENTS, HIGH RANGE COPY
xmirror_base_high mirror_base_high nbout vss vss sky130_fd_pr__nfet_01v8 w=303.2 l=0.5 nf=52 ad=43.98 as=45.66 pd=319.5 ps=331.9  ; same as the low-range copy
xmod_base_high mid_base_high vdd mirror_base_high vss sky130_fd_pr__nfet_01v8 w=140.4 l=0.15 nf=26 ad=20.36 as=21.92 pd=147.9 ps=159.3  ; same as the low-range copy
xrange_base_high stack range mid_base_high vss sky130_fd_pr__nfet_01v8 w=140.4 l=0.15 nf=26 ad=20.36 as=21.92 pd=147.9 ps=159.3  ; same as the low-range copy
xmirror_bit0_high mirror_bit0_high nbout vss vss sky130_fd_pr__nfet_01v8 w=23.32 l=0.5 nf=4 ad=3.382 as=5.074 pd=24.58 ps=36.88  ; same as the low-range copy
xmod_bit0_high mid_bit0_high mod0 mirror_bit0_high vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 nf=2 ad=1.566 as=3.132 pd=11.38 ps=22.76  ; same as the low-range copy
xrange_bit0_high stack range mid_bit0_high vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 nf=2 ad=1.566 as=3.132 pd=11.38 ps=22.76  ; same as the low-range copy
xmirror_bit1_high mirror_bit1_high nbout vss vss sky130_fd_pr__nfet_01v8 w=46.66 l=0.5 nf=8 ad=6.766 as=8.456 pd=49.16 ps=61.46  ; same as the low-range copy
xmod_bit1_high mid_bit1_high mod1 mirror_bit1_high vss sky130_fd_pr__nfet_01v8 w=21.6 l=0.15 nf=4 ad=3.132 as=4.698 pd=22.76 ps=34.14  ; same as the low-range copy
xrange_bit1_high stack range mid_bit1_high vss sky130_fd_pr__nfet_01v8 w=21.6 l=0.15 nf=4 ad=3.132 as=4.698 pd=22.76 ps=34.14  ; same as the low-range copy
xmirror_bit2_high mirror_bit2_high nbout vss vss sky130_fd_pr__nfet_01v8 w=93.32 l=0.5 nf=16 ad=13.53 as=15.21 pd=98.32 ps=110.6  ; same as the low-range copy
xmod_bit2_high mid_bit2_high mod2 mirror_bit2_high vss sky130_fd_pr__nfet_01v8 w=43.2 l=0.15 nf=8 ad=6.264 as=7.83 pd=45.52 ps=56.9  ; same as the low-range copy
xrange_bit2_high stack range mid_bit2_high vss sky130_fd_pr__nfet_01v8 w=43.2 l=0.15 nf=8 ad=6.264 as=7.83 pd=45.52 ps=56.9  ; same as the low-range copy

* TAIL CASCODE
* One cascode lifts the 1.7 pF of mirror drains and triode switches off the tail node. Without it the
* tail current dips by about 1 mA at every crossover, which delays the OUTP turn-on and advances its
* turn-off, about 12 ps of pulse-width distortion in the laser current.
xcascode tail vcas stack vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=87 as=87 pd=334.8 ps=344.8  ; 30 uA/um at 8.9 mA, VDSAT about 0.1 V
xcas_sink cas_p nbout vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=3 ad=4.35 as=4.35 pd=21.74 ps=21.74  ; 150 uA from nbout
xcas_pdiode cas_p cas_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=2 ad=2.9 as=2.9 pd=11.16 ps=21.16
xcas_psource vcas cas_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=2 ad=2.9 as=2.9 pd=11.16 ps=21.16
xcas_replica vcas vcas cas_r vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; cascode density, so the stack sits at the resistor drop
xcas_res cas_r vss vss sky130_fd_pr__res_high_po w=2 l=23.42  ; 4 kohm, about 0.5 V for the mirrors and switches
xcas_decap vcas vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  ; holds vcas against the tail swing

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

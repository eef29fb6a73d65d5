.subckt vd_out inp inn outp outn nbout range mod2 mod1 mod0 vdd vss

* OUTPUT PAIR
xpairp outp inp tail vss sky130_fd_pr__nfet_01v8 w=200 l=0.18 nf=40 ad=29.0 as=30.45 pd=211.6 ps=222.2  ; 43 uA/um at 8.7 mA, 99 % switched at 0.35 V at ss_hot; L = 0.18 because DIBL turns the IBIAS drop on OUTP into pulse-width distortion
xpairn outn inn tail vss sky130_fd_pr__nfet_01v8 w=200 l=0.18 nf=40 ad=29.0 as=30.45 pd=211.6 ps=222.2  ; matches xpairp

* TAIL SEGMENTS, LOW RANGE
* A unit is one 3 um finger at L = 1 on nbout over one 1.5 um switch finger, a copy of a master finger
* and its switch in vd_bias, so it sinks 1/7 of IREF (14.3 uA). An LSB is 16 units and the base 194, a
* 12.1 to 19.1 LSB span that leaves each range end about 6 % from its limit at the worst corner.
* A range switch has one finger for three units, which keeps the stack node light.
xmirror_base_low drain_base_low nbout source_base_low vss sky130_fd_pr__nfet_01v8 w=582 l=1 nf=194 ad=84.39 as=85.26 pd=638.3 ps=644.8  ; 194 units
xmod_base_low source_base_low vdd vss vss sky130_fd_pr__nfet_01v8 w=291 l=0.15 nf=194 ad=42.2 as=42.63 pd=347.3 ps=350.8
xrange_base_low stack vdd drain_base_low vss sky130_fd_pr__nfet_01v8 w=97.5 l=0.15 nf=65 ad=14.35 as=14.35 pd=118.1 ps=118.1
xmirror_bit0_low drain_bit0_low nbout source_bit0_low vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22  ; 16 units
xmod_bit0_low source_bit0_low mod0 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22
xrange_bit0_low stack vdd drain_bit0_low vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=5 ad=1.305 as=1.305 pd=10.74 ps=10.74
xmirror_bit1_low drain_bit1_low nbout source_bit1_low vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=32 ad=13.92 as=14.79 pd=105.3 ps=111.9  ; 32 units
xmod_bit1_low source_bit1_low mod1 vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=32 ad=6.96 as=7.395 pd=57.28 ps=60.86
xrange_bit1_low stack vdd drain_bit1_low vss sky130_fd_pr__nfet_01v8 w=16.5 l=0.15 nf=11 ad=2.61 as=2.61 pd=21.48 ps=21.48
xmirror_bit2_low drain_bit2_low nbout source_bit2_low vss sky130_fd_pr__nfet_01v8 w=192 l=1 nf=64 ad=27.84 as=28.71 pd=210.6 ps=217.1  ; 64 units
xmod_bit2_low source_bit2_low mod2 vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=64 ad=13.92 as=14.35 pd=114.6 ps=118.1
xrange_bit2_low stack vdd drain_bit2_low vss sky130_fd_pr__nfet_01v8 w=31.5 l=0.15 nf=21 ad=4.785 as=4.785 pd=39.38 ps=39.38

* TAIL SEGMENTS, HIGH RANGE COPY
xmirror_base_high drain_base_high nbout source_base_high vss sky130_fd_pr__nfet_01v8 w=582 l=1 nf=194 ad=84.39 as=85.26 pd=638.3 ps=644.8  ; same as the low-range copy
xmod_base_high source_base_high vdd vss vss sky130_fd_pr__nfet_01v8 w=291 l=0.15 nf=194 ad=42.2 as=42.63 pd=347.3 ps=350.8
xrange_base_high stack range drain_base_high vss sky130_fd_pr__nfet_01v8 w=97.5 l=0.15 nf=65 ad=14.35 as=14.35 pd=118.1 ps=118.1
xmirror_bit0_high drain_bit0_high nbout source_bit0_high vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22  ; same as the low-range copy
xmod_bit0_high source_bit0_high mod0 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22
xrange_bit0_high stack range drain_bit0_high vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=5 ad=1.305 as=1.305 pd=10.74 ps=10.74
xmirror_bit1_high drain_bit1_high nbout source_bit1_high vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=32 ad=13.92 as=14.79 pd=105.3 ps=111.9  ; same as the low-range copy
xmod_bit1_high source_bit1_high mod1 vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=32 ad=6.96 as=7.395 pd=57.28 ps=60.86
xrange_bit1_high stack range drain_bit1_high vss sky130_fd_pr__nfet_01v8 w=16.5 l=0.15 nf=11 ad=2.61 as=2.61 pd=21.48 ps=21.48
xmirror_bit2_high drain_bit2_high nbout source_bit2_high vss sky130_fd_pr__nfet_01v8 w=192 l=1 nf=64 ad=27.84 as=28.71 pd=210.6 ps=217.1  ; same as the low-range copy
xmod_bit2_high source_bit2_high mod2 vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=64 ad=13.92 as=14.35 pd=114.6 ps=118.1
xrange_bit2_high stack range drain_bit2_high vss sky130_fd_pr__nfet_01v8 w=31.5 l=0.15 nf=21 ad=4.785 as=4.785 pd=39.38 ps=39.38

* TAIL CASCODE
* One cascode lifts the mirror drains and the range switches off the tail node. Without it the
* tail current dips by about 1 mA at every crossover, which delays the OUTP turn-on and advances its
* turn-off, about 12 ps of pulse-width distortion in the laser current. The tail node still falls by
* about 90 mV at each crossover, so vcas has a large decap and the range switches stay narrow.
xcascode tail vcas stack vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328.0  ; 29 uA/um at 8.7 mA
xcas_sink cas_p nbout vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48  ; ten master fingers, about 140 uA
xcas_pdiode cas_p cas_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcas_psource vcas cas_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcas_replica vcas vcas cas_r vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; cascode density, so the stack sits at the resistor drop
xcas_res cas_r vss vss sky130_fd_pr__res_high_po w=2 l=16.3  ; 3.0 kOhm puts the mirror drains near 0.33 V at tt
xcas_decap vcas vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40  ; 3.2 pF holds vcas against the tail dip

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

.ends vd_out

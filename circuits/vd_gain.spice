.subckt vd_gain nbpre ctlo ctli nbref vdd vss

* REFERENCE STRING
* One chain of equal units gives the replica input (a to c) and the target (c to e), so the
* target is the input times 13/8 whatever the sheet resistance. The real stages run a few percent
* above the replica, whose input is large enough to compress it, so the target is set under 1.65.
xs1 vdd t1 vss sky130_fd_pr__res_high_po w=8 l=1.17  ; 100 ohm units, 100 uA gives 80 mV across the input
xs2 t1 t2 vss sky130_fd_pr__res_high_po w=8 l=1.17
xs3 t2 t3 vss sky130_fd_pr__res_high_po w=8 l=1.17
xs4 t3 t4 vss sky130_fd_pr__res_high_po w=8 l=1.17
xs5 t4 t5 vss sky130_fd_pr__res_high_po w=8 l=1.17
xs6 t5 t6 vss sky130_fd_pr__res_high_po w=8 l=1.17
xs7 t6 t7 vss sky130_fd_pr__res_high_po w=8 l=1.17
xs8 t7 a vss sky130_fd_pr__res_high_po w=8 l=1.17
xs9 a i1 vss sky130_fd_pr__res_high_po w=8 l=1.17
xs10 i1 i2 vss sky130_fd_pr__res_high_po w=8 l=1.17
xs11 i2 i3 vss sky130_fd_pr__res_high_po w=8 l=1.17
xs12 i3 i4 vss sky130_fd_pr__res_high_po w=8 l=1.17
xs13 i4 i5 vss sky130_fd_pr__res_high_po w=8 l=1.17
xs14 i5 i6 vss sky130_fd_pr__res_high_po w=8 l=1.17
xs15 i6 i7 vss sky130_fd_pr__res_high_po w=8 l=1.17
xs16 i7 c vss sky130_fd_pr__res_high_po w=8 l=1.17
xs17 c r1 vss sky130_fd_pr__res_high_po w=8 l=1.17
xs18 r1 r2 vss sky130_fd_pr__res_high_po w=8 l=1.17
xs19 r2 r3 vss sky130_fd_pr__res_high_po w=8 l=1.17
xs20 r3 r4 vss sky130_fd_pr__res_high_po w=8 l=1.17
xs21 r4 r5 vss sky130_fd_pr__res_high_po w=8 l=1.17
xs22 r5 r6 vss sky130_fd_pr__res_high_po w=8 l=1.17
xs23 r6 r7 vss sky130_fd_pr__res_high_po w=8 l=1.17
xs24 r7 r8 vss sky130_fd_pr__res_high_po w=8 l=1.17
xs25 r8 r9 vss sky130_fd_pr__res_high_po w=8 l=1.17
xs26 r9 r10 vss sky130_fd_pr__res_high_po w=8 l=1.17
xs27 r10 r11 vss sky130_fd_pr__res_high_po w=8 l=1.17
xs28 r11 r12 vss sky130_fd_pr__res_high_po w=8 l=1.17
xs29 r12 e vss sky130_fd_pr__res_high_po w=8 l=1.17
xsink e nbref vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=11.16 ps=21.16  ; 100 uA, a copy of the NBREF diode

* REPLICA
* Sixteen stage-1 units in parallel quarter the replica's offset against one unit. Its input sits
* 0.12 V under VDD, so the target nodes c and e straddle the replica's output common mode.
xr1 rn a rt vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=48 ad=55.68 as=55.68 pd=219.8 ps=227.8  ; same 4 um fingers as the stages
xr2 rp c rt vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=48 ad=55.68 as=55.68 pd=219.8 ps=227.8
xlp1 vdd rp vss sky130_fd_pr__res_high_po w=9 l=16.46
xlp2 vdd rp vss sky130_fd_pr__res_high_po w=9 l=16.46
xlp3 vdd rp vss sky130_fd_pr__res_high_po w=9 l=16.46
xlp4 vdd rp vss sky130_fd_pr__res_high_po w=9 l=16.46
xlp5 vdd rp vss sky130_fd_pr__res_high_po w=9 l=16.46
xlp6 vdd rp vss sky130_fd_pr__res_high_po w=9 l=16.46
xlp7 vdd rp vss sky130_fd_pr__res_high_po w=9 l=16.46
xlp8 vdd rp vss sky130_fd_pr__res_high_po w=9 l=16.46
xlp9 vdd rp vss sky130_fd_pr__res_high_po w=9 l=16.46
xlp10 vdd rp vss sky130_fd_pr__res_high_po w=9 l=16.46
xlp11 vdd rp vss sky130_fd_pr__res_high_po w=9 l=16.46
xlp12 vdd rp vss sky130_fd_pr__res_high_po w=9 l=16.46
xlp13 vdd rp vss sky130_fd_pr__res_high_po w=9 l=16.46
xlp14 vdd rp vss sky130_fd_pr__res_high_po w=9 l=16.46
xlp15 vdd rp vss sky130_fd_pr__res_high_po w=9 l=16.46
xlp16 vdd rp vss sky130_fd_pr__res_high_po w=9 l=16.46
xln1 vdd rn vss sky130_fd_pr__res_high_po w=9 l=16.46
xln2 vdd rn vss sky130_fd_pr__res_high_po w=9 l=16.46
xln3 vdd rn vss sky130_fd_pr__res_high_po w=9 l=16.46
xln4 vdd rn vss sky130_fd_pr__res_high_po w=9 l=16.46
xln5 vdd rn vss sky130_fd_pr__res_high_po w=9 l=16.46
xln6 vdd rn vss sky130_fd_pr__res_high_po w=9 l=16.46
xln7 vdd rn vss sky130_fd_pr__res_high_po w=9 l=16.46
xln8 vdd rn vss sky130_fd_pr__res_high_po w=9 l=16.46
xln9 vdd rn vss sky130_fd_pr__res_high_po w=9 l=16.46
xln10 vdd rn vss sky130_fd_pr__res_high_po w=9 l=16.46
xln11 vdd rn vss sky130_fd_pr__res_high_po w=9 l=16.46
xln12 vdd rn vss sky130_fd_pr__res_high_po w=9 l=16.46
xln13 vdd rn vss sky130_fd_pr__res_high_po w=9 l=16.46
xln14 vdd rn vss sky130_fd_pr__res_high_po w=9 l=16.46
xln15 vdd rn vss sky130_fd_pr__res_high_po w=9 l=16.46
xln16 vdd rn vss sky130_fd_pr__res_high_po w=9 l=16.46
xrt rt nbpre vss vss sky130_fd_pr__nfet_01v8 w=640 l=0.25 nf=64 ad=185.6 as=185.6 pd=677.1 ps=697.1  ; sixteen unit tails

* ERROR SUM
* Passive averaging leaves only the gain error at the amplifier, so its pair never leaves
* its linear range, and the comparison rests on resistor ratios alone.
xep1 rp ep vss sky130_fd_pr__res_high_po w=0.5 l=76.0  ; 50 kohm, far above the 40 ohm replica load
xep2 e ep vss sky130_fd_pr__res_high_po w=0.5 l=76.0
xen1 rn en vss sky130_fd_pr__res_high_po w=0.5 l=76.0
xen2 c en vss sky130_fd_pr__res_high_po w=0.5 l=76.0

* AMPLIFIER
xa1 x1 ep ta vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=2 ad=9.28 as=9.28 pd=33.16 ps=65.16  ; weak inversion, 64 um^2 for 0.6 mV of offset
xa2 y1 en ta vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=2 ad=9.28 as=9.28 pd=33.16 ps=65.16
xta ta nbref vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  ; about 1.2 uA keeps the first stage's gm, and so the loop's crossover, low
xrx1 vdd x1 vss sky130_fd_pr__res_high_po w=0.5 l=615.3  ; 400 kohm, DC gain without moving the crossover
xry1 vdd y1 vss sky130_fd_pr__res_high_po w=0.5 l=615.3
xcc1 x1 y1 sky130_fd_pr__cap_mim_m3_1 w=40 l=40  ; dominant pole, 16 pF across the first stage
xcc2 x1 y1 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcc3 x1 y1 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcc4 x1 y1 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcc5 x1 y1 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xb1 x2 x1 tb vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16
xb2 y2 y1 tb vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16
xtb tb nbref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 20 uA
xrx2 vdd x2 vss sky130_fd_pr__res_high_po w=0.5 l=91.4
xry2 vdd y2 vss sky130_fd_pr__res_high_po w=0.5 l=91.4
xc1 y3 x2 tc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; small gates keep the second stage's pole above 40 MHz
xc2 ctlo y2 tc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtc tc nbref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 20 uA
xrx3 vdd y3 vss sky130_fd_pr__res_high_po w=0.5 l=57.5  ; 38 kohm puts the balanced output where the sink starts to conduct
xry3 vdd ctlo vss sky130_fd_pr__res_high_po w=0.5 l=57.5

* TAIL DRIVE
* The NBPRE diode gets the limiter current less what the sink takes, so the tails never exceed
* about twice their typical current and cannot latch in triode with the replica gain below target.
xf vdd ctli f vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; level shift to the sink gate
xtf f nbref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 10 uA
xn nbpre f vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=34.32 ps=50.32  ; sink, rises with the gain error, wide for gm
xnp pbl nbref vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; 50 uA into the limiter bias
xpd pbl pbl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlim nbpre pbl vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.5 nf=4 ad=8.12 as=8.12 pd=30.32 ps=44.32  ; 160 uA limit, about twice the typical diode current
xd nbpre nbpre vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 1:10 to one unit tail, enough gm to keep the NBPRE pole above 30 MHz
.ends vd_gain

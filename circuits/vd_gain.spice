.subckt vd_gain nbpre ctlo ctli nbref vdd vss

* REFERENCE STRING
* The string current is a quarter of a unit tail, so the replica input (a to c) is a quarter of the
* stage swing and sits near the stages' common mode at every corner, and the replica compresses by
* about the same share everywhere. The target (c to e) is the input times 12.75/8, set under 1.65
* by that compression.
xs1 vdd t1 vss sky130_fd_pr__res_high_po w=8 l=0.68  ; 80 ohm units
xs2 t1 t2 vss sky130_fd_pr__res_high_po w=8 l=0.68
xs3 t2 t3 vss sky130_fd_pr__res_high_po w=8 l=0.68
xs4 t3 t4 vss sky130_fd_pr__res_high_po w=8 l=0.68
xs5 t4 t5 vss sky130_fd_pr__res_high_po w=8 l=0.68
xs6 t5 t6 vss sky130_fd_pr__res_high_po w=8 l=0.68
xs7 t6 t7 vss sky130_fd_pr__res_high_po w=8 l=0.68
xs8 t7 a vss sky130_fd_pr__res_high_po w=8 l=0.68
xs9 a i1 vss sky130_fd_pr__res_high_po w=8 l=0.68
xs10 i1 i2 vss sky130_fd_pr__res_high_po w=8 l=0.68
xs11 i2 i3 vss sky130_fd_pr__res_high_po w=8 l=0.68
xs12 i3 i4 vss sky130_fd_pr__res_high_po w=8 l=0.68
xs13 i4 i5 vss sky130_fd_pr__res_high_po w=8 l=0.68
xs14 i5 i6 vss sky130_fd_pr__res_high_po w=8 l=0.68
xs15 i6 i7 vss sky130_fd_pr__res_high_po w=8 l=0.68
xs16 i7 c vss sky130_fd_pr__res_high_po w=8 l=0.68
xs17 c r1 vss sky130_fd_pr__res_high_po w=8 l=0.68
xs18 r1 r2 vss sky130_fd_pr__res_high_po w=8 l=0.68
xs19 r2 r3 vss sky130_fd_pr__res_high_po w=8 l=0.68
xs20 r3 r4 vss sky130_fd_pr__res_high_po w=8 l=0.68
xs21 r4 r5 vss sky130_fd_pr__res_high_po w=8 l=0.68
xs22 r5 r6 vss sky130_fd_pr__res_high_po w=8 l=0.68
xs23 r6 r7 vss sky130_fd_pr__res_high_po w=8 l=0.68
xs24 r7 r8 vss sky130_fd_pr__res_high_po w=8 l=0.68
xs25 r8 r9 vss sky130_fd_pr__res_high_po w=8 l=0.68
xs26 r9 r10 vss sky130_fd_pr__res_high_po w=8 l=0.68
xs27 r10 r11 vss sky130_fd_pr__res_high_po w=8 l=0.68
xs28 r11 r12 vss sky130_fd_pr__res_high_po w=8 l=0.68
xs29 r12 e vss sky130_fd_pr__res_high_po w=8 l=0.68  ; one unit beside three in series makes the last 0.75
xs30 r12 q1 vss sky130_fd_pr__res_high_po w=8 l=0.68
xs31 q1 q2 vss sky130_fd_pr__res_high_po w=8 l=0.68
xs32 q2 e vss sky130_fd_pr__res_high_po w=8 l=0.68
xsink e nbpre vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; one tail finger, a quarter of the unit current

* REPLICA
* Sixteen stage-1 units in parallel quarter the replica's offset against one unit.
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
* its linear range, and the comparison rests on resistor ratios alone. The 20 kohm arms keep the
* summing-node pole near 45 MHz against the amplifier's input capacitance.
xep1 rp ep vss sky130_fd_pr__res_high_po w=0.5 l=29.76
xep2 e ep vss sky130_fd_pr__res_high_po w=0.5 l=29.76
xen1 rn en vss sky130_fd_pr__res_high_po w=0.5 l=29.76
xen2 c en vss sky130_fd_pr__res_high_po w=0.5 l=29.76

* AMPLIFIER
xa1 x1 ep ta vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=2 ad=9.28 as=9.28 pd=33.16 ps=65.16  ; weak inversion, 64 um^2 for 0.6 mV of offset
xa2 y1 en ta vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=2 ad=9.28 as=9.28 pd=33.16 ps=65.16
xta ta nbref vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  ; about 1.2 uA
xrx1 vdd x1 vss sky130_fd_pr__res_high_po w=0.5 l=615.3  ; 400 kohm
xry1 vdd y1 vss sky130_fd_pr__res_high_po w=0.5 l=615.3
xcc1 x1 y1 sky130_fd_pr__cap_mim_m3_1 w=40 l=40  ; dominant pole, 3.2 pF across the first stage
xb1 x2 x1 tb vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16
xb2 y2 y1 tb vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16
xtb tb nbref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 20 uA
xrx2 vdd x2 vss sky130_fd_pr__res_high_po w=0.5 l=91.4
xry2 vdd y2 vss sky130_fd_pr__res_high_po w=0.5 l=91.4

* TAIL DRIVE
* The last pair steers a fixed current, and its mirror feeds the NBPRE diode, so the tails can never
* exceed twice their balanced current and the drive changes the diode current in proportion.
xc1 vdd x2 tc vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc2 ctlo y2 tc vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtc tc nbref vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58  ; 90 uA, 450 uA at most into NBPRE
xpd ctlo ctlo vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16
xpo nbpre ctli vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=10 ad=23.2 as=23.2 pd=85.8 ps=101.8  ; 1:5, balanced at the hot corners' need
xd nbpre nbpre vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16  ; 1:5 to one unit tail, NBPRE pole near 50 MHz
.ends vd_gain

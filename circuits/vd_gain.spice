.subckt vd_gain nbpre ctlo ctli nbref phase1 phase2 vdd vss

* REFERENCE STRING
* The string current is half a unit tail, so the replica input (a to c) is 9/32 of the stage swing
* and sits near the stages' common mode at every corner, and the replica compresses by about the
* same share everywhere. The target (c to e) is 28 1/3 units over 9 of the input. The weighted sum
* below halves it, so the replica is held at 1.574, under 1.65 by that compression. The replica gain
* must stay above 1.5675 for the start-up check, which bounds the input and so the share of replica
* offset; a target of 28.25 units would leave the replica near 1.568 at ss_hot, so a third it is.
xs1 vdd t1 vss sky130_fd_pr__res_high_po w=32 l=2.64  ; 40 ohm units, wide and long so the heads add little mismatch
xs2 t1 t2 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs3 t2 t3 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs4 t3 t4 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs5 t4 t5 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs6 t5 t6 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs7 t6 t7 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs8 t7 a vss sky130_fd_pr__res_high_po w=32 l=2.64
xs9 a i1 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs10 i1 i2 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs11 i2 i3 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs12 i3 i4 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs13 i4 i5 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs14 i5 i6 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs15 i6 i7 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs16 i7 i8 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs17 i8 c vss sky130_fd_pr__res_high_po w=32 l=2.64
xs18 c r1 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs19 r1 r2 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs20 r2 r3 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs21 r3 r4 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs22 r4 r5 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs23 r5 r6 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs24 r6 r7 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs25 r7 r8 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs26 r8 r9 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs27 r9 r10 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs28 r10 r11 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs29 r11 r12 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs30 r12 r13 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs31 r13 r14 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs32 r14 r15 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs33 r15 r16 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs34 r16 r17 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs35 r17 r18 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs36 r18 r19 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs37 r19 r20 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs38 r20 r21 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs39 r21 r22 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs40 r22 r23 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs41 r23 r24 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs42 r24 r25 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs43 r25 r26 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs44 r26 r27 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs45 r27 r28 vss sky130_fd_pr__res_high_po w=32 l=2.64
xs46 r28 e vss sky130_fd_pr__res_high_po w=32 l=2.64  ; three in parallel make the last third of a unit
xs47 r28 e vss sky130_fd_pr__res_high_po w=32 l=2.64
xs48 r28 e vss sky130_fd_pr__res_high_po w=32 l=2.64
xsink e nbpre vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=2 ad=5.8 as=5.8 pd=21.16 ps=41.16  ; two tail fingers, half the unit current

* REPLICA
* Six stage-1 units. The pair offset is chopped rather than paid for in area, and the drains sit
* on their load banks as in the stages, with no switch between them.
xr1 rn g1 rt vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=18 ad=20.88 as=20.88 pd=82.44 ps=90.44  ; same 4 um fingers as the stages
xr2 rp g2 rt vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=18 ad=20.88 as=20.88 pd=82.44 ps=90.44
xlp1 vdd rp vss sky130_fd_pr__res_high_po w=9 l=16.46
xlp2 vdd rp vss sky130_fd_pr__res_high_po w=9 l=16.46
xlp3 vdd rp vss sky130_fd_pr__res_high_po w=9 l=16.46
xlp4 vdd rp vss sky130_fd_pr__res_high_po w=9 l=16.46
xlp5 vdd rp vss sky130_fd_pr__res_high_po w=9 l=16.46
xlp6 vdd rp vss sky130_fd_pr__res_high_po w=9 l=16.46
xln1 vdd rn vss sky130_fd_pr__res_high_po w=9 l=16.46
xln2 vdd rn vss sky130_fd_pr__res_high_po w=9 l=16.46
xln3 vdd rn vss sky130_fd_pr__res_high_po w=9 l=16.46
xln4 vdd rn vss sky130_fd_pr__res_high_po w=9 l=16.46
xln5 vdd rn vss sky130_fd_pr__res_high_po w=9 l=16.46
xln6 vdd rn vss sky130_fd_pr__res_high_po w=9 l=16.46
xrt rt nbpre vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.25 nf=24 ad=69.6 as=69.6 pd=253.92 ps=273.92  ; six unit tails

* INPUT CHOPPER
* PMOS switches, because the taps sit 0.1 to 0.2 V under VDD. At 16 um the gates swap in about
* 0.2 ns. The swaps still cost about 0.7% of stage gain against the two static phases.
xia1 g1 phase1 a vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32
xic1 g2 phase1 c vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32
xic2 g1 phase2 c vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32
xia2 g2 phase2 a vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32

* OUTPUT CHOPPER
* The bank heads swap onto the replica arms of the error sum, so hp - hn keeps the sign of the
* gain while the pair offset and the bank mismatch alternate. A switch between a drain and its
* bank would lower that drain by its drop and cost about 7% of replica gain through the short
* pair's output resistance, so these switches only carry the arm current (about 14 uA).
xop1 hp phase1 rp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=11.6 as=11.6 pd=45.8 ps=53.8
xon1 hn phase1 rn vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=11.6 as=11.6 pd=45.8 ps=53.8
xop2 hp phase2 rn vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=11.6 as=11.6 pd=45.8 ps=53.8
xon2 hn phase2 rp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=11.6 as=11.6 pd=45.8 ps=53.8

* ERROR SUM
* Each summing node takes the replica side through one arm unit and the string side through two,
* so the replica output carries two thirds of the weight and the amplifier offset counts 1.5 times
* instead of twice. The comparison rests on unit ratios alone. The arms are 10 kohm units, so the
* summing nodes stay fast against the larger amplifier pair.
* The always-on PMOS in each string arm balances the chopper switch in the replica arm. It is
* half as wide as the switch, but it sits lower, so it adds a little more than twice the switch's
* resistance, and the excess makes up for the arm current's drop in the 107 ohm banks.
xep1 hp ep vss sky130_fd_pr__res_high_po w=4 l=121.99  ; 4 um wide for 0.1% matching
xdp ep vss sp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=5 ad=5.8 as=5.8 pd=22.9 ps=26.9
xep2 sp em vss sky130_fd_pr__res_high_po w=4 l=121.99
xep3 em e vss sky130_fd_pr__res_high_po w=4 l=121.99
xen1 hn en vss sky130_fd_pr__res_high_po w=4 l=121.99
xdn en vss sn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=5 ad=5.8 as=5.8 pd=22.9 ps=26.9
xen2 sn cm vss sky130_fd_pr__res_high_po w=4 l=121.99
xen3 cm c vss sky130_fd_pr__res_high_po w=4 l=121.99

* AMPLIFIER
xa1 x1 ep ta vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=4 ad=18.56 as=18.56 pd=66.32 ps=98.32  ; weak inversion, 128 um^2 for 0.4 mV of offset
xa2 y1 en ta vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=4 ad=18.56 as=18.56 pd=66.32 ps=98.32
xta ta nbref vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  ; about 1.2 uA
xrx1 vdd x1 vss sky130_fd_pr__res_high_po w=0.5 l=615.3  ; 400 kohm
xry1 vdd y1 vss sky130_fd_pr__res_high_po w=0.5 l=615.3
xcc1 x1 y1 sky130_fd_pr__cap_mim_m3_1 w=58 l=58  ; dominant pole, 6.7 pF across the first stage
xb1 x2 x1 tb vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=34.32 ps=50.32
xb2 y2 y1 tb vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=34.32 ps=50.32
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
xd nbpre nbpre vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16  ; 1:5 to one unit tail
.ends vd_gain

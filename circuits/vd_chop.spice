.subckt vd_chop phase1 phase2 nbref vdd vss

* BIAS
xnp pb nbref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RING
* Five current-starved stages, sourcing 10 uA and sinking 5 uA, run near 35 MHz. The stronger
* source pins the operating point, where every node sits at the midpoint, to VDD less the LVT
* Vsg at 5 uA (1.0 V at ss_cold, up to 1.4 V), well above the buffer threshold (0.47 to 0.67 V).
xps1 ps1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 r1 r5 ps1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; LVT lifts the midpoint by about 0.2 V at ss_cold
xn1 r1 r5 ns1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns1 ns1 nbref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc1 r1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2  ; sets the rate with the 5 uA sink
xps2 ps2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 r2 r1 ps2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 r2 r1 ns2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns2 ns2 nbref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc2 r2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xps3 ps3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 r3 r2 ps3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 r3 r2 ns3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns3 ns3 nbref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc3 r3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xps4 ps4 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 r4 r3 ps4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4 r4 r3 ns4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns4 ns4 nbref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc4 r4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xps5 ps5 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5 r5 r4 ps5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn5 r5 r4 ns5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns5 ns5 nbref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc5 r5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* BUFFER
xpb1 clkb r5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak, so the threshold sits low
xnb1 clkb r5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb2 clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb2 clk clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TOGGLE FLIP-FLOP
* Dividing by two makes the duty exactly 50%, so the offset cancels, whatever the ring's own duty.
xpt1 d clk m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnt1 d clkb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpm1 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnm1 mb m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stronger than xnm2, so the master latch is not symmetric
xpm2 mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnm2 mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt2 mf clkb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnt2 mf clk m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt3 mb clkb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnt3 mb clk s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps1q q s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xns1q q s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps2q d q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xns2q d q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt4 d clk s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnt4 d clkb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The operating point gives the latches no state of their own. At the operating point the clock
* is high and the master latch closed, so m alone sets the state: it is held at 0 V while a
* transient's operating point is solved and released at the start. Without it the search could end
* with the master balanced (source stepping at ff_cold), which a transient then resolves in hundreds
* of tiny steps (519 s against 7 s at the other corners for out_block). With uic, every node starts
* at 0 V anyway. A .op or .ac analysis only starts its search from the nodeset; the phase drivers
* below give clean phases even from a balanced latch.
.nodeset v(m)=0
.ic v(m)=0

* PHASE DRIVERS
* Both phases come from q alone, through an input inverter whose threshold sits low (0.45 to 0.6 V)
* like the buffer's. The operating point can leave the latches at their balanced point (about
* 0.88 V on every flip-flop node at ff_cold in the whole driver); that inverter then still reads a
* clean high, so the phases stay complementary at the rails and one switch set is on.
* A plain inverter after it restores a sharp edge, and each phase drives 112 um of PMOS switch gates.
xpa1 qa q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak, so the threshold sits low
xna1 qa q vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps qs qa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xns qs qa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa2 phase1 qs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna2 phase1 qs vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb1d db qs vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb1d db qs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb2d phase2 db vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb2d phase2 db vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vd_chop

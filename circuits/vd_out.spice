.subckt vd_out inp inn outp outn vterm nbout range mod2 mod1 mod0 vdd vss

* OUTPUT PAIRS
* Each range copy of the tail drives its own pair through its own cascode and tail node, so the pair
* runs at the same current density in both ranges. At each crossover the tail node dips and its
* capacitance takes current from the pair, which delays the OUTP turn-on and advances its turn-off.
* The effect grows as the density falls, so a pair sized for the high range alone would shorten the
* low range's pulses most.
* OUTP has a third more width than OUTN on purpose. It takes more than half the tail at the crossing
* point, which moves both edges back. A wider OUTP leaks more in the zero state, so the off-side share
* (0.94 % at ff_hot) bounds the ratio.
xpairp_low outp inp tail_low vss sky130_fd_pr__nfet_01v8 w=133.36 l=0.18 nf=16 ad=19.34 as=21.76 pd=138 ps=155.25  ; L = 0.18 because DIBL turns the IBIAS drop on OUTP into pulse-width distortion
xpairn_low outn inn tail_low vss sky130_fd_pr__nfet_01v8 w=100.02 l=0.18 nf=12 ad=14.5 as=16.92 pd=103.5 ps=120.75  ; 43 uA/um at 4.35 mA, 99 % switched at 0.35 V at ss_hot
xpairp_high outp inp tail_high vss sky130_fd_pr__nfet_01v8 w=133.36 l=0.18 nf=16 ad=19.34 as=21.76 pd=138 ps=155.25  ; same as the low-range pair
xpairn_high outn inn tail_high vss sky130_fd_pr__nfet_01v8 w=100.02 l=0.18 nf=12 ad=14.5 as=16.92 pd=103.5 ps=120.75

* TAIL REFERENCE
* Every tail and reference mirror finger is 24 um at L = 1 over its own 12 um switch finger. Fingers
* of 7 um or more fall in the same model bin as the whole device, so the extracted fingers keep the
* ratio, and the reference lives here so that the tail never copies a device outside the extracted core.
* The reference is a cascoded diode built like a segment, which puts its mirror drain where the tail's sit.
xref_cascode nbout vcas ref_stack vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  ; 29 uA/um, the density of each tail cascode at its range maximum
xref_range ref_stack vdd ref_drain vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  ; one 8 um finger per two mirror fingers, as in the segments
xref_mirror ref_drain nbout ref_source vss sky130_fd_pr__nfet_01v8 w=192 l=1 nf=8 ad=27.84 as=34.8 pd=194.3 ps=242.9  ; 8 fingers take the 914.3 uA from vd_bias, enough area that the reference is not the largest part of the imod sigma
xref_switch ref_source vdd vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9

* TAIL SEGMENTS, LOW RANGE
* A finger sinks an eighth of the reference (114.3 uA). An LSB is two fingers and the base 24, so the
* ranges span 2.743 to 4.343 mA and twice that, each end about 8.6 % inside its limit.
xmirror_base_low drain_base_low nbout source_base_low vss sky130_fd_pr__nfet_01v8 w=576 l=1 nf=24 ad=83.52 as=90.48 pd=583 ps=631.5  ; 12 LSB
xmod_base_low source_base_low vdd vss vss sky130_fd_pr__nfet_01v8 w=288 l=0.15 nf=24 ad=41.76 as=45.24 pd=295 ps=319.5
xrange_base_low stack_low vdd drain_base_low vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1
xmirror_bit0_low drain_bit0_low nbout source_bit0_low vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16  ; 1 LSB
xmod_bit0_low source_bit0_low mod0 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xrange_bit0_low stack_low vdd drain_bit0_low vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_bit1_low drain_bit1_low nbout source_bit1_low vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.7  ; 2 LSB
xmod_bit1_low source_bit1_low mod1 vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xrange_bit1_low stack_low vdd drain_bit1_low vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmirror_bit2_low drain_bit2_low nbout source_bit2_low vss sky130_fd_pr__nfet_01v8 w=192 l=1 nf=8 ad=27.84 as=34.8 pd=194.3 ps=242.9  ; 4 LSB
xmod_bit2_low source_bit2_low mod2 vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
xrange_bit2_low stack_low vdd drain_bit2_low vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* TAIL SEGMENTS, HIGH RANGE COPY
xmirror_base_high drain_base_high nbout source_base_high vss sky130_fd_pr__nfet_01v8 w=576 l=1 nf=24 ad=83.52 as=90.48 pd=583 ps=631.5  ; same as the low-range copy
xmod_base_high source_base_high vdd vss vss sky130_fd_pr__nfet_01v8 w=288 l=0.15 nf=24 ad=41.76 as=45.24 pd=295 ps=319.5
xrange_base_high stack_high range drain_base_high vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1
xmirror_bit0_high drain_bit0_high nbout source_bit0_high vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16  ; same as the low-range copy
xmod_bit0_high source_bit0_high mod0 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xrange_bit0_high stack_high range drain_bit0_high vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_bit1_high drain_bit1_high nbout source_bit1_high vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.7  ; same as the low-range copy
xmod_bit1_high source_bit1_high mod1 vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xrange_bit1_high stack_high range drain_bit1_high vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmirror_bit2_high drain_bit2_high nbout source_bit2_high vss sky130_fd_pr__nfet_01v8 w=192 l=1 nf=8 ad=27.84 as=34.8 pd=194.3 ps=242.9  ; same as the low-range copy
xmod_bit2_high source_bit2_high mod2 vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
xrange_bit2_high stack_high range drain_bit2_high vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* TAIL CASCODES
* Each copy's cascode lifts its mirror drains and range switches off its tail node. Without it the
* tail current dips by about 1 mA at every crossover, which delays the OUTP turn-on and advances its
* turn-off, about 12 ps of pulse-width distortion in the laser current. The tail node still falls by
* about 90 mV at each crossover, so vcas has a large decap and the range switches stay narrow.
xcascode_low tail_low vcas stack_low vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64  ; 29 uA/um at 4.35 mA
xcascode_high tail_high vcas stack_high vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64  ; same as the low-range cascode
xcas_sink cas_p nbout vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; one tail finger with its source on VSS, about 126 uA
xcas_pdiode cas_p cas_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcas_psource vcas cas_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcas_replica vcas vcas cas_r vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; cascode density, so the stack sits at the resistor drop
xcas_res cas_r vss vss sky130_fd_pr__res_high_po w=2 l=21.5  ; 3.2 kOhm at 126 uA puts the mirror drains near 0.33 V at tt
xcas_decap vcas vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40  ; 3.2 pF holds vcas against the tail dip

* BACK-TERMINATIONS
xtermp0 outp vterm vss sky130_fd_pr__res_high_po w=15 l=12.56  ; six 300 ohm units, 90 um keeps res low under 100 uA/um
xtermp1 outp vterm vss sky130_fd_pr__res_high_po w=15 l=12.56  ; parallel unit
xtermp2 outp vterm vss sky130_fd_pr__res_high_po w=15 l=12.56  ; parallel unit
xtermp3 outp vterm vss sky130_fd_pr__res_high_po w=15 l=12.56  ; parallel unit
xtermp4 outp vterm vss sky130_fd_pr__res_high_po w=15 l=12.56  ; parallel unit
xtermp5 outp vterm vss sky130_fd_pr__res_high_po w=15 l=12.56  ; parallel unit
xtermn0 outn vterm vss sky130_fd_pr__res_high_po w=15 l=12.56  ; six 300 ohm units, 90 um keeps res low under 100 uA/um
xtermn1 outn vterm vss sky130_fd_pr__res_high_po w=15 l=12.56  ; parallel unit
xtermn2 outn vterm vss sky130_fd_pr__res_high_po w=15 l=12.56  ; parallel unit
xtermn3 outn vterm vss sky130_fd_pr__res_high_po w=15 l=12.56  ; parallel unit
xtermn4 outn vterm vss sky130_fd_pr__res_high_po w=15 l=12.56  ; parallel unit
xtermn5 outn vterm vss sky130_fd_pr__res_high_po w=15 l=12.56  ; parallel unit

* VTERM DECOUPLING
* The back-terminations return to VTERM, which a VCSEL board leaves on this decoupling alone, so their
* AC current never crosses a bond wire. With matched pad loads it carries only the imbalance.
xdecap_vterm0 vss vterm sky130_fd_pr__cap_mim_m3_1 w=40 l=40  ; four 3.2 pF units above the VTERM bar
xdecap_vterm1 vss vterm sky130_fd_pr__cap_mim_m3_1 w=40 l=40  ; parallel unit
xdecap_vterm2 vss vterm sky130_fd_pr__cap_mim_m3_1 w=40 l=40  ; parallel unit
xdecap_vterm3 vss vterm sky130_fd_pr__cap_mim_m3_1 w=40 l=40  ; parallel unit

* VTERM CLAMP
* With VDD at 0 V and the laser anode up, this device holds VTERM about 1 V above VDD, so the
* back-terminations pull both pads down and the laser carries about 6 mA instead of the pads floating
* towards the anode. In operation VTERM sits below VDD and the device is off. VTERM is on the outer strips.
xclamp_vterm vdd vdd vterm vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2  ; 40 fingers of 5 um, so no strip carries more than 0.75 mA of the fault current

.ends vd_out

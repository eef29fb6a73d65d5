.subckt vd_bias iref nbref nbout ibias bias2 bias1 bias0 vdd vss

* MASTER
* IREF enters at the mirror gate, with the master cascode inside the diode loop, so the pin sits one
* mirror Vgs above the switch instead of a resistor drop higher.
* The cascode gate sits 0.47 V above the pin. A PMOS copy feeds that drop through xr, and its current
* returns into the pin, so the master carries IREF + IREF / 7 in 8 fingers, 14.3 uA each as before.
* Only 1/8 of the master current passes the PMOS copy, so its error reaches the DAC divided by 7.
* The PMOS loop devices run at L = 1 rather than 0.5, at the same W/L, because at L = 0.5 that seventh
* is the second largest share of the modulation-current spread.
* IREF alone pulls vcas up through xr when the loop is off, so there is no zero-current state.
* Every ratio-setting mirror finger (master, copy, DAC, output copy) is 4.5 um by 1.5 um, which keeps the
* W/L of a 3 um by 1 um finger at 2.25 times its area. The master mismatch dominates the modulation-current spread.
xr vcas iref vss sky130_fd_pr__res_high_po w=0.69 l=68.3  ; 33 kOhm, 0.47 V at 14.3 uA
xpmos_vcas vcas pgate vdd vdd sky130_fd_pr__pfet_01v8 w=28.7 l=1 nf=2 ad=4.162 as=8.323 pd=29.28 ps=58.56  ; 2 fingers of 14.35 um, 14.3 uA; 2.5 % wider than the diode fingers for the channel-length modulation at its lower Vsd
xcascode_ref iref vcas ref_drain vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9  ; 8 fingers, same density as a DAC cascode
xmirror_ref ref_drain iref ref_source vss sky130_fd_pr__nfet_01v8 w=36 l=1.5 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9  ; 8 fingers of 4.5 um, 14.3 uA a finger
xmirror_copy copy_drain iref ref_source vss sky130_fd_pr__nfet_01v8 w=13.5 l=1.5 nf=3 ad=2.61 as=2.61 pd=19.16 ps=19.16  ; 3 fingers, 42.9 uA for the PMOS diode
xcascode_copy pgate vcas copy_drain vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.25 nf=3 ad=0.87 as=0.87 pd=7.16 ps=7.16  ; 3 fingers of the DAC cascode
* The master and the copy share one always-on switch of 11 fingers at 14.3 uA each, like a DAC unit.
* Its drop sits in series with every mirror source, so the switch density must match the DAC exactly.
xswitch_ref ref_source vdd vss vss sky130_fd_pr__nfet_01v8 w=16.5 l=0.15 nf=11 ad=2.61 as=2.61 pd=21.48 ps=21.48  ; 11 fingers of 1.5 um, 7.5 mV drop

* BIAS DAC
* A unit is 142.9 uA (1/7 mA) in 10 fingers of each device. Base 28 units, BIAS0 3, BIAS1 6, BIAS2 12.
xcascode_base cascode vcas drain_base vss sky130_fd_pr__nfet_01v8 w=420 l=0.25 nf=280 ad=60.9 as=61.33 pd=501.2 ps=504.8  ; 280 fingers of 1.5 um
xmirror_base1 drain_base iref source_base vss sky130_fd_pr__nfet_01v8 w=630 l=1.5 nf=140 ad=91.35 as=92.66 pd=670.6 ps=680.2  ; 4.0 mA in two halves, each under the 1.01 mm bin limit
xmirror_base2 drain_base iref source_base vss sky130_fd_pr__nfet_01v8 w=630 l=1.5 nf=140 ad=91.35 as=92.66 pd=670.6 ps=680.2
xswitch_base source_base vdd vss vss sky130_fd_pr__nfet_01v8 w=420 l=0.15 nf=280 ad=60.9 as=61.33 pd=501.2 ps=504.8  ; always on, matches the bit switches

xcascode_bias0 cascode vcas drain_bias0 vss sky130_fd_pr__nfet_01v8 w=45 l=0.25 nf=30 ad=6.525 as=6.96 pd=53.7 ps=57.28  ; 30 fingers
xmirror_bias0 drain_bias0 iref source_bias0 vss sky130_fd_pr__nfet_01v8 w=135 l=1.5 nf=30 ad=19.57 as=20.88 pd=143.7 ps=153.3  ; 0.429 mA, 3 units
xswitch_bias0 source_bias0 bias0 vss vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=30 ad=6.525 as=6.96 pd=53.7 ps=57.28  ; 30 fingers

xcascode_bias1 cascode vcas drain_bias1 vss sky130_fd_pr__nfet_01v8 w=90 l=0.25 nf=60 ad=13.05 as=13.48 pd=107.4 ps=111  ; 60 fingers
xmirror_bias1 drain_bias1 iref source_bias1 vss sky130_fd_pr__nfet_01v8 w=270 l=1.5 nf=60 ad=39.15 as=40.45 pd=287.4 ps=297  ; 0.857 mA, 6 units
xswitch_bias1 source_bias1 bias1 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=60 ad=13.05 as=13.48 pd=107.4 ps=111  ; 60 fingers

xcascode_bias2 cascode vcas drain_bias2 vss sky130_fd_pr__nfet_01v8 w=180 l=0.25 nf=120 ad=26.1 as=26.53 pd=214.8 ps=218.4  ; 120 fingers
xmirror_bias2 drain_bias2 iref source_bias2 vss sky130_fd_pr__nfet_01v8 w=540 l=1.5 nf=120 ad=78.3 as=79.6 pd=574.8 ps=584.4  ; 1.714 mA, 12 units
xswitch_bias2 source_bias2 bias2 vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.15 nf=120 ad=26.1 as=26.53 pd=214.8 ps=218.4  ; 120 fingers

* OUTER CASCODE
* Only this device loads the ibias pin. It runs dense so that the pin sees about 70 fF, and its gate on VDD needs no bias.
xcascode_pin ibias vdd cascode vss sky130_fd_pr__nfet_01v8 w=100 l=0.25 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4  ; 70 uA/um at 7 mA

* LOOP REFERENCE
xpmos_diode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=1 nf=6 ad=12.18 as=16.24 pd=85.74 ps=114.3  ; 6 fingers of 14 um, low density for headroom
xpmos_nbref nbref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=196 l=1 nf=14 ad=28.42 as=32.48 pd=200.1 ps=228.6  ; 14 fingers, 7/3 of the copy is 100 uA
xdiode_nbref1 nbref nbref vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; diode half, 10 uA/um like the loop mirrors
xdiode_nbref2 nbref nbref vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; diode half

* OUTPUT-TAIL REFERENCE
* A cascoded copy of 64 master fingers (914.3 uA) feeds a 1:1 PMOS mirror that sources into the
* reference diode of vd_out. Every device here is large, so the path adds little to the master's
* own mismatch, and the ratio into the tail is then set inside vd_out alone.
xcascode_out pout vcas drain_out vss sky130_fd_pr__nfet_01v8 w=96 l=0.25 nf=64 ad=13.92 as=14.36 pd=114.6 ps=118.1  ; DAC cascode density
xmirror_out drain_out iref source_out vss sky130_fd_pr__nfet_01v8 w=288 l=1.5 nf=64 ad=41.76 as=43.06 pd=306.6 ps=316.1  ; 64 master fingers, 914.3 uA
xswitch_out source_out vdd vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=64 ad=13.92 as=14.36 pd=114.6 ps=118.1  ; always on, DAC switch density
xpmos_out_diode pout pout vdd vdd sky130_fd_pr__pfet_01v8 w=2560 l=1 nf=128 ad=371.2 as=377 pd=2597 ps=2638  ; large for matching, 1 um long for the headroom of xcascode_out at ss_cold
xpmos_out nbout pout vdd vdd sky130_fd_pr__pfet_01v8 w=2560 l=1 nf=128 ad=371.2 as=377 pd=2597 ps=2638  ; 1:1

* DECOUPLING
* xdecap_vcas ties the cascode gate to the pin, not to VSS. The returned current then reaches the pin at
* once through it, and only the 0.47 V drop settles with the 33 kOhm time constant.
xdecap_nbref nbref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  ; 2 pF
xdecap_vcas vcas iref sky130_fd_pr__cap_mim_m3_1 w=32 l=32  ; 2 pF, cascode gate to the pin
xdecap_iref iref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  ; 2 pF beside about 18 pF of mirror gates

.ends vd_bias

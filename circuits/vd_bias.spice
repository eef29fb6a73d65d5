.subckt vd_bias iref nbref nbout ibias bias2 bias1 bias0 vdd vss

* MASTER
* IREF sets the cascode gate on the iref pin and the mirror gate one resistor drop lower (self-biased wide-swing cascode).
* The drop must stay between the cascode overdrive and its threshold; 0.47 V at tt, and the DAC stays within 0.3 % from -35 % to +35 % of R.
xr iref nbias vss sky130_fd_pr__res_high_po w=0.69 l=8.85  ; 4.7 kOhm, 0.47 V at 100 uA
xcascode_ref nbias iref ref_drain vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.25 nf=7 ad=1.74 as=1.74 pd=14.32 ps=14.32  ; 7 fingers, same density as a DAC cascode
xmirror_ref ref_drain nbias ref_source vss sky130_fd_pr__nfet_01v8 w=21 l=1 nf=7 ad=3.48 as=3.48 pd=26.32 ps=26.32  ; 7 fingers of 3 um, 14.3 uA a finger
xmirror_copy copy_drain nbias ref_source vss sky130_fd_pr__nfet_01v8 w=9 l=1 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16  ; 3 fingers, 42.9 uA for the PMOS diode
xcascode_copy pgate iref copy_drain vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.25 nf=3 ad=0.87 as=0.87 pd=7.16 ps=7.16  ; 3 fingers of the DAC cascode
* The master and the copy share one always-on switch of 10 fingers, which carries 142.9 uA like a DAC unit.
* Its drop sits in series with every mirror source, so the switch density must match the DAC exactly.
xswitch_ref ref_source vdd vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=10 ad=2.175 as=2.61 pd=17.9 ps=21.48  ; 10 fingers of 1.5 um, 7.5 mV drop

* BIAS DAC
* A unit is 142.9 uA (1/7 mA) in 10 fingers of each device. Base 28 units, BIAS0 3, BIAS1 6, BIAS2 12.
xcascode_base cascode iref drain_base vss sky130_fd_pr__nfet_01v8 w=420 l=0.25 nf=280 ad=60.9 as=61.33 pd=501.2 ps=504.8  ; 280 fingers of 1.5 um
xmirror_base drain_base nbias source_base vss sky130_fd_pr__nfet_01v8 w=840 l=1 nf=280 ad=121.8 as=122.7 pd=921.2 ps=927.8  ; 4.0 mA, 40 times the master
xswitch_base source_base vdd vss vss sky130_fd_pr__nfet_01v8 w=420 l=0.15 nf=280 ad=60.9 as=61.33 pd=501.2 ps=504.8  ; always on, matches the bit switches

xcascode_bias0 cascode iref drain_bias0 vss sky130_fd_pr__nfet_01v8 w=45 l=0.25 nf=30 ad=6.525 as=6.96 pd=53.7 ps=57.28  ; 30 fingers
xmirror_bias0 drain_bias0 nbias source_bias0 vss sky130_fd_pr__nfet_01v8 w=90 l=1 nf=30 ad=13.05 as=13.92 pd=98.7 ps=105.3  ; 0.429 mA, 3 units
xswitch_bias0 source_bias0 bias0 vss vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=30 ad=6.525 as=6.96 pd=53.7 ps=57.28  ; 30 fingers

xcascode_bias1 cascode iref drain_bias1 vss sky130_fd_pr__nfet_01v8 w=90 l=0.25 nf=60 ad=13.05 as=13.48 pd=107.4 ps=111  ; 60 fingers
xmirror_bias1 drain_bias1 nbias source_bias1 vss sky130_fd_pr__nfet_01v8 w=180 l=1 nf=60 ad=26.1 as=26.97 pd=197.4 ps=204  ; 0.857 mA, 6 units
xswitch_bias1 source_bias1 bias1 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=60 ad=13.05 as=13.48 pd=107.4 ps=111  ; 60 fingers

xcascode_bias2 cascode iref drain_bias2 vss sky130_fd_pr__nfet_01v8 w=180 l=0.25 nf=120 ad=26.1 as=26.53 pd=214.8 ps=218.4  ; 120 fingers
xmirror_bias2 drain_bias2 nbias source_bias2 vss sky130_fd_pr__nfet_01v8 w=360 l=1 nf=120 ad=52.2 as=53.07 pd=394.8 ps=401.4  ; 1.714 mA, 12 units
xswitch_bias2 source_bias2 bias2 vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.15 nf=120 ad=26.1 as=26.53 pd=214.8 ps=218.4  ; 120 fingers

* OUTER CASCODE
* Only this device loads the ibias pin. It runs dense so that the pin sees about 70 fF, and its gate on VDD needs no bias.
xcascode_pin ibias vdd cascode vss sky130_fd_pr__nfet_01v8 w=100 l=0.25 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4  ; 70 uA/um at 7 mA

* LOOP REFERENCE
xpmos_diode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=0.5 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32  ; 6 fingers of 7 um, low density for headroom
xpmos_nbref nbref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=98 l=0.5 nf=14 ad=14.21 as=16.24 pd=102.1 ps=116.6  ; 14 fingers, 7/3 of the copy is 100 uA
xdiode_nbref1 nbref nbref vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; diode half, 10 uA/um like the loop mirrors
xdiode_nbref2 nbref nbref vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; diode half

* OUTPUT-TAIL REFERENCE
* A cascoded copy of 64 master fingers (914.3 uA) feeds a 1:1 PMOS mirror that sources into the
* reference diode of vd_out. Every device here is large, so the path adds little to the master's
* own mismatch, and the ratio into the tail is then set inside vd_out alone.
xcascode_out pout iref drain_out vss sky130_fd_pr__nfet_01v8 w=96 l=0.25 nf=64 ad=13.92 as=14.36 pd=114.6 ps=118.1  ; DAC cascode density
xmirror_out drain_out nbias source_out vss sky130_fd_pr__nfet_01v8 w=192 l=1 nf=64 ad=27.84 as=28.71 pd=210.6 ps=217.2  ; 64 master fingers, 914.3 uA, twice the area of the first copy for the imod sigma
xswitch_out source_out vdd vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=64 ad=13.92 as=14.36 pd=114.6 ps=118.1  ; always on, DAC switch density
xpmos_out_diode pout pout vdd vdd sky130_fd_pr__pfet_01v8 w=2560 l=1 nf=128 ad=371.2 as=377 pd=2597 ps=2638  ; large for matching, 1 um long for the headroom of xcascode_out at ss_cold
xpmos_out nbout pout vdd vdd sky130_fd_pr__pfet_01v8 w=2560 l=1 nf=128 ad=371.2 as=377 pd=2597 ps=2638  ; 1:1

* DECOUPLING
* The caps on iref and nbias stop the pad swing, coupled through the cascode overlap, from moving the mirror gates.
xdecap_nbref nbref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  ; 2 pF
xdecap_iref iref vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45  ; 4 pF on the cascode gate
xdecap_nbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  ; 2 pF beside 8 pF of DAC gates

.ends vd_bias

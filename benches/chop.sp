chop: the chopped gain loop after a supply ramp, chop frequency, averaged replica gain and NBPRE ripple
.include circuits/weyvcseldrive.spice

* SUPPLY AND REFERENCE RAMP
* The oscillator only starts from a ramp. From an operating point it would sit at its midpoint.
vdd vdd 0 pwl(0 0 0.5u {vdd})
vdd_chop vdd_chop 0 pwl(0 0 0.5u {vdd})
iref vdd nbref pwl(0 0 0.5u 100u)

* DRIVER CORE FROM ITS LEAVES
* The stages, the offset loop and vd_gain come in the order of the loops bench, so that a
* mismatch sample draws the same devices alike in both. The output stage is left out.
xterm inp inn vdd 0 vd_term
xs1 inp inn s1p s1n nbpre vdd 0 vd_stage1
xs2 s1p s1n s2p s2n nbpre vdd 0 vd_stage2
xs3 s2p s2n s3p s3n nbpre vdd 0 vd_stage3
xs4 s3p s3n s4p s4n nbpre vdd 0 vd_stage4
xocl s4p s4n oclp ocln oclp ocln s1p s1n nbref vdd 0 vd_ocl
xgain nbpre gctl gctl nbref phase1 phase2 vdd 0 vd_gain
xchop phase1 phase2 nbref vdd_chop 0 vd_chop
cws1p s1p 0 5f
cws1n s1n 0 5f
cws2p s2p 0 6f
cws2n s2n 0 6f
cws3p s3p 0 8f
cws3n s3n 0 8f
cwnbpre nbpre 0 30f

* NBREF
* The diode and decoupling of vd_bias, fed with the 100 uA that its master sets.
xdiode1 nbref nbref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdiode2 nbref nbref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdecap nbref 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.control
set num_threads=1
save v(vdd) i(vdd_chop) v(phase1) v(nbpre) v(xgain.rp) v(xgain.rn) v(xgain.a) v(xgain.c)
tran 0.5n 2.5u 0 1n uic
let tend = time[length(time) - 1]
if tend < 2.499e-6
  echo chop: the run stopped early
  quit 1
end

* TEN WHOLE CHOP PERIODS AFTER SETTLING
let half = v(vdd)[length(time) - 1] / 2
meas tran tstart when v(phase1)=half rise=1 from=1.5u
meas tran tstop when v(phase1)=half rise=11 from=1.5u
let chop_mhz = 10 / (tstop - tstart) / 1e6

* The replica output changes sign with the phase, so its magnitude is averaged.
let gain = abs(v(xgain.rp) - v(xgain.rn)) / (v(xgain.a) - v(xgain.c))
meas tran chop_gain avg gain from=tstart to=tstop
meas tran nbpre_v avg v(nbpre) from=tstart to=tstop
meas tran nbpre_max max v(nbpre) from=tstart to=tstop
meas tran nbpre_min min v(nbpre) from=tstart to=tstop
meas tran chop_supply avg i(vdd_chop) from=tstart to=tstop
let nbpre_ripple_mv = 1e3 * (nbpre_max - nbpre_min)
let chop_ua = -1e6 * chop_supply
echo "chop_mhz = $&chop_mhz"
echo "chop_gain = $&chop_gain"
echo "nbpre_v = $&nbpre_v"
echo "nbpre_ripple_mv = $&nbpre_ripple_mv"
echo "chop_ua = $&chop_ua"
.endc
.end

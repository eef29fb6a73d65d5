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

* STAGE-GAIN PROBE
* A square of +-20 uA into the 100 ohm termination gives +-2 mV at the stage-1 input. Its 20 ns
* plateaus sit far above the stage poles and far under the offset loop's crossover, so the
* plateau steps give the gains of the running chopped loop, ripple and swaps included. The square
* starts at 20 ns: a probe held at one sign until the loop has settled leaves the offset loop
* settled against it, and its relaxation in the window reads as a stage gain about 1.4% high.
iprobep 0 inp pulse(-20u 20u 20n 0.1n 0.1n 19.9n 40n)
iproben 0 inn pulse(20u -20u 20n 0.1n 0.1n 19.9n 40n)

* NBREF
* The diode and decoupling of vd_bias, fed with the 100 uA that its master sets.
xdiode1 nbref nbref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdiode2 nbref nbref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdecap nbref 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.control
set num_threads=1
save v(vdd) i(vdd_chop) v(phase1) v(nbpre) v(xgain.rp) v(xgain.rn) v(xgain.a) v(xgain.c)
save v(inp) v(inn) v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n)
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
* STAGE GAINS FROM THE PLATEAU STEPS
* Each plateau is read 1 ns before its end, and the steps of 40 plateaus are summed.
let vin = v(inp) - v(inn)
let vs1 = v(s1p) - v(s1n)
let vs2 = v(s2p) - v(s2n)
let vs3 = v(s3p) - v(s3n)
let step_in = 0
let step_s1 = 0
let step_s2 = 0
let step_s3 = 0
let k = 0
while k < 20
  let t_high = 1.5e-6 + 40e-9 * k + 19e-9
  let t_low = t_high + 20e-9
  meas tran in_high find vin at=$&t_high
  meas tran in_low find vin at=$&t_low
  meas tran s1_high find vs1 at=$&t_high
  meas tran s1_low find vs1 at=$&t_low
  meas tran s2_high find vs2 at=$&t_high
  meas tran s2_low find vs2 at=$&t_low
  meas tran s3_high find vs3 at=$&t_high
  meas tran s3_low find vs3 at=$&t_low
  let step_in = step_in + in_high - in_low
  let step_s1 = step_s1 + s1_high - s1_low
  let step_s2 = step_s2 + s2_high - s2_low
  let step_s3 = step_s3 + s3_high - s3_low
  let k = k + 1
end
let chop_stage1_gain = step_s1 / step_in
let chop_stage2_gain = step_s2 / step_s1
let chop_stage3_gain = step_s3 / step_s2
let chop_stage_gain = (chop_stage1_gain * chop_stage2_gain * chop_stage3_gain)^(1 / 3)

* chop_gain and nbpre_v are printed by their measures; an echo would print them a second time,
* rounded, and the rows would read two values.
echo "chop_mhz = $&chop_mhz"
echo "nbpre_ripple_mv = $&nbpre_ripple_mv"
echo "chop_ua = $&chop_ua"
echo "chop_stage1_gain = $&chop_stage1_gain"
echo "chop_stage2_gain = $&chop_stage2_gain"
echo "chop_stage3_gain = $&chop_stage3_gain"
echo "chop_stage_gain = $&chop_stage_gain"
.endc
.end

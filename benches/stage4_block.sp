stage4_block: off-side share of the output pair behind the drawn stage 4, with the stage-4 swing and bandwidth
.include circuits/weyvcseldrive.spice

.param range=1 mod=7 bias=7 rpad=1m
.param inom = {(1 + range) * (24 + 2 * mod) * 0.8m / 7}
.param vpad = {vdd - 25 * (inom + 7m)}

.include benches/pins.inc

* DATA SOURCE
* 11110000 at 2.5 Gb/s from 0.4 ns for the transient, as in the imod bench, and at rest for the AC run.
vsrcp srcp 0 dc 0.9 ac 0.5 pwl(0 0.9 0.4n 0.9 0.43n 0.95 2n 0.95 2.03n 0.85)
vsrcn srcn 0 dc 0.9 ac -0.5 pwl(0 0.9 0.4n 0.9 0.43n 0.85 2n 0.85 2.03n 0.95)

* PADS
* rpad holds both pads at VDD in the transient, so the back-terminations carry nothing and each pad current
* is the drain current of its own pair device. The AC run sets it to the 50 ohm of the board's laser load.
* IBIAS has its own source at the loaded one-level of OUTP.
vpadp forcep 0 {vdd}
rpadp forcep outp {rpad}
vpadn forcen 0 {vdd}
rpadn forcen outn {rpad}
cpadp outp 0 1p
cpadn outn 0 1p
vibias ibias 0 {vpad}

xdut inp inn outp outn vdd ibias iref range mod2 mod1 mod0 bias2 bias1 bias0 vdd 0 weyvcseldrive

.control
set num_threads=1
save i(vpadp) i(vpadn) xdut.s3p xdut.s3n xdut.s4p xdut.s4n v(iref) v(xdut.nbpre) v(xdut.nbout) v(xdut.xout.vcas)

* OFF-SIDE SHARE AND SWING
let tend = 0
tran 2p 3.6n
let tend = time[length(time) - 1]
if tend < 3.59e-9
  echo stage4_block: the transient stopped early
  quit 1
end
let vout = v(xdut.s4p) - v(xdut.s4n)
let one_p = 1e99
let zero_p = 1e99
let one_n = 1e99
let zero_n = 1e99
let one = 1e99
let zero = 1e99
meas tran one_p avg i(vpadp) from=1.9n to=2n
meas tran zero_p avg i(vpadp) from=3.5n to=3.6n
meas tran one_n avg i(vpadn) from=1.9n to=2n
meas tran zero_n avg i(vpadn) from=3.5n to=3.6n
meas tran one avg vout from=1.9n to=2n
meas tran zero avg vout from=3.5n to=3.6n
if one_p > 1e90 or zero_p > 1e90 or one_n > 1e90 or zero_n > 1e90 or one > 1e90 or zero > 1e90
  echo stage4_block: a transient measure failed
  quit 1
end

* SETTLED START
* A failed operating point silently becomes a transient one, which is still moving here. The limits are
* those of the imod bench, where settled runs hold IREF within 0.1 uV and NBPRE, NBOUT and VCAS within
* 0.55 mV between the two data windows at every corner.
let early = (time ge 1.9e-9) * (time le 2e-9)
let late = (time ge 3.5e-9) * (time le 3.6e-9)
let reference = abs(mean(v(iref) * late) / mean(late) - mean(v(iref) * early) / mean(early))
let drift = 0
foreach node xdut.nbpre xdut.nbout xdut.xout.vcas
  let shift = abs(mean(v($node) * late) / mean(late) - mean(v($node) * early) / mean(early))
  if shift > drift
    let drift = shift
  end
end
if reference > 5e-5 or drift > 1.5e-3
  echo stage4_block: the bias is still settling
  quit 1
end

let share_one = 100 * one_n / (one_p + one_n)
let share_zero = 100 * zero_p / (zero_p + zero_n)
let share = share_one
if share_zero > share_one
  let share = share_zero
end
let swing = (one - zero) / 2
echo "off_share_pct = $&share"
echo "stage4_swing_v = $&swing"

* SMALL-SIGNAL BANDWIDTH
* Differential output over differential input, both at the real neighbours.
alterparam rpad = 50
reset
ac dec 50 10e6 40e9
let stage = (v(xdut.s4p) - v(xdut.s4n)) / (v(xdut.s3p) - v(xdut.s3n))
let stage_db = db(stage)
let flat_db = stage_db[0]
let corner_db = flat_db - 3.0103
let bandwidth = 0
meas ac bandwidth when stage_db=corner_db fall=1
if bandwidth <= 0
  echo stage4_block: no -3 dB crossing below 40 GHz
  quit 1
end
let gain = 10^(flat_db / 20)
let ghz = bandwidth / 1e9
echo "stage4_gain = $&gain"
echo "stage4_bw_ghz = $&ghz"
.endc
.end

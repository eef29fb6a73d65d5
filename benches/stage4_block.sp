stage4_block: vd_stage4 swing and bandwidth between the real stage 3 and the output pair
.include circuits/weyvcseldrive.spice
.param range=1 mod=7 bias=7
.include benches/board.inc

* DATA SOURCE
* At rest for the AC run; 11110000 at 2.5 Gb/s from 1 ns for the swing, as in the imod bench.
vsrcp srcp 0 dc 0.9 ac 0.5 pwl(0 0.9 1n 0.9 1.03n 0.95 2.6n 0.95 2.63n 0.85)
vsrcn srcn 0 dc 0.9 ac -0.5 pwl(0 0.9 1n 0.9 1.03n 0.85 2.6n 0.85 2.63n 0.95)

xdut inp inn outp outn outp iref range mod2 mod1 mod0 bias2 bias1 bias0 vdd 0 weyvcseldrive

.control
set num_threads=1
save xdut.s3p xdut.s3n xdut.s4p xdut.s4n

* SETTLED SWING
let tend = 0
tran 2p 4.2n
let tend = time[length(time) - 1]
if tend < 4.19e-9
  echo stage4_block: the transient stopped early
  quit 1
end
let vout = v(xdut.s4p) - v(xdut.s4n)
let one = 1e99
let zero = 1e99
meas tran one avg vout from=2.5n to=2.6n
meas tran zero avg vout from=4.1n to=4.2n
if one > 1e90 or zero > 1e90
  echo stage4_block: a swing measure failed
  quit 1
end
let swing = (one - zero) / 2
echo "stage4_swing_v = $&swing"

* SMALL-SIGNAL BANDWIDTH
* Differential output over differential input, both at the real neighbours.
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

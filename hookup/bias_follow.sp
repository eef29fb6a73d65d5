bias_follow: laser current after a BIAS step from 3 to 7 at rest, VCSEL hookup of the vcsel bench
.include circuits/weyvcseldrive.spice
.param range=1 mod=7 vanode=3.3 rx=108 laser_rs=60 laser_n=2

* SUPPLY, REFERENCE AND STATIC PINS
* As in benches/pins.inc, except that BIAS2 steps from 0 to VDD at 1 us with a 1 ns edge.
vdd vdd 0 {vdd}
iref vdd iref 100u
rrange range prange 1k
vrange prange 0 {range * vdd}
rmod2 mod2 pmod2 1k
vmod2 pmod2 0 {vdd}
rmod1 mod1 pmod1 1k
vmod1 pmod1 0 {vdd}
rmod0 mod0 pmod0 1k
vmod0 pmod0 0 {vdd}
rbias2 bias2 pbias2 1k
vbias2 pbias2 0 pwl(0 0 1u 0 1.001u {vdd})
rbias1 bias1 pbias1 1k
vbias1 pbias1 0 {vdd}
rbias0 bias0 pbias0 1k
vbias0 pbias0 0 {vdd}

* DATA SOURCE AT REST
rsrcp srcp cplp 50
rsrcn srcn cpln 50
ccplp cplp inp 100n
ccpln cpln inn 100n
vsrcp srcp 0 0.9
vsrcn srcn 0 0.9

* LASER AND OUTN LOAD
vanode anode 0 {vanode}
.include benches/vcsel_board.inc

xdut inp inn outp outn vterm ibias iref range mod2 mod1 mod0 bias2 bias1 bias0 vdd 0 weyvcseldrive

.control
set num_threads=1
save i(vlaser)
tran 1n 6u 0 2n
let tend = time[length(time) - 1]
if tend < 5.999e-6
  echo bias_follow: the run stopped early
  quit 1
end

* LEVELS
let ilaser = 1e3 * i(vlaser)
let before = (time ge 0.9e-6) * (time lt 1e-6)
let after = (time ge 5.9e-6)
let low = mean(ilaser * before) / mean(before)
let high = mean(ilaser * after) / mean(after)
let step = high - low
if step < 1
  echo bias_follow: the laser current did not follow the bias step
  quit 1
end

* SETTLING
* Each time is the last one at which the current lies outside its share of the step around the final value.
let following = (time ge 1e-6)
let outside_10 = (abs(ilaser - high) gt 0.1 * step) * following
let outside_1 = (abs(ilaser - high) gt 0.01 * step) * following
let settle_10_ns = (vecmax(time * outside_10) - 1e-6) * 1e9
let settle_1_ns = (vecmax(time * outside_1) - 1e-6) * 1e9
let fast = (time ge 1.05e-6) * (time lt 1.06e-6)
let fast_share_pct = 100 * (mean(ilaser * fast) / mean(fast) - low) / step
let programmed_step = 4 * 3 / 7
echo "low_ma = $&low"
echo "high_ma = $&high"
echo "step_ma = $&step"
echo "programmed_step_ma = $&programmed_step"
echo "share_at_50ns_pct = $&fast_share_pct"
echo "settle_10_ns = $&settle_10_ns"
echo "settle_1_ns = $&settle_1_ns"
.endc
.end

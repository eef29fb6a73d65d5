bias_step: laser bias current after a 10% step of IREF, BIAS = 7
.include circuits/weyvcseldrive.spice

.param range=1 mod=7 bias=7
* The ibias pin sits at the loaded OUTP level, VDD - 25 ohm * (8.6 mA modulation + 7 mA bias).
.param vpad = {vdd - 25 * (8.6m + 7m)}

.include benches/pins.inc
* IREF steps from 100 uA to 110 uA at 300 ns with a 1 ns edge, on top of the 100 uA of pins.inc.
istep vdd iref pwl(0 0 300n 0 301n 10u)

* DATA SOURCE AT REST
vsrcp srcp 0 0.9
vsrcn srcn 0 0.9

* PADS
rpadp vdd outp 50
rpadn vdd outn 50
cpadp outp 0 1p
cpadn outn 0 1p
vibias ibias 0 {vpad}

xdut inp inn outp outn vdd ibias iref range mod2 mod1 mod0 bias2 bias1 bias0 vdd 0 weyvcseldrive

.control
set num_threads=1
save i(vibias)
tran 0.2n 1.5u 0 0.5n
let tend = time[length(time) - 1]
if tend < 1.499e-6
  echo bias_step: the run stopped early
  quit 1
end

* LEVELS
* Averages come from vector sums, so a failed measurement cannot leave a stale value behind.
* The source current is positive out of the pin, so the sinking DAC reads negative.
let ibias = -1e3 * i(vibias)
let before = (time ge 200e-9) * (time lt 300e-9)
let after = (time ge 1.4e-6)
let check = (time ge 1.3e-6) * (time lt 1.4e-6)
let low = mean(ibias * before) / mean(before)
let high = mean(ibias * after) / mean(after)
let high_check = mean(ibias * check) / mean(check)
let step = high - low
if abs(step) < 0.3
  echo bias_step: the bias current did not follow the reference step
  quit 1
end
if abs(high - high_check) > 0.002 * abs(step)
  echo bias_step: the bias current is still moving at the end of the run
  quit 1
end

* OVERSHOOT AND SETTLING
* Settling is the last time the current lies outside 1% of the step around its final value.
let following = (time ge 300e-9)
let excess = (ibias - high) * following
* Rounded to 0.01 %, because a clean step leaves only solver noise above the final value.
let overshoot_pct = floor(1e4 * vecmax(excess) / step) / 100
let outside = (abs(ibias - high) gt 0.01 * abs(step)) * following
let last_outside = vecmax(time * outside)
let settle_ns = (last_outside - 300e-9) * 1e9
let step_pct = 100 * step / low
echo "step_ma = $&step"
echo "step_pct = $&step_pct"
echo "overshoot_pct = $&overshoot_pct"
echo "settle_ns = $&settle_ns"
.endc
.end

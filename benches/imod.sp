imod: modulation current at the four range ends, pads forced
.include circuits/weyvcseldrive.spice

.param range=1 mod=0 bias=7
.param inom = {(1 + range) * (2.8m + mod * 3m / 14)}
* Both pads sit at the loaded one-level of OUTP with BIAS = 7, VDD - 25 ohm * (nominal IMOD + 7 mA).
.param vpad = {vdd - 25 * (inom + 7m)}

.include benches/pins.inc

* DATA SOURCE
* 11110000 at 2.5 Gb/s from 1 ns, 200 mV p-p open circuit. The source rests at its midpoint until then.
vsrcp srcp 0 pwl(0 0.9 1n 0.9 1.03n 0.95 2.6n 0.95 2.63n 0.85)
vsrcn srcn 0 pwl(0 0.9 1n 0.9 1.03n 0.85 2.6n 0.85 2.63n 0.95)

* FORCED PADS
vpadp outp 0 {vpad}
vpadn outn 0 {vpad}

xdut inp inn outp outn outp iref range mod2 mod1 mod0 bias2 bias1 bias0 vdd 0 weyvcseldrive

.control
set num_threads=1
save i(vpadp) v(inp) v(inn)
set pin_worst = 0
set ranges = ( 1 1 0 0 )
set mods = ( 0 7 0 7 )
let index = 1
foreach setting high_min high_max low_min low_max
  alterparam range = $ranges[$&index]
  alterparam mod = $mods[$&index]
  reset
  destroy all

  * STALE-VALUE GUARDS
  * A failed meas keeps what the vector held, so every result starts at a sentinel.
  let tend = 0
  tran 2p 4.2n
  let tend = time[length(time) - 1]
  let one = 1e99
  let zero = 1e99
  let pin = 1e99
  meas tran one avg i(vpadp) from=2.5n to=2.6n
  meas tran zero avg i(vpadp) from=4.1n to=4.2n
  let vdiff = v(inp) - v(inn)
  meas tran pin avg vdiff from=1n to=4.2n
  if tend < 4.19e-9
    echo imod: the $setting run stopped early
    quit 1
  end
  if one > 1e90 or zero > 1e90 or pin > 1e90
    echo imod: a measure of the $setting run failed
    quit 1
  end

  * The source current is positive out of the pad, so a sinking OUTP reads negative.
  let ma = (zero - one) * 1e3
  set result_$setting = "$&ma"
  let mv = pin * 1e3
  if abs(mv) > abs($pin_worst)
    set pin_worst = "$&mv"
  end
  let index = index + 1
end

echo high_min_ma = $result_high_min
echo high_max_ma = $result_high_max
echo low_min_ma = $result_low_min
echo low_max_ma = $result_low_max
echo pin_mean_mv = $pin_worst
.endc
.end

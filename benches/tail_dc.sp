tail_dc: output tail at the four range ends and the stage-4 tail and swing, from operating points
.include circuits/weyvcseldrive.spice

.param range=1 mod=0 bias=7
.param inom = {(1 + range) * (24 + 2 * mod) * 0.8m / 7}
* IBIAS sits at the loaded one-level of OUTP with BIAS = 7, VDD - 25 ohm * (nominal IMOD + 7 mA).
.param vpad = {vdd - 25 * (inom + 7m)}

.include benches/pins.inc

* DATA SOURCE AT REST
vsrcp srcp 0 0.9
vsrcn srcn 0 0.9

* FORCED PADS
* Both pads at VDD leave the back-terminations without current, so the two pad sources carry the whole tail.
vpadp outp 0 {vdd}
vpadn outn 0 {vdd}
vibias ibias 0 {vpad}

xdut inp inn outp outn vdd ibias iref range mod2 mod1 mod0 bias2 bias1 bias0 vdd 0 weyvcseldrive

* STAGE 4 ALONE
* A second vd_stage4 on its own supply, biased from the driver's NBPRE. Its inputs sit 0.2 V either side of
* the driver's stage-3 output at rest, so its pair is fully switched.
vdd4 vdd4 0 {vdd}
e4p in4p off4p xdut.s3p 0 1
voff4p off4p 0 0.2
e4n in4n off4n xdut.s3p 0 1
voff4n off4n 0 -0.2
x4 in4p in4n out4p out4n xdut.nbpre vdd4 0 vd_stage4

* KLU takes the operating point of the resistance extraction in about a minute, where the default
* solver needs more than fifteen. It must be set before the circuit is read.
.option klu

.control
set num_threads=1

* A failed operating point would otherwise fall back to a transient one and read as converged, so the
* transient fallback is switched off. A failed op then leaves its plot empty and the figures at the sentinel.
optran 1 1 1 0 10u 0

set ranges = ( 1 1 0 0 )
set mods = ( 0 7 0 7 )
let index = 1
foreach setting high_min high_max low_min low_max
  alterparam range = $ranges[$&index]
  alterparam mod = $mods[$&index]
  reset
  destroy all
  op

  let tail = 1e99
  let tail = -(i(vpadp) + i(vpadn)) * 1e3
  if tail > 1e90
    echo tail_dc: the operating point at $setting did not converge
    quit 1
  end
  set result_$setting = "$&tail"

  * STAGE 4
  let stage4_tail = 1e99
  let stage4_swing = 1e99
  let stage4_tail = -i(vdd4) * 1e3
  let stage4_swing = abs(v(out4p) - v(out4n)) / 2
  if stage4_tail > 1e90 or stage4_swing > 1e90
    echo tail_dc: no stage-4 value at $setting
    quit 1
  end
  if index = 2
    set stage4_tail = "$&stage4_tail"
    set stage4_swing = "$&stage4_swing"
  end
  let index = index + 1
end

echo tail_high_min_ma = $result_high_min
echo tail_high_max_ma = $result_high_max
echo tail_low_min_ma = $result_low_min
echo tail_low_max_ma = $result_low_max
echo stage4_tail_ma = $stage4_tail
echo stage4_swing_v = $stage4_swing
.endc
.end

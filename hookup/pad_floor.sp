pad_floor: off-side share of the output pair against the voltage of the on pad, RANGE = 1, MOD = 7
.include circuits/weyvcseldrive.spice

.param range=1 mod=7 bias=7 vlow=0.9
.param vhigh = {vlow + 0.25}  ; the off pad sits one laser swing higher, as on the vcsel bench

.include benches/pins.inc

* DATA SOURCE
* 11110000 at 2.5 Gb/s from 0.4 ns; OUTP is on during the ones.
vsrcp srcp 0 pwl(0 0.9 0.4n 0.9 0.43n 0.95 2n 0.95 2.03n 0.85)
vsrcn srcn 0 pwl(0 0.9 0.4n 0.9 0.43n 0.85 2n 0.85 2.03n 0.95)

* FORCED PADS
* VTERM sits at the off pad, so OUTN's back-termination carries nothing and its pad current is
* exactly the off device's drain current. The source current is positive into its + end, so it reads negative.
vpadp outp 0 {vlow}
vpadn outn 0 {vhigh}
vterm vterm 0 {vhigh}
vibias ibias 0 {vlow}

xdut inp inn outp outn vterm ibias iref range mod2 mod1 mod0 bias2 bias1 bias0 vdd 0 weyvcseldrive

.control
set num_threads=1
save i(vpadn)
let imod = (1 + 1) * 0.9143e-3 / 8 * (24 + 2 * 7)
foreach level 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.10 1.20 1.40 1.60
  alterparam vlow = $level
  reset
  destroy all
  let tend = 0
  tran 10p 2n
  let tend = time[length(time) - 1]
  if tend < 1.99e-9
    echo pad_floor: the run at $level V stopped early
    quit 1
  end
  let settled = (time ge 1.9e-9) * (time le 2e-9)
  let share = -100 * mean(i(vpadn) * settled) / mean(settled) / imod
  let mv = $level * 1e3
  echo "off_share_pct_$&mv = $&share"
end
.endc
.end

imod: modulation current at the four range ends, and the off-side share of the output tail
.include circuits/weyvcseldrive.spice

.param range=1 mod=0 bias=7 pinned=0
.param inom = {(1 + range) * (24 + 2 * mod) * 0.8m / 7}
* Both pads sit at the loaded one-level of OUTP with BIAS = 7, VDD - 25 ohm * (nominal IMOD + 7 mA).
.param vpad = {vdd - 25 * (inom + 7m)}
.param vforce = {pinned * vdd + (1 - pinned) * vpad}

.include benches/pins.inc

* DATA SOURCE
* 11110000 at 2.5 Gb/s from 0.4 ns, 200 mV p-p open circuit. The source rests at its midpoint until then.
vsrcp srcp 0 pwl(0 0.9 0.4n 0.9 0.43n 0.95 2n 0.95 2.03n 0.85)
vsrcn srcn 0 pwl(0 0.9 0.4n 0.9 0.43n 0.85 2n 0.85 2.03n 0.95)

* FORCED PADS
* IBIAS has its own source at the pad voltage, so the pad sources carry only the output stage.
vpadp outp 0 {vforce}
vpadn outn 0 {vforce}
vibias ibias 0 {vpad}

xdut inp inn outp outn vdd ibias iref range mod2 mod1 mod0 bias2 bias1 bias0 vdd 0 weyvcseldrive

.control
set num_threads=1
save i(vpadp) i(vpadn) v(inp) v(inn) v(iref) v(xdut.nbpre) v(xdut.nbout)
set pin_worst = 0
set ranges = ( 1 1 0 0 1 )
set mods = ( 0 7 0 7 7 )
set pins = ( 0 0 0 0 1 )
let index = 1
foreach setting high_min high_max low_min low_max off_share
  alterparam range = $ranges[$&index]
  alterparam mod = $mods[$&index]
  alterparam pinned = $pins[$&index]
  reset
  destroy all

  * STALE-VALUE GUARDS
  * A failed meas keeps what the vector held, so every result starts at a sentinel.
  let tend = 0
  tran 10p 3.6n
  let tend = time[length(time) - 1]
  let one_p = 1e99
  let zero_p = 1e99
  let one_n = 1e99
  let zero_n = 1e99
  let pin = 1e99
  meas tran one_p avg i(vpadp) from=1.9n to=2n
  meas tran zero_p avg i(vpadp) from=3.5n to=3.6n
  meas tran one_n avg i(vpadn) from=1.9n to=2n
  meas tran zero_n avg i(vpadn) from=3.5n to=3.6n
  let vdiff = v(inp) - v(inn)
  meas tran pin avg vdiff from=0.4n to=3.6n
  if tend < 3.59e-9
    echo imod: the $setting run stopped early
    quit 1
  end
  if one_p > 1e90 or zero_p > 1e90 or one_n > 1e90 or zero_n > 1e90 or pin > 1e90
    echo imod: a measure of the $setting run failed
    quit 1
  end

  * SETTLED START
  * A failed operating point silently becomes a transient one, which is still moving here. Settled, IREF
  * holds within 0.1 uV between the two data windows, and NBPRE and NBOUT drift by up to 0.55 mV as they
  * recover from the data edges, most at ss_hot and ff_hot. Limits of 0.05 mV and 1.5 mV clear those
  * widely and stop a start 2 mV off on IREF or 10 mV off on NBPRE or NBOUT. Nets inside vd_out
  * are not probed, because a layout fault keeps only its pins.
  let early = (time ge 1.9e-9) * (time le 2e-9)
  let late = (time ge 3.5e-9) * (time le 3.6e-9)
  let reference = abs(mean(v(iref) * late) / mean(late) - mean(v(iref) * early) / mean(early))
  let drift = 0
  foreach node xdut.nbpre xdut.nbout
    let shift = abs(mean(v($node) * late) / mean(late) - mean(v($node) * early) / mean(early))
    if shift > drift
      let drift = shift
    end
  end
  if reference > 5e-5 or drift > 1.5e-3
    echo imod: the bias of the $setting run is still settling
    quit 1
  end

  * The source current is positive out of the pad, so a sinking OUTP reads negative.
  let ma = (zero_p - one_p) * 1e3
  set result_$setting = "$&ma"

  * OFF-SIDE SHARE
  * With both pads forced to VDD the back-terminations carry nothing, so each pad current is the drain
  * current of its own pair device. The share is the off device's part of the two, the worse of the
  * one and zero states, and it reads from the pins alone, so it works on an extracted vd_out as well.
  if $pins[$&index] = 1
    let share_one = 100 * one_n / (one_p + one_n)
    let share_zero = 100 * zero_p / (zero_p + zero_n)
    let share = share_one
    if share_zero > share_one
      let share = share_zero
    end
    set off_share = "$&share"
  end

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
echo off_share_pct = $off_share
echo pin_mean_mv = $pin_worst
.endc
.end

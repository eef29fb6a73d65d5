imod_codes: modulation current at every RANGE and MOD setting, pads forced to the loaded one-level
.include circuits/weyvcseldrive.spice

.param range=1 mod=0 bias=7
.param inom = {(1 + range) * (24 + 2 * mod) * 0.8m / 7}
* Both pads sit at the loaded one-level of OUTP with BIAS = 7, VDD - 25 ohm * (nominal IMOD + 7 mA).
.param vpad = {vdd - 25 * (inom + 7m)}

.include benches/pins.inc

* DATA SOURCE
* 11110000 at 2.5 Gb/s from 0.4 ns, 200 mV p-p open circuit. The source rests at its midpoint until then.
vsrcp srcp 0 pwl(0 0.9 0.4n 0.9 0.43n 0.95 2n 0.95 2.03n 0.85)
vsrcn srcn 0 pwl(0 0.9 0.4n 0.9 0.43n 0.85 2n 0.85 2.03n 0.95)

* FORCED PADS
vpadp outp 0 {vpad}
vpadn outn 0 {vpad}
vibias ibias 0 {vpad}

xdut inp inn outp outn vdd ibias iref range mod2 mod1 mod0 bias2 bias1 bias0 vdd 0 weyvcseldrive

.control
set num_threads=1
save i(vpadp) v(inp) v(inn) v(iref) v(xdut.nbpre) v(xdut.nbout)
set pin_worst = 0
foreach rangecode 0 1
  foreach modcode 0 1 2 3 4 5 6 7
    alterparam range = $rangecode
    alterparam mod = $modcode
    reset
    destroy all

    * STALE-VALUE GUARDS
    * A failed meas keeps what the vector held, so every result starts at a sentinel.
    let tend = 0
    tran 10p 3.6n
    let tend = time[length(time) - 1]
    let one_p = 1e99
    let zero_p = 1e99
    let pin = 1e99
    meas tran one_p avg i(vpadp) from=1.9n to=2n
    meas tran zero_p avg i(vpadp) from=3.5n to=3.6n
    let vdiff = v(inp) - v(inn)
    meas tran pin avg vdiff from=0.4n to=3.6n
    if tend < 3.59e-9
      echo imod_codes: the run at range $rangecode, mod $modcode stopped early
      quit 1
    end
    if one_p > 1e90 or zero_p > 1e90 or pin > 1e90
      echo imod_codes: a measure of the run at range $rangecode, mod $modcode failed
      quit 1
    end

    * SETTLED START
    * Limits and nets as in the imod bench.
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
      echo imod_codes: the bias of the run at range $rangecode, mod $modcode is still settling
      quit 1
    end

    * The source current is positive out of the pad, so a sinking OUTP reads negative.
    let ma = (zero_p - one_p) * 1e3
    echo imod_r{$rangecode}_m{$modcode}_ma = $&ma

    let mv = pin * 1e3
    if abs(mv) > abs($pin_worst)
      set pin_worst = "$&mv"
    end
  end
end
echo pin_mean_mv = $pin_worst
.endc
.end

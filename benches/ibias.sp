ibias: laser bias DAC current at the eight BIAS codes, pin forced to the loaded pad voltage
.include circuits/weyvcseldrive.spice

.param range=1 mod=7 bias=0
.param inom = {4.0m + bias * 3m / 7}
* The ibias pin is tied to OUTP on the board, which rests at VDD - 25 ohm * (8.6 mA modulation + nominal bias).
.param vpad = {vdd - 25 * (8.6m + inom)}

.include benches/pins.inc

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
let worst = 0
let code = 0
while code < 8
  alterparam bias = $&code
  reset
  destroy all

  * The averages come from vector sums, not meas, so a failed measurement cannot leave a stale value behind.
  let tend = 0
  tran 50p 10n
  let tend = time[length(time) - 1]
  if tend < 9.9e-9
    echo ibias: the run at code $&code stopped early
    quit 1
  end
  let late_window = (time ge 7.5e-9)
  let early_window = (time ge 5e-9) * (time lt 7.5e-9)
  let late = mean(i(vibias) * late_window) / mean(late_window)
  let early = mean(i(vibias) * early_window) / mean(early_window)

  * A transient that started from a failed operating point is still moving, so demand a flat current.
  if abs(late - early) > 1e-4 * abs(late)
    echo ibias: the current at code $&code is still settling
    quit 1
  end

  * The source current is positive out of the pin, so a sinking DAC reads negative.
  let ma = -late * 1e3
  let nominal = 4.0 + code * 3 / 7
  let error = 100 * abs(ma - nominal) / nominal
  if error > worst
    let worst = error
  end
  echo ibias_k{$&code}_ma = $&ma
  let code = code + 1
end
echo error_pct = $&worst
.endc
.end

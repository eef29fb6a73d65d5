ibias: laser bias DAC current at the eight BIAS codes and the IREF pin voltage, vd_bias with vd_out on NBOUT
.param bias=0
.param inom = {4.0m + bias * 3m / 7}
.include benches/ibias_block.inc

iref vdd iref 100u

.control
set num_threads=1
save i(vibias) i(vnbout) v(iref)
let worst = 0
let pin_worst = 0
let code = 0
while code < 8
  alterparam bias = $&code
  reset
  destroy all

  * The averages come from vector sums, not meas, so a failed measurement cannot leave a stale value behind.
  let tend = 0
  tran 20p 2n
  let tend = time[length(time) - 1]
  if tend < 1.99e-9
    echo ibias: the run at code $&code stopped early
    quit 1
  end
  let late_window = (time ge 1.5e-9)
  let early_window = (time ge 1e-9) * (time lt 1.5e-9)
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
  let pin = mean(v(iref) * late_window) / mean(late_window)
  if pin > pin_worst
    let pin_worst = pin
  end
  echo ibias_k{$&code}_ma = $&ma
  let code = code + 1
end
let nbout_ua = 1e6 * mean(i(vnbout) * late_window) / mean(late_window)
echo nbout_ua = $&nbout_ua
echo iref_pin_v = $&pin_worst
echo error_pct = $&worst
.endc
.end

ibias_pmos: laser bias DAC current at the eight BIAS codes with IREF from a wide-swing cascoded PMOS mirror at VDD
.param bias=0
.param inom = {4.0m + bias * 3m / 7}
.include benches/ibias_block.inc

* REFERENCE SOURCE
* A self-biased wide-swing cascoded PMOS mirror, every device 20 um by 1 um. The ideal sink stands for
* the reference's own origin off chip. The 3 kOhm drop sets the cascode gate 0.3 V below the mirror gate,
* which keeps the mirror pair about 0.3 V from the supply and leaves the most swing at the output.
* The mirror needs about 1.5 V of gate drive at ss_cold, so the sink node then sits just below 0 V,
* which the ideal sink allows.
isource source_gate 0 100u
rsource source_top source_gate 3k
xsource_mirror_in source_in_drain source_top vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsource_cascode_in source_top source_gate source_in_drain vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsource_mirror_out source_out_drain source_top vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsource_cascode_out source_out source_gate source_out_drain vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
viref source_out iref 0

.control
set num_threads=1
save i(vibias) i(viref) v(iref)
let worst = 0
let pin_worst = 0
let delivered_least = 1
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
    echo ibias_pmos: the run at code $&code stopped early
    quit 1
  end
  let late_window = (time ge 1.5e-9)
  let early_window = (time ge 1e-9) * (time lt 1.5e-9)
  let late = mean(i(vibias) * late_window) / mean(late_window)
  let early = mean(i(vibias) * early_window) / mean(early_window)

  * A transient that started from a failed operating point is still moving, so demand a flat current.
  if abs(late - early) > 1e-4 * abs(late)
    echo ibias_pmos: the current at code $&code is still settling
    quit 1
  end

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
  let delivered = mean(i(viref) * late_window) / mean(late_window)
  if delivered < delivered_least
    let delivered_least = delivered
  end
  echo ibias_k{$&code}_ma = $&ma
  let code = code + 1
end
let iref_ua = 1e6 * delivered_least
echo iref_ua = $&iref_ua
echo iref_pin_v = $&pin_worst
echo error_pct = $&worst
.endc
.end

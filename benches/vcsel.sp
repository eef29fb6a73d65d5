vcsel: 16-bit pattern into a VCSEL equivalent on its own anode supply, VTERM on its decoupling
.include circuits/weyvcseldrive.spice
.include benches/stimulus/pattern16.inc
.param range=1 mod=7 bias=7 vanode=3.3
.param rx=108  ; sized for BIAS = 7, MOD = 7, RANGE = 1 at 27 C
.param laser_rs=60 laser_n=2
.include benches/pins.inc

* TARGETS
.csparam bias_ma = {4 + bias * 3 / 7}
.csparam imod_ma = {(1 + range) * 0.9143 / 8 * (24 + 2 * mod)}  ; 114.3 uA a tail finger
.csparam laser_rs_ohm = {laser_rs}
.csparam laser_n = {laser_n}
btemp temp_c 0 v=temper

vanode anode 0 {vanode}
.include benches/vcsel_board.inc

* BACK-TERMINATION PROBE
* One unit of the six parallel back-termination resistors, for the corner's Rback.
iprobe 0 probe 1m
xprobe probe 0 0 sky130_fd_pr__res_high_po w=15 l=12.56

xdut inp inn outp outn vterm ibias iref range mod2 mod1 mod0 bias2 bias1 bias0 vdd 0 weyvcseldrive

.control
set num_threads=1
save i(vlaser) i(vdummy) i(vibias) i(vdd) v(vdd) v(inp) v(inn) v(outp) v(outn) v(vterm) v(probe) v(temp_c)
tran 1p 14.8n 0 2p
let tend = time[length(time) - 1]
if tend < 14.79e-9
  echo vcsel: the run stopped early
  quit 1
end
let ilaser = i(vlaser)
let vdiff = v(inp) - v(inn)
let psupply = -i(vdd) * v(vdd)
wrdata wave.txt ilaser vdiff psupply

* PADS AND RETURN
* Means over 16 bits from vector sums. The window is the judged one delayed by about the driver's
* 0.2 ns latency, and it closes before the source stops repeating the pattern.
let window = (time ge 7.45e-9) * (time le 13.85e-9)
let weight = window * deriv(time)
let outp_mean_v = mean(v(outp) * weight) / mean(weight)
let outn_mean_v = mean(v(outn) * weight) / mean(weight)
let vterm_mean_v = mean(v(vterm) * weight) / mean(weight)
let dummy_mean_ma = 1e3 * mean(i(vdummy) * weight) / mean(weight)
let ibias_mean_ma = 1e3 * mean(i(vibias) * weight) / mean(weight)
let outp_low_v = vecmin(v(outp) + 10 * (1 - window))
let outp_high_v = vecmax(v(outp) * window)
let pad_offset_mv = 1e3 * (outn_mean_v - outp_mean_v)
let rback_ohm = mean(v(probe)) / 1m / 6
print outp_mean_v outn_mean_v pad_offset_mv vterm_mean_v outp_low_v outp_high_v dummy_mean_ma ibias_mean_ma rback_ohm
let temp = mean(v(temp_c))
echo "bias_ma = $&bias_ma" > laser.txt
echo "imod_ma = $&imod_ma" >> laser.txt
echo "rback_ohm = $&rback_ohm" >> laser.txt
echo "laser_rs_ohm = $&laser_rs_ohm" >> laser.txt
echo "laser_n = $&laser_n" >> laser.txt
echo "temp_c = $&temp" >> laser.txt
.endc
.end

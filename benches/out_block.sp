out_block: vd_out modulation current at the high-range maximum, driven by the real stage 4, pads forced
.include circuits/weyvcseldrive.spice

.param range=1 mod=7 bias=7
.param inom = {(1 + range) * (24 + 2 * mod) * 0.8m / 7}
* Both pads sit at the loaded one-level of OUTP with BIAS = 7, as in the imod bench.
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
save i(vpadp)
let tend = 0
tran 2p 4.2n
let tend = time[length(time) - 1]
if tend < 4.19e-9
  echo out_block: the transient stopped early
  quit 1
end
let one = 1e99
let zero = 1e99
meas tran one avg i(vpadp) from=2.5n to=2.6n
meas tran zero avg i(vpadp) from=4.1n to=4.2n
if one > 1e90 or zero > 1e90
  echo out_block: a measure failed
  quit 1
end

* The source current is positive out of the pad, so a sinking pad reads negative.
let ma = (zero - one) * 1e3
echo "high_max_ma = $&ma"
.endc
.end

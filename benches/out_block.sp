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

xdut inp inn outp outn vdd outp iref range mod2 mod1 mod0 bias2 bias1 bias0 vdd 0 weyvcseldrive

.control
set num_threads=1
save i(vpadp) v(iref) v(xdut.nbpre) v(xdut.nbout) v(xdut.xout.vcas)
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

* SETTLED START
* A failed operating point silently becomes a transient one, which is still moving here. The limits are
* those of the imod bench, where settled runs hold IREF within 0.1 uV and NBPRE, NBOUT and VCAS within
* 0.55 mV between the two data windows at every corner.
* The only layout fault of this configuration is judged by LVS, so VCAS can be probed.
let early = (time ge 2.5e-9) * (time le 2.6e-9)
let late = (time ge 4.1e-9) * (time le 4.2e-9)
let reference = abs(mean(v(iref) * late) / mean(late) - mean(v(iref) * early) / mean(early))
let drift = 0
foreach node xdut.nbpre xdut.nbout xdut.xout.vcas
  let shift = abs(mean(v($node) * late) / mean(late) - mean(v($node) * early) / mean(early))
  if shift > drift
    let drift = shift
  end
end
if reference > 5e-5 or drift > 1.5e-3
  echo out_block: the bias is still settling
  quit 1
end

* The source current is positive out of the pad, so a sinking pad reads negative.
let ma = (zero - one) * 1e3
echo "high_max_ma = $&ma"
.endc
.end

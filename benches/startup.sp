startup: supply and reference ramp from 0 V, then the 16-bit pattern
.include circuits/weyvcseldrive.spice
.include benches/stimulus/pattern16_startup.inc

* SUPPLY AND REFERENCE RAMP
* The supply rises in 1 us from 0 V. The reference and the static pins rise with it, so no
* operating point is given to the loops.
vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u 100u)
rrange range vdd 1k
rmod2 mod2 vdd 1k
rmod1 mod1 vdd 1k
rmod0 mod0 vdd 1k
rbias2 bias2 vdd 1k
rbias1 bias1 vdd 1k
rbias0 bias0 vdd 1k

* DATA SOURCE
* At its midpoint until 2 us, then the pattern with 30 ps edges.
rsrcp srcp cplp 50
rsrcn srcn cpln 50
* The coupling capacitors carry 0.1 nH in series for the simulator, as in benches/pins.inc.
ccplp cplp cplpl 100n
lcplp cplpl inp 0.1n
ccpln cpln cplnl 100n
lcpln cplnl inn 0.1n

* LASER AND PACKAGE
* vibias only reads the bias current on its way to the OUTP pad.
vlaser vdd laser 0
rlaserp laser outp 50
rlasern vdd outn 50
cpadp outp 0 1p
cpadn outn 0 1p
vibias outp ibias 0

xdut inp inn outp outn vdd ibias iref range mod2 mod1 mod0 bias2 bias1 bias0 vdd 0 weyvcseldrive

.control
set num_threads=1
save v(vdd) i(vdd) i(vlaser) i(vibias) v(inp) v(inn) v(xdut.xgain.rp) v(xdut.xgain.rn) v(xdut.xgain.a) v(xdut.xgain.c)
* The 50 ps step limit keeps eight samples a bit for the pattern without a second run.
tran 50p 2.0136u 0 50p uic
let tend = time[length(time) - 1]
if tend < 2.0135e-6
  echo startup: the run stopped early
  quit 1
end

* SETTLED WINDOW BEFORE THE PATTERN
* Averages come from vector sums, so a failed measurement cannot leave a stale value behind.
let settled = (time ge 1.9e-6) * (time lt 2e-6)
let early = (time ge 1.8e-6) * (time lt 1.9e-6)
* The replica output changes sign with the chopper phase, so its magnitude is averaged over time.
* A plain mean of the samples would weigh the swaps, where the steps are short, too much.
let gain = abs(v(xdut.xgain.rp) - v(xdut.xgain.rn)) / (v(xdut.xgain.a) - v(xdut.xgain.c))
let gain_area = integ(gain * settled)
let settled_area = integ(settled)
let start_gain = gain_area[length(time) - 1] / settled_area[length(time) - 1]
let start_supply_ma = -1e3 * mean(i(vdd) * settled) / mean(settled)
let ibias_ma = 1e3 * mean(i(vibias) * settled) / mean(settled)
let ibias_early_ma = 1e3 * mean(i(vibias) * early) / mean(early)
let ibias_error_pct = 100 * abs(ibias_ma - 7.0) / 7.0
let ibias_drift_pct = 100 * abs(ibias_ma - ibias_early_ma) / 7.0
echo "start_gain = $&start_gain"
echo "start_supply_ma = $&start_supply_ma"
echo "ibias_ma = $&ibias_ma"
echo "ibias_error_pct = $&ibias_error_pct"
echo "ibias_drift_pct = $&ibias_drift_pct"

* PATTERN FOR THE EYE MEASUREMENT
let ilaser = i(vlaser)
let vdiff = v(inp) - v(inn)
let psupply = -i(vdd) * v(vdd)
wrdata wave.txt ilaser vdiff psupply
.endc
.end

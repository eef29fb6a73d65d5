* Supply, reference, static pins and the source impedance and coupling shared by the benches.
* The including deck sets range, mod and bias (0 to 7) and drives srcp and srcn.

vdd vdd 0 {vdd}
iref vdd iref 100u

* STATIC PINS
rrange range prange 1k
vrange prange 0 {range * vdd}
rmod2 mod2 pmod2 1k
vmod2 pmod2 0 {floor(mod / 4) * vdd}
rmod1 mod1 pmod1 1k
vmod1 pmod1 0 {(floor(mod / 2) - 2 * floor(mod / 4)) * vdd}
rmod0 mod0 pmod0 1k
vmod0 pmod0 0 {(mod - 2 * floor(mod / 2)) * vdd}
rbias2 bias2 pbias2 1k
vbias2 pbias2 0 {floor(bias / 4) * vdd}
rbias1 bias1 pbias1 1k
vbias1 pbias1 0 {(floor(bias / 2) - 2 * floor(bias / 4)) * vdd}
rbias0 bias0 pbias0 1k
vbias0 pbias0 0 {(bias - 2 * floor(bias / 2)) * vdd}

* DATA SOURCE
rsrcp srcp cplp 50
rsrcn srcn cpln 50
* The coupling capacitors carry a small series inductance, below a real part's. An ideal 100 nF
* turns the voltage error that Newton leaves at the pins into large current spikes once the step
* gets short, and some mismatch samples then ran in 0.1 ps steps (490 s against 28 s); the
* 0.1 nH is 0.8 ohm at 1.25 GHz and moved no pattern16 figure by more than 0.01 ps.
ccplp cplp cplpl 100n
lcplp cplpl inp 0.1n
ccpln cpln cplnl 100n
lcpln cplnl inn 0.1n

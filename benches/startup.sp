startup: supply ramp from 0 V, settled replica and stage gain
.include circuits/weyvcseldrive.spice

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

* DATA SOURCE AT REST
vsrc src 0 0.9
rsrcp src cplp 50
rsrcn src cpln 50
ccplp cplp inp 100n
ccpln cpln inn 100n

* LASER AND PACKAGE
rlaserp vdd outp 50
rlasern vdd outn 50
cpadp outp 0 1p
cpadn outn 0 1p

xdut inp inn outp outn outp iref range mod2 mod1 mod0 bias2 bias1 bias0 vdd 0 weyvcseldrive

.control
set num_threads=1
save v(vdd) v(xdut.xgain.rp) v(xdut.xgain.rn) v(xdut.xgain.a) v(xdut.xgain.c) i(vdd) v(xdut.nbpre)
tran 1n 4u 0 5n uic
let gain = (v(xdut.xgain.rp) - v(xdut.xgain.rn)) / (v(xdut.xgain.a) - v(xdut.xgain.c))
meas tran replica_gain avg gain from=3.5u to=4u
let supply_ma = -1000 * i(vdd)
meas tran supply_ma_settled avg supply_ma from=3.5u to=4u
meas tran supply_ma_peak max supply_ma from=0 to=4u
echo "start_gain = $&replica_gain"
echo "start_supply_ma = $&supply_ma_settled"
echo "start_peak_ma = $&supply_ma_peak"
.endc
.end

* vd_bias with vd_out on NBOUT, the BIAS pins and the loaded IBIAS pad.
* The including deck sets bias (0 to 7), drives the iref pin and defines inom.

* The ibias pin is tied to OUTP on the board, which rests at VDD - 25 ohm * (8.6 mA modulation + nominal bias).
.param vpad = {vdd - 25 * (8.6m + inom)}

vdd vdd 0 {vdd}

* BIAS PINS
rbias2 bias2 pbias2 1k
vbias2 pbias2 0 {floor(bias / 4) * vdd}
rbias1 bias1 pbias1 1k
vbias1 pbias1 0 {(floor(bias / 2) - 2 * floor(bias / 4)) * vdd}
rbias0 bias0 pbias0 1k
vbias0 pbias0 0 {(bias - 2 * floor(bias / 2)) * vdd}

xbias iref nbref nbout_bias ibias bias2 bias1 bias0 vdd 0 vd_bias
vibias ibias 0 {vpad}

* NBOUT LOAD
* vd_out takes NBOUT into its reference diode as in the driver, RANGE = 1 and MOD = 7. Its inputs sit at
* the stage-4 rest level of the whole driver at tt. nbref drives only gates in vd_gain, vd_chop and vd_ocl, so it
* carries no load here.
vnbout nbout_bias nbout 0
vrest rest 0 {vdd - 0.232}
rrestp rest inp 105
rrestn rest inn 105
rrange range prange 1k
vrange prange 0 {vdd}
rmod mod pmod 1k
vmod pmod 0 {vdd}
rpadp vdd outp 50
rpadn vdd outn 50
cpadp outp 0 1p
cpadn outn 0 1p
xout inp inn outp outn vdd nbout range mod mod mod vdd 0 vd_out

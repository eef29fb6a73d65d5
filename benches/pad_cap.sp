pad_cap: capacitance of each vd_out pad at 1 GHz, with its side of the pair on and off
.param range=1 mod=7 vhigh={vdd - 0.053} vlow={vdd - 0.388}
* Both pads sit at the loaded one-level of OUTP with BIAS = 7, as in the imod bench.
.param vpad = {vdd - 25 * ((1 + range) * (24 + 2 * mod) * 0.8m / 7 + 7m)}

vdd vdd 0 {vdd}

* OUTPUT-TAIL REFERENCE
* vd_bias with BIAS = 7 feeds the 914.3 uA reference, and its own source takes the IBIAS current.
iref vdd iref 100u
xbias iref nbref nbout ibias vdd vdd vdd vdd 0 vd_bias
vibias ibias 0 {vpad}

* STAGE-4 OUTPUT LEVELS
* Stage 4 drives the pair through its 105 ohm loads and settles near these levels at tt in the imod bench.
vgp gp 0 {vhigh}
vgn gn 0 {vlow}
rgp gp inp 105
rgn gn inn 105

* STATIC PINS
rrange range prange 1k
vrange prange 0 {range * vdd}
rmod mod pmod 1k
vmod pmod 0 {vdd}

* PADS
vpadp outp 0 dc {vpad} ac 1
vpadn outn 0 dc {vpad} ac 0

xdut inp inn outp outn vdd nbout range mod mod mod vdd 0 vd_out

.control
set num_threads=1
op
ac lin 1 1e9 1e9
let on_ff = abs(imag(i(vpadp))) / (2 * pi * 1e9) * 1e15
set pad_on = "$&on_ff"
alter vpadp ac = 0
alter vpadn ac = 1
ac lin 1 1e9 1e9
let off_ff = abs(imag(i(vpadn))) / (2 * pi * 1e9) * 1e15
echo "pad_on_ff = $pad_on"
echo "pad_off_ff = $&off_ff"
.endc
.end

prbs7: one PRBS7 period at 2.5 Gb/s after a 16-bit lead-in
.include circuits/weyvcseldrive.spice
.include benches/stimulus/prbs7.inc
.param range=1 mod=7 bias=7
.include benches/board.inc
xdut inp inn outp outn vdd outp iref range mod2 mod1 mod0 bias2 bias1 bias0 vdd 0 weyvcseldrive

.control
set num_threads=1
save i(vlaser) i(vdd) v(vdd) v(inp) v(inn)
tran 1p 58.8n 0 2p
let ilaser = i(vlaser)
let vdiff = v(inp) - v(inn)
let psupply = -i(vdd) * v(vdd)
wrdata wave.txt ilaser vdiff psupply
.endc
.end

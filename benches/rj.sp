rj: random jitter estimate from .noise at the crossing point and the edge slope
.include circuits/weyvcseldrive.spice
.include benches/stimulus/pattern16.inc
.param range=1 mod=7 bias=7
.include benches/board.inc
xdut inp inn outp outn vdd outp iref range mod2 mod1 mod0 bias2 bias1 bias0 vdd 0 weyvcseldrive

.control
set num_threads=1
* KLU gives wrong .noise results, so the sparse solver is used here.
option sparse

* NOISE AT THE CROSSING
* At t = 0 the source sits at its differential midpoint, which is where an edge crosses.
alter @vsrcp[acmag] = 1
noise v(outp) vsrcp dec 20 1e6 20e9

* EDGE SLOPE
save v(outp)
tran 0.5p 4.2n 0 1p
let pad = v(outp)
meas tran low avg pad from=2.2n to=2.6n
meas tran high avg pad from=3.8n to=4.2n
let middle = (low + high) / 2
meas tran crossing when pad=middle rise=1 td=2.6n
let slope = deriv(pad)
meas tran edge_slope find slope at=crossing
let vnoise = noise2.onoise_total
let rj_ps = 1e12 * vnoise / abs(edge_slope)
let noise_uv = 1e6 * vnoise
let slope_mv_ps = 1e-9 * edge_slope
echo "noise_uv = $&noise_uv"
echo "slope_mv_ps = $&slope_mv_ps"
echo "rj_ps = $&rj_ps"
.endc
.end

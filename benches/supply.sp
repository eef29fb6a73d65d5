supply: current of each block from its own supply at the pattern16 settings
.include circuits/weyvcseldrive.spice
.param range=1 mod=7 bias=7
.include benches/board.inc
vsrcp srcp 0 dc 0.9
vsrcn srcn 0 dc 0.9

* DRIVER WITH A SUPPLY PER BLOCK
* The leaves are wired as in the top level. The laser path (modulation tail and bias through the
* loads) comes from vdd, each block's own current from its source below.
vdd_term vdd_term 0 {vdd}
vdd_stage1 vdd_stage1 0 {vdd}
vdd_stage2 vdd_stage2 0 {vdd}
vdd_stage3 vdd_stage3 0 {vdd}
vdd_stage4 vdd_stage4 0 {vdd}
vdd_ocl vdd_ocl 0 {vdd}
vdd_gain vdd_gain 0 {vdd}
vdd_out vdd_out 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
xterm inp inn vdd_term 0 vd_term
xs1 inp inn s1p s1n nbpre vdd_stage1 0 vd_stage1
xs2 s1p s1n s2p s2n nbpre vdd_stage2 0 vd_stage2
xs3 s2p s2n s3p s3n nbpre vdd_stage3 0 vd_stage3
xs4 s3p s3n s4p s4n nbpre vdd_stage4 0 vd_stage4
xocl s4p s4n oclp ocln oclp ocln s1p s1n nbref vdd_ocl 0 vd_ocl
xgain nbpre gctl gctl nbref phase1 phase2 vdd_gain 0 vd_gain
xchop phase1 phase2 nbref vdd_gain 0 vd_chop
xout s4p s4n outp outn vdd nbout range mod2 mod1 mod0 vdd_out 0 vd_out
xbias iref nbref nbout outp bias2 bias1 bias0 vdd_bias 0 vd_bias

.control
set num_threads=1
save v(vdd) i(vdd) i(vdd_term) i(vdd_stage1) i(vdd_stage2) i(vdd_stage3) i(vdd_stage4) i(vdd_ocl) i(vdd_gain) i(vdd_out) i(vdd_bias)
tran 10p 3n
let settled = time ge 2n
let laser_path_ma = -1e3 * mean(i(vdd) * settled) / mean(settled)
let term_ma = -1e3 * mean(i(vdd_term) * settled) / mean(settled)
let stage1_ma = -1e3 * mean(i(vdd_stage1) * settled) / mean(settled)
let stage2_ma = -1e3 * mean(i(vdd_stage2) * settled) / mean(settled)
let stage3_ma = -1e3 * mean(i(vdd_stage3) * settled) / mean(settled)
let stage4_ma = -1e3 * mean(i(vdd_stage4) * settled) / mean(settled)
let ocl_ma = -1e3 * mean(i(vdd_ocl) * settled) / mean(settled)
let gain_ma = -1e3 * mean(i(vdd_gain) * settled) / mean(settled)
let out_ma = -1e3 * mean(i(vdd_out) * settled) / mean(settled)
let bias_ma = -1e3 * mean(i(vdd_bias) * settled) / mean(settled)
let total_ma = laser_path_ma + term_ma + stage1_ma + stage2_ma + stage3_ma + stage4_ma + ocl_ma + gain_ma + out_ma + bias_ma
let power_mw = total_ma * v(vdd)[0]
echo "laser_path_ma = $&laser_path_ma"
echo "term_ma = $&term_ma"
echo "stage1_ma = $&stage1_ma"
echo "stage2_ma = $&stage2_ma"
echo "stage3_ma = $&stage3_ma"
echo "stage4_ma = $&stage4_ma"
echo "ocl_ma = $&ocl_ma"
echo "gain_ma = $&gain_ma"
echo "out_ma = $&out_ma"
echo "bias_ma = $&bias_ma"
echo "total_ma = $&total_ma"
echo "power_mw = $&power_mw"
.endc
.end

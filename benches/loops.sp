loops: loop gain of the offset and gain-control loops, replica and stage gains
.include circuits/weyvcseldrive.spice
.param range=1 mod=7 bias=7
.include benches/board.inc
vsrcp srcp 0 dc 0.9 ac 0
vsrcn srcn 0 dc 0.9 ac 0

* CHOPPER PHASES
* Each phase is held static, and every analysis runs once in each.
.param phase=0
vphase1 phase1 0 {phase * vdd}
vphase2 phase2 0 {(1 - phase) * vdd}

* DRIVER WITH BOTH LOOPS OPENABLE
* The leaves are wired as in the top level, except that each loop passes through an inductor that
* is closed at DC and open in AC, with the test signal brought in through a large capacitor.
xterm inp inn vdd 0 vd_term
xs1 inp inn s1p s1n nbpre vdd 0 vd_stage1
xs2 s1p s1n s2p s2n nbpre vdd 0 vd_stage2
xs3 s2p s2n s3p s3n nbpre vdd 0 vd_stage3
xs4 s3p s3n s4p s4n nbpre vdd 0 vd_stage4
xocl s4p s4n filtp filtn ctlp ctln s1p s1n nbref vdd 0 vd_ocl
xgain nbpre ctlo ctli nbref phase1 phase2 vdd 0 vd_gain
xout s4p s4n outp outn vdd nbout range mod2 mod1 mod0 vdd 0 vd_out
xbias iref nbref nbout outp bias2 bias1 bias0 vdd 0 vd_bias
cws1p s1p 0 5f
cws1n s1n 0 5f
cws2p s2p 0 6f
cws2n s2n 0 6f
cws3p s3p 0 8f
cws3n s3n 0 8f
cwnbpre nbpre 0 30f

* LOOP BREAKS
lgain ctlo ctli 1e9
cgain ctli injg 1
vinjg injg 0 dc 0 ac 1
loclp filtp ctlp 1e9
locln filtn ctln 1e9
coclp ctlp injop 1
cocln ctln injon 1
vinjop injop 0 dc 0 ac 0.5
vinjon injon 0 dc 0 ac -0.5

.control
set num_threads=1
set replica_sum = 0
set nbpre_sum = 0
set nbpre_first = 0
set unit_first = 0
set stage1_sum = 0
set stage2_sum = 0
set stage3_sum = 0
set stage4_sum = 0
set gain_loop_low = 1e9
set gain_unity_high = 0
set gain_pm_low = 1e9
set ocl_loop_low = 1e9
set ocl_unity_high = 0
set ocl_pm_low = 1e9
let phase = 0
while phase < 2
  alterparam phase = $&phase
  reset

  op
  let replica = abs(v(xgain.rp) - v(xgain.rn)) / (v(xgain.a) - v(xgain.c))
  let sum = $replica_sum + replica
  set replica_sum = "$&sum"
  let sum = $nbpre_sum + v(nbpre)
  set nbpre_sum = "$&sum"
  let split = 1e3 * v(nbpre) - $nbpre_first
  set nbpre_first = "$&split"

  * gain-control loop, offset loop closed
  alter lgain = 1e9
  alter cgain = 1
  alter loclp = 1e-12
  alter locln = 1e-12
  alter coclp = 1e-18
  alter cocln = 1e-18
  ac dec 40 1e3 10e9
  let loop = -v(ctlo) / v(ctli)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac gain_loop_db find loop_db at=1e3
  meas ac gain_unity when loop_db=0
  meas ac gain_phase find loop_phase when loop_db=0
  let low = min($gain_loop_low, 10^(gain_loop_db / 20))
  set gain_loop_low = "$&low"
  let high = max($gain_unity_high, gain_unity / 1e6)
  set gain_unity_high = "$&high"
  let margin = 180 + gain_phase
  let low = min($gain_pm_low, margin)
  set gain_pm_low = "$&low"

  * offset loop, gain-control loop closed
  alter lgain = 1e-12
  alter cgain = 1e-18
  alter loclp = 1e9
  alter locln = 1e9
  alter coclp = 1
  alter cocln = 1
  ac dec 40 1e3 10e9
  let oloop = -(v(filtp) - v(filtn)) / (v(ctlp) - v(ctln))
  let oloop_db = db(oloop)
  let oloop_phase = 180 / pi * cph(oloop)
  meas ac ocl_loop_db find oloop_db at=1e3
  meas ac ocl_unity when oloop_db=0
  meas ac ocl_phase find oloop_phase when oloop_db=0
  let low = min($ocl_loop_low, 10^(ocl_loop_db / 20))
  set ocl_loop_low = "$&low"
  let high = max($ocl_unity_high, ocl_unity / 1e3)
  set ocl_unity_high = "$&high"
  let low = min($ocl_pm_low, 180 + ocl_phase)
  set ocl_pm_low = "$&low"

  * stage gains in band, both loops closed
  alter loclp = 1e-12
  alter locln = 1e-12
  alter coclp = 1e-18
  alter cocln = 1e-18
  alter @vsrcp[acmag] = 0.5
  alter @vsrcn[acmag] = 0.5
  alter @vsrcn[acphase] = 180
  ac lin 1 100e6 100e6
  let stage1 = mean(mag((v(s1p) - v(s1n)) / (v(inp) - v(inn))))
  let stage2 = mean(mag((v(s2p) - v(s2n)) / (v(s1p) - v(s1n))))
  let stage3 = mean(mag((v(s3p) - v(s3n)) / (v(s2p) - v(s2n))))
  let stage4 = mean(mag((v(s4p) - v(s4n)) / (v(s3p) - v(s3n))))
  let sum = $stage1_sum + stage1
  set stage1_sum = "$&sum"
  let sum = $stage2_sum + stage2
  set stage2_sum = "$&sum"
  let sum = $stage3_sum + stage3
  set stage3_sum = "$&sum"
  let sum = $stage4_sum + stage4
  set stage4_sum = "$&sum"
  let split = (stage1 * stage2 * stage3)^(1 / 3) - $unit_first
  set unit_first = "$&split"
  let phase = phase + 1
end

* TWO-PHASE FIGURES
* Gains are the mean of the two phases, which the chopped loop holds to first order. Margins,
* loop gains and crossovers are the worse of the two.
let replica_gain = $replica_sum / 2
let nbpre_v = $nbpre_sum / 2
let nbpre_split_mv = $nbpre_first
let unit_stage_split = $unit_first
let stage1 = $stage1_sum / 2
let stage2 = $stage2_sum / 2
let stage3 = $stage3_sum / 2
let stage4 = $stage4_sum / 2
let chain_gain = stage1 * stage2 * stage3 * stage4
let stage_gain = chain_gain^(0.25)
let unit_stage_gain = (stage1 * stage2 * stage3)^(1 / 3)
let gain_loop_gain = $gain_loop_low
let gain_unity_mhz = $gain_unity_high
let gain_pm_deg = $gain_pm_low
let ocl_loop_gain = $ocl_loop_low
let ocl_unity_khz = $ocl_unity_high
let ocl_pm_deg = $ocl_pm_low
echo "replica_gain = $&replica_gain"
echo "nbpre_v = $&nbpre_v"
echo "nbpre_split_mv = $&nbpre_split_mv"
echo "unit_stage_split = $&unit_stage_split"
echo "gain_loop_gain = $&gain_loop_gain"
echo "gain_unity_mhz = $&gain_unity_mhz"
echo "gain_pm_deg = $&gain_pm_deg"
echo "ocl_loop_gain = $&ocl_loop_gain"
echo "ocl_unity_khz = $&ocl_unity_khz"
echo "ocl_pm_deg = $&ocl_pm_deg"
echo "stage1_gain = $&stage1"
echo "stage2_gain = $&stage2"
echo "stage3_gain = $&stage3"
echo "stage4_gain = $&stage4"
echo "stage_gain = $&stage_gain"
echo "unit_stage_gain = $&unit_stage_gain"
echo "chain_gain = $&chain_gain"
.endc
.end

loops: loop gain of the offset and gain-control loops, replica and stage gains
.include circuits/weyvcseldrive.spice
.param range=1 mod=7 bias=7
.include benches/board.inc
vsrcp srcp 0 dc 0.9 ac 0
vsrcn srcn 0 dc 0.9 ac 0

* DRIVER WITH BOTH LOOPS OPENABLE
* The leaves are wired as in the top level, except that each loop passes through an inductor that
* is closed at DC and open in AC, with the test signal brought in through a large capacitor.
xterm inp inn vdd 0 vd_term
xs1 inp inn s1p s1n nbpre vdd 0 vd_stage1
xs2 s1p s1n s2p s2n nbpre vdd 0 vd_stage2
xs3 s2p s2n s3p s3n nbpre vdd 0 vd_stage3
xs4 s3p s3n s4p s4n nbpre vdd 0 vd_stage4
xocl s4p s4n filtp filtn ctlp ctln s1p s1n nbref vdd 0 vd_ocl
xgain nbpre ctlo ctli nbref vdd 0 vd_gain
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
op
let replica_gain = (v(xgain.rp) - v(xgain.rn)) / (v(xgain.a) - v(xgain.c))
echo "replica_gain = $&replica_gain"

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
let gain_pm_deg = 180 + gain_phase
let gain_loop_dc = 10^(gain_loop_db / 20)
let gain_unity_mhz = gain_unity / 1e6
echo "gain_loop_gain = $&gain_loop_dc"
echo "gain_unity_mhz = $&gain_unity_mhz"
echo "gain_pm_deg = $&gain_pm_deg"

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
let ocl_loop_gain = 10^(ocl_loop_db / 20)
let ocl_pm_deg = 180 + ocl_phase
echo "ocl_loop_gain = $&ocl_loop_gain"
let ocl_unity_khz = ocl_unity / 1e3
echo "ocl_unity_khz = $&ocl_unity_khz"
echo "ocl_pm_deg = $&ocl_pm_deg"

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
let chain_gain = stage1 * stage2 * stage3 * stage4
let stage_gain = chain_gain^(0.25)
let unit_stage_gain = (stage1 * stage2 * stage3)^(1 / 3)
echo "stage1_gain = $&stage1"
echo "stage2_gain = $&stage2"
echo "stage3_gain = $&stage3"
echo "stage4_gain = $&stage4"
echo "stage_gain = $&stage_gain"
echo "unit_stage_gain = $&unit_stage_gain"
echo "chain_gain = $&chain_gain"
.endc
.end

.subckt weyvcseldrive inp inn outp outn vterm ibias iref range mod2 mod1 mod0 bias2 bias1 bias0 vdd vss

* INPUT AND CASCADE
xterm inp inn vdd vss vd_term
xs1 inp inn s1p s1n nbpre vdd vss vd_stage1
xs2 s1p s1n s2p s2n nbpre vdd vss vd_stage2
xs3 s2p s2n s3p s3n nbpre vdd vss vd_stage3
xs4 s3p s3n s4p s4n nbpre vdd vss vd_stage4

* LOOPS
xocl s4p s4n oclp ocln oclp ocln s1p s1n nbref vdd vss vd_ocl
xgain nbpre gctl gctl nbref phase1 phase2 vdd vss vd_gain
xchop phase1 phase2 nbref vdd vss vd_chop

* OUTPUT AND BIAS
xout s4p s4n outp outn vterm nbout range mod2 mod1 mod0 vdd vss vd_out
xbias iref nbref nbout ibias bias2 bias1 bias0 vdd vss vd_bias

* WIRE LOADS
* Stage 4 to the output pair runs inside the two drawn cores, so their extraction carries it.
cwinp inp vss 15f
cwinn inn vss 15f
cws1p s1p vss 5f
cws1n s1n vss 5f
cws2p s2p vss 6f
cws2n s2n vss 6f
cws3p s3p vss 8f
cws3n s3n vss 8f
cwoutp outp vss 40f  ; pad route
cwoutn outn vss 40f
cwibias ibias vss 20f
cwnbpre nbpre vss 30f

.ends weyvcseldrive

* The cells of bench tail_dc
* vd_stage4, extracted by Magic
.subckt vd_stage4 inp inn outp outn nbpre vdd vss
X0 outn inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
Rw0 nbpre__label4xt0 nbpre__label4xt1 20.8
Rw1 tail tail__2 0.31
Rfloat0 net_2_33_57 0 1e15
.ends
* vd_out, extracted by Magic
.subckt vd_out inp inn outp outn nbout range mod2 mod1 mod0 vdd vss
X0 outp inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
Rw0 tail tail__1 0.12
Rw1 tail__1 tail__2 0.12
Rw2 vss vss__1 0.05
.ends
* vd_term
.subckt vd_term inp inn vdd vss
R1 inp vcm 50
.ends

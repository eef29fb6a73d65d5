.subckt vd_term inp inn vdd vss

* TERMINATION
xrp inp vcm vss sky130_fd_pr__res_high_po w=12 l=0.55  ; 50 ohm, head resistance is half of it at this width
xrn inn vcm vss sky130_fd_pr__res_high_po w=12 l=0.55

* COMMON-MODE DIVIDER
* Five equal units put VCM at 0.8 VDD. The stage-1 tail then sits where the later stages' do,
* because the pair needs about 0.9 V of VGS with body effect.
xrd1 vdd vcm vss sky130_fd_pr__res_high_po w=1 l=9.9  ; 3.6 kohm units, 0.1 mA at 1.8 V
xrd2 vcm d1 vss sky130_fd_pr__res_high_po w=1 l=9.9
xrd3 d1 d2 vss sky130_fd_pr__res_high_po w=1 l=9.9
xrd4 d2 d3 vss sky130_fd_pr__res_high_po w=1 l=9.9
xrd5 d3 vss vss sky130_fd_pr__res_high_po w=1 l=9.9

* BYPASS
xcb vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; 1.8 pF keeps VCM quiet against the 1 MHz offset-loop corner
.ends vd_term

* VCSEL board: the laser on OUTP, a dummy laser on OUTN, the package and the IBIAS tie.
* The including deck sets vanode, rx, laser_rs and laser_n and drives the anode supply.

* LASER
* n = 2 with eg and xti chosen so that the junction drops about 1.4 mV/K at 1 mA and 1.2 mV/K at
* 10 mA, as an 850 nm VCSEL does; the default xti of 3 would give a rising voltage.
.model dvcsel d is=9.5e-17 n={laser_n} eg=1.42 xti=24 cjo=0.3p
vlaser anode laser_anode 0
dlaser laser_anode laser_junction dvcsel
rlaser laser_junction laser_bond {laser_rs}
llaser laser_bond outp 1n
cpadp outp 0 1p
vibias outp ibias 0

* OUTN LOAD
* A dummy laser from the same anode, with rx bypassed by 10 nF, brings the mean level of OUTN to
* that of OUTP while both pads see the same AC load.
vdummy anode dummy_anode 0
ddummy dummy_anode dummy_junction dvcsel
rdummy dummy_junction dummy_x {laser_rs}
rx dummy_x dummy_bond {rx}
cx dummy_x dummy_bond 10n
ldummy dummy_bond outn 1n
cpadn outn 0 1p

* Board around the driver: the shared pins and source, and the laser loads.
* The including deck sets range, mod and bias (0 to 7) and instantiates the stimulus sources and the driver.

.include benches/pins.inc

* LASER AND PACKAGE
* vlaser carries the laser current, positive into the OUTP pad.
vlaser vdd laser 0
rlaserp laser outp 50
rlasern vdd outn 50
cpadp outp 0 1p
cpadn outn 0 1p

vterm_leak: VTERM clamp leakage with both pads held at the VTERM level of a 3.3 V anode
.include circuits/weyvcseldrive.spice
.param range=1 mod=7 bias=7 vforce=0.93
.include benches/pins.inc

* DATA SOURCE AT REST
vsrcp srcp 0 0.9
vsrcn srcn 0 0.9

* FORCED PADS
* The pads and VTERM share one level, so no current flows in the back-terminations and the VTERM
* source carries only the clamp and the junctions on that net.
vpadp outp 0 {vforce}
vpadn outn 0 {vforce}
vibias ibias 0 {vforce}
vterm vterm 0 {vforce}

xdut inp inn outp outn vterm ibias iref range mod2 mod1 mod0 bias2 bias1 bias0 vdd 0 weyvcseldrive

.control
set num_threads=1
save i(vterm)
let tend = 0
tran 1n 200n
let tend = time[length(time) - 1]
if tend < 199e-9
  echo vterm_leak: the run stopped early
  quit 1
end

* A transient that started from a failed operating point is still moving, so demand a flat current.
let late = (time ge 150e-9)
let early = (time ge 100e-9) * (time lt 150e-9)
let leak = mean(i(vterm) * late) / mean(late)
let drift = abs(leak - mean(i(vterm) * early) / mean(early))
if drift > 1e-9 + 1e-3 * abs(leak)
  echo vterm_leak: the VTERM current is still settling
  quit 1
end

* Current that the clamp sends from VDD into VTERM enters the source at its positive node and reads positive.
let leak_ua = 1e6 * leak
echo "vterm_leak_ua = $&leak_ua"
.endc
.end

# vd_bias: master settling with the output-tail gates on it

## Symptom

With nbout taken from the master mirror gate through a 10 kOhm series resistor, `signoff sim signoff/weyvcseldrive.toml bias_step --corner tt` gave settle_ns = 386 against the project's 300 ns row (149 ns before the change).

## Cause

The output-tail mirrors put about 10 pF of gate on nbout. Behind 10 kOhm that capacitance forms a branch with a 150 ns time constant, and a step of IREF first moves the master gate and then drags it back while the branch charges. The tail of that second response is about 10 % of the step, so the bias current needs several branch time constants to come within 1 %.

## Fix

nbout is the master gate net itself, with no resistor, so the tail gates only add to the master's own 10 pF. The 4 pF decap that held the old nbout diode was removed. bias_step then gives:

| corner | settle_ns | overshoot_pct |
| --- | --- | --- |
| tt | 178 | 0 |
| ss_cold | 200 | 0 |

Other values were tried at tt: about 150 ohm in series gave 179 ns (nothing gained over a plain net), and 100 kOhm gave 186 ns but left nbout lagging IREF by about 1 us, too slow for the start-up bench.

This arrangement no longer holds. The output tail now copies its own reference diode in vd_out, and nbout is driven from a PMOS mirror in vd_bias, so the master gate (nbias) carries only the DAC gates, the copies and a 2 pF decap. `signoff sim signoff/weyvcseldrive.toml bias_step --corner tt,ss_hot,ff_cold --samples 0` then gives settle_ns 152, 168 and 165 with no overshoot.

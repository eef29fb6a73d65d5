# vd_gain: comparison pairs driven out of their linear range

## Symptom
With resistor loads, the two-pair difference amplifier still gave a gain-loop gain of 0.1 at 1 kHz (loops bench, tt). The first pair carried 15.5 uA of its 16 uA tail.

## Cause
At balance each pair sees a large differential input, the replica output (160 mV) on one and the target (160 mV) on the other. The pairs ran in weak inversion, whose linear range is about 50 mV, so both were fully switched and their incremental gain was close to zero. The balance point was right, but the loop had no gain to hold it.

## Fix
The replica output and the target are now subtracted by two pairs of 50 kohm resistors, so the amplifier sees only the gain error. The comparison then rests on resistor ratios, and the single input pair stays near balance. The resistors load the replica by 0.2%, and the string carries 100 uA so that their current moves the target by about 1%.

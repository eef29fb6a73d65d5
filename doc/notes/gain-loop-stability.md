# vd_gain: phase margin lost at tt and ss_cold

## Symptom
After the stage pairs were widened to three fingers, the loops bench gave a gain-loop phase margin of 8.7 deg at tt and 4.2 deg at ss_cold, with 71 deg at ss_hot.

## Cause
The loop gain at DC changed from 52 at ss_hot to 396 at ss_cold, because the replica gain is more sensitive to NBPRE when the tails run at low current. With a fixed dominant pole, the crossover moved up to 23 MHz at the cold corner, close to the NBPRE pole (about 30 MHz) and the summing-node pole.

## Fix
The first amplifier stage now runs at a few microamps, which lowers its transconductance and so the crossover at every corner, and its loads were raised to keep the DC gain. The compensation capacitor across the first stage is 16 pF. With the sixteen-unit replica (note replica-offset) the stage runs at about 1.2 uA into 400 kohm, and the margin is 68.6 deg at ss_cold and 72 to 89 deg elsewhere (signoff run, schematic).

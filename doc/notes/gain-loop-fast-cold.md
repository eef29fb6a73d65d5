# Gain loop: no phase margin at the fast cold corner

## Symptom
At ff_cold (ff, 1.89 V, -40 C, res and cap high) the gain loop had 16.8 deg of phase margin at 10.8 MHz with a DC loop gain of 1269, against 71.7 deg and 222 at tt. Over the 30 mismatch samples at ff_cold the margin went down to -1.6 deg (`signoff sim signoff/weyvcseldrive.toml loops --corner ff_cold,tt`, run build/h2/base).

## Cause
The loop gain moved about 40x between ss_hot (33) and ff_cold (1269). Broken down at 1 kHz, ff_cold over ss_hot:

| Part | Ratio |
|---|---|
| replica output per volt of NBPRE | 4.8 |
| sink into the NBPRE diode | 2.2 |
| amplifier stages 1, 2, 3 | 2.1, 1.7, 1.7 |

The sink took up to 79% of the limiter current at ff_cold, so a small change of the sink current was a large relative change of the diode current. The replica input was a fixed 80 mV, which is a larger share of the linear range where the tails run at low current. The amplifier stages have fixed currents into resistor loads, so their gain follows 1/T and the sheet resistance. With the crossover at 10.8 MHz, the summing node (about 18 MHz) and NBPRE (about 27 MHz) took 50 deg between them.

## Fix
- The NBPRE drive is now a pair that steers 90 uA, with one side mirrored 1:5 into the diode. The drive changes the diode current in proportion, there is no difference of two large currents, and the tails cannot exceed twice their balanced current.
- The reference string current follows the tail current (note vd_gain-replica-tracking), so the replica input grows with the swing at the hot corners instead of staying at 80 mV.
- The summing arms went from 50 to 20 kohm and the NBPRE diode from 1:10 to 1:5 of a unit tail, which moves those two poles to roughly 45 and 50 MHz.
- The compensation is one 3.2 pF capacitor instead of 16 pF, because the loop gain is lower.

The loop gain now spans 12.5 (ss_hot) to 74 (ff_cold), and the crossover spans 0.79 to 3.8 MHz. The faster crossover at the slow corners also lets the startup bench settle. Before the change the replica read 1.691 at ss_hot 0.9 us after the ramp, against 1.622 at DC.

| Corner | Margin (deg) | Crossover (MHz) | DC loop gain |
|---|---|---|---|
| tt | 82.4 | 2.10 | 33.6 |
| ss_cold | 76.7 | 3.09 | 58.8 |
| ss_hot | 91.2 | 0.79 | 12.5 |
| ff_hot | 87.6 | 1.35 | 17.5 |
| ff_cold | 73.3 | 3.79 | 74.2 |

Over the 30 mismatch samples the margin is 69.3 to 76.2 deg at ff_cold and 80.5 to 83.9 deg at tt. Runs: `signoff sim signoff/weyvcseldrive.toml loops --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0` (build/h2/v3loops) and `--corner ff_cold,tt --samples 30` (build/h2/v3mm).

The amplifier stages still carry most of the remaining 6x spread. Ratio-based stages, or stage currents taken from the tail current, would narrow it further.

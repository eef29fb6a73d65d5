# Offset-loop crossover over mismatch at ff_cold

## Symptom

With the error amplifier and an 825 kohm filter, `signoff sim signoff/weyvcseldrive.toml loops --corner ff_cold --samples 0` put the crossover at 0.909 MHz, inside the 1 MHz high-pass corner that the plan allows at the highest-gain corner. A loops deck run over mismatch seeds at ff_cold gave 0.99 to 1.03 MHz on three of eight seeds, and the data path peaked by 15% near 2.8 MHz.

## Cause

The loop gain is highest at ff_cold (93), and mismatch moves it by about 10%. The error-amplifier tail is a single 2 um finger copied from the 5 um fingers of the NBREF diode, so its current spread by 5.7% sigma and carried 16 to 19 uA instead of 20. The 9% margin of the nominal crossover did not cover that.

## Fix

The filter resistors are 950 kohm per side (l = 1500 um at w = 0.5 um). The crossover is now 330 to 792 kHz over the five corners and 685 to 895 kHz over 30 samples at ff_cold, held by the rows ocl_corner and ocl_corner_mismatch, with 79.4 degrees of phase margin worst. The peak fell to 13.6% at 2.6 MHz (design review, row 14).

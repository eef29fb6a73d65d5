# Gain stages: 1.65 out of reach at ss_hot

## Symptom
With two 4 um fingers per unit stage, the gain loop ran into its current limit at ss_hot (ss, 1.71 V, 85 C, res low). The replica gain stayed at 1.46, the stage tails ran at 1.4 mA per unit and the stage-4 tail node fell to 0.21 V.

## Cause
At L = 0.15 um the pair is velocity saturated at these current densities, so gm per um of width stops growing with current at about 0.3 mS/um. At ss_hot the load is 15% lower and the mobility lower still, so gm * R = 1.65 needs about 3 mS per device, which 8 um cannot give at any current.

## Fix
Each unit pair now has three 4 um fingers (12 um). The loop settles at 1.64 at ss_hot with margin to the limit. The price is a smaller swing at tt, because the pair runs at a higher gm/ID there. Narrower fingers were not an option, as the next note explains.

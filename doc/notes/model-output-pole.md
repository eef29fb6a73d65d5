# Model output pole

## Symptom

The first fit of the Verilog-A model took the output-stage pole from the AC run of the whole driver. At tt the model's rise was 73.1 ps against 83.0 ps on the transistors (11.9%, inside the 15% of model_rise with little margin) and its fall 73.1 ps against 102.4 ps (28.6%).

## Cause

The pair's small-signal transconductance into the pads, with the pad impedance divided out, stays flat to the 40 GHz end of the sweep, so the fit put the pole there. Its large-signal current edge is much slower. With stage 4 driving vd_out and the pads forced, the pair current took 57 ps to rise and 80 ps to fall (20 to 80%).

## Fix

The fit drives the drawn stage 4 and vd_out with one edge each way, shaped by the fitted stages 1 to 3, and picks the pole that gives the model's tanh pair the mean 20-80% time of the transistor pair current (about 2 GHz). At tt the model now gives 90.4 ps for both edges against 83.9 and 103.3 ps, errors of 7.7% and 12.5%. The model's edges stay symmetric, so it still shows almost none of the transistors' pulse-width distortion.

# Model output pole

## Symptom

The first fit of the Verilog-A model took the output-stage pole from the AC run of the whole driver. At tt the model's rise was 73.1 ps against 83.0 ps on the transistors (11.9%, inside the 15% of model_rise with little margin) and its fall 73.1 ps against 102.4 ps (28.6%).

## Cause

The pair's small-signal transconductance into the pads, with the pad impedance divided out, stays flat to the 40 GHz end of the sweep, so the fit put the pole there. Its large-signal current edge is much slower. With stage 4 driving vd_out and the pads forced, the pair current took 57 ps to rise and 80 ps to fall (20 to 80%).

## Fix

The fit drives the drawn stage 4 and vd_out with one edge each way, shaped by the fitted stages 1 to 3, and picks the pole that gives the model's tanh pair the mean 20-80% time of the transistor pair current (about 2 GHz). At tt the model now gives 90.4 ps for both edges against 83.9 and 103.3 ps, errors of 7.7% and 12.5%. The model's edges stay symmetric, so it still shows almost none of the transistors' pulse-width distortion.

## After the output pair was split

With one pair per range copy and OUTP 1.33 times OUTN (note pwd-low-range), the transistor pair current in the edge run rose in 50.5 ps and fell in 87.0 ps at tt, against 57 and 80 ps before. The pole fitted to the mean of the two gave the model 17.7% of rise error at tt against the 15% of model_rise (`signoff sim signoff/weyvcseldrive.toml model --corner tt,ss_hot,ss_cold`, in the run of `make prbs15`).

A pole of its own for each direction was tried: the model's yout followed stage 4 behind the rise pole while rising and the fall pole while falling, with an offset of the switching point fitted to the skew of the two 50% points. The transistor pair's two edges cross within 5 ps of each other although their slopes differ by 1.7 times. With the fall pole alone the model put 84 ps of PWD into the laser current (model_pwd_ps at tt). With the offset added, no offset and pole pair met all three figures of the edge run: the fall needed a 0.87 GHz pole, the skew then needed an offset of -0.17 V, and that left the rise at 68 ps even with the fastest pole, against 50.5 ps. A first-order pole ahead of a tanh cannot give two edges of different slope that cross on time, so the try was dropped.

The pole now follows the rising edge of the pair current, the figure on which the model is held to the transistors. At tt the model's rise is 80.3 ps against 80.2 ps (0.16%), and its fall is the same 80.3 ps against the transistors' 114.1 ps (29.6%, printed as fall_error_pct and not held by a row). Run: `signoff sim signoff/weyvcseldrive.toml model --corner tt --samples 0`.

# VCSEL hookup: laser currents, anode window and the ff_cold swing

The vcsel bench drives a VCSEL equivalent from the 16-bit pattern at RANGE = 1, MOD = 7, BIAS = 7 (programmed modulation 8.686 mA, bias 7.0 mA). Both back-terminations return to VTERM, which is left on its on-chip MIM, so the laser carries the whole DC. The anode is on its own 3.3 V supply, as on the board.

## Laser equivalent

| Element | Value |
|---|---|
| diode | is = 9.5e-17, n = 2, eg = 1.42, xti = 24, cjo = 0.3 pF; 1.55 V at 1 mA and 27 C |
| series resistance | 60 ohm |
| bond wire | 1 nH to the pad |
| pad | 1 pF to VSS (package) |
| IBIAS | tied to OUTP |

The default xti of 3 gives a junction voltage that rises with temperature. With xti = 24 the junction drops 1.4 to 1.8 mV/K at 1 mA and 1.0 to 1.4 mV/K at 10 mA between -40 and 85 C, which is the behaviour of an 850 nm VCSEL. A hot laser therefore raises the pad, and a cold one lowers it.

## OUTN load

Because VTERM is shared, any difference between the mean pad voltages drives DC through the two back-terminations in series, and the laser mean moves by (V(OUTN) - V(OUTP)) / (2 * 50 ohm). We load OUTN with a dummy laser from the same anode (the same equivalent, or a second VCSEL) with a resistor rx in series, bypassed by 10 nF. The user sizes it for the operating codes:

rx = (Rs * IBIAS + n Vt ln(Ip / In)) / (IMOD / 2), with Ip = IBIAS + IMOD / 2 and In = IMOD / 2.

With Rs = 60 ohm, n = 2 and the bench's codes this gives 108 ohm. By hand, the mean row leaves about 15 ohm of tolerance on rx at these codes (68 mV at OUTN). The dummy laser was chosen over a resistor to a supply for three reasons:

- Temperature. The dummy's junction follows the laser's, so only the n Vt ln(Ip / In) term moves (about 21 mV from -40 to 85 C, 0.2 mA of laser mean). A resistor to a supply leaves the laser's 1 to 2 mV/K uncorrected.
- Codes. The pad loop has 100 ohm plus both loads in series, so a code change away from the sizing point is mostly absorbed by the loads. From BIAS 7 to BIAS 3 without resizing, the laser mean is 9.93 mA against 9.63 mA programmed (+3.1 %) at tt.
- AC balance. With cx bypassing rx, both pads see the same AC load, so VTERM's decoupling carries only the difference of the two diodes' n Vt / I (about 7 ohm). A hand estimate for a resistor of about 540 ohm to 3.3 V gives about 3 mA p-p of imbalance in the 12.8 pF, which would move VTERM by about 0.2 V over a four-bit run. This option was not simulated.

## Rows and their split

The mean row compares the laser's mean current over the judged bits with BIAS + IMOD / 2 = 11.343 mA, within 6 %. The swing row compares one minus zero with the split Imod * Rback / (Rback + Zlaser), within 10 %. The split uses the programmed Imod (8.686 mA), because the imod rows hold the driver to it separately. Rback is the corner's value, read from one unit of the back-termination (res_high_po, w = 15, l = 12.56) placed in the bench and divided by six. Zlaser = 60 ohm + n Vt / I at the laser's measured mean current and the corner's temperature. The levels and the mean come from vdmeasure (one_ma, zero_ma, mean_ma, split_ma, mean_error_pct, swing_error_pct), aligned with the driver's latency. Two more rows, vcsel_mean_window and vcsel_swing_window, hold the same figures with the anode at 3.6 V, inside the window below.

## Results at 3.3 V

| Corner | Rback (ohm) | OUTP lowest (V) | one (mA) | zero (mA) | mean (mA) | mean error | swing (mA) | split (mA) | swing error | run time (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 49.98 | 0.828 | 13.088 | 9.506 | 11.293 | -0.44 % | 3.582 | 3.790 | -5.5 % | 5.0 |
| ss_cold | 55.31 | 0.757 | 13.222 | 9.390 | 11.298 | -0.40 % | 3.832 | 4.042 | -5.2 % | 6.1 |
| ss_hot | 43.98 | 0.919 | 12.915 | 9.574 | 11.222 | -1.07 % | 3.341 | 3.489 | -4.2 % | 5.4 |
| ff_hot | 44.04 | 0.916 | 12.965 | 9.662 | 11.307 | -0.32 % | 3.304 | 3.493 | -5.4 % | 5.0 |
| ff_cold | 55.39 | 0.785 | 12.767 | 9.831 | 11.317 | -0.23 % | 2.935 | 4.045 | -27.4 % | 5.9 |

Every corner has no bit error and a mean pin differential of -0.002 mV. Each corner was run on its own:

```
signoff sim signoff/weyvcseldrive.toml vcsel --corner CORNER --samples 0 --schematic --out build/vcsel/final_CORNER
```

The mean row is met at every corner. The swing row fails at ff_cold.

## Cause of the ff_cold failure

At 3.3 V the OUTP one level falls to 0.78 V at ff_cold, because the cold laser needs about 2.5 V at 13 mA. The on device of the output pair, with its gate at 1.88 V, is then deep in triode and the tail node is pulled down to 0.73 to 0.78 V. Stage 4 gives only 0.28 V of swing at ff_cold, so the off gate sits at 1.60 V and the off device has 0.85 V of VGS. Part of the tail then flows in the off side in both data states. ss_cold has a similar pad level but a lower VDD, a higher threshold and a larger stage-4 swing, so it loses only 5 %.

## Lowest pad voltage and anode window

The pad_floor bench forces OUTP (on) to a swept voltage and OUTN (off) 0.25 V higher, with VTERM at the off pad, and reads the off device's current as a share of the programmed 8.686 mA, 1.5 ns into a run of ones.

| OUTP (V) | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| 0.75 | 3.32 % | 1.03 % | 1.86 % | 8.35 % | 18.52 % |
| 0.80 | 1.92 % | 0.78 % | 1.53 % | 5.03 % | 9.38 % |
| 0.85 | 1.28 % | 0.67 % | 1.35 % | 3.19 % | 4.58 % |
| 0.90 | 0.99 % | 0.61 % | 1.25 % | 2.22 % | 2.40 % |
| 0.95 | 0.85 % | 0.58 % | 1.19 % | 1.74 % | 1.52 % |
| 1.00 | 0.78 % | 0.55 % | 1.14 % | 1.50 % | 1.17 % |
| 1.60 | 0.60 % | 0.45 % | 0.99 % | 1.09 % | 0.68 % |

We take the stage as switching while its off share stays within 0.5 points of its value at 1.6 V. That holds from about 0.88 V at tt, 0.77 V at ss_cold, 0.81 V at ss_hot and 1.0 V at ff_hot and ff_cold, so the pad must stay at 1.0 V or more at the one level.

The vcsel bench swept over the anode confirms this at the cold corners:

| Anode (V) | ff_cold OUTP lowest | ff_cold swing error | ss_cold swing error |
|---|---|---|---|
| 3.3 | 0.785 V | -27.4 % | -5.2 % |
| 3.4 | 0.864 V | -11.2 % | -3.6 % |
| 3.5 | 0.957 V | -5.2 % | -3.1 % |
| 3.55 | 1.006 V | -4.2 % | |
| 3.6 | 1.055 V | -3.7 % | -2.9 % |

The upper end is set by the zero level, which must stay at 1.89 V or less. The hot laser drops least, and OUTP's highest level reached 1.840 V at 4.0 V and 1.940 V at 4.1 V at ff_hot (1.844 V and 1.944 V at ss_hot), with the swing within 3.1 % of the split and the mean within 1.1 %. For this laser at the bench's codes, the pads alone allow an anode of 3.55 to 4.05 V over -40 to 85 C. The supply ramp with the anode up holds its device voltages only up to 3.7 V (note power-sequencing), so the window of the datasheet is 3.55 to 3.7 V. The 3.3 V of the board meets the rows everywhere except ff_cold, and the row's 10 % is reached from about 3.42 V.

```
signoff sim hookup/hookup.toml pad_floor --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 --schematic -j 2 --out build/vcsel/pad_floor
signoff sim signoff/weyvcseldrive.toml vcsel --corner ff_cold,ss_cold --samples 0 --schematic -j 2 --at vanode=3.4,3.5,3.6 --out build/vcsel/anode
signoff sim signoff/weyvcseldrive.toml vcsel --corner ff_hot,ss_hot --samples 0 --schematic -j 2 --at vanode=3.55,4.0,4.1 --out build/vcsel/anode_hot
signoff sim signoff/weyvcseldrive.toml vcsel --corner ff_cold,tt --samples 0 --schematic -j 2 --at vanode=3.55 --out build/vcsel/anode_355
```

## Attempts at 3.3 V

Three size changes were simulated on the schematic, each alone and drawable as a change in the size tables of layout/cores.py. None was kept.

| Attempt | Change | ff_cold swing error | Other corners | Side effect |
|---|---|---|---|---|
| 1 | output pair 300 um per side (nf = 30, 10 um fingers) | -27.0 % | -2.5 to -3.9 % | 50 % more gate load on stage 4 |
| 2 | stage-4 loads l = 30.8 um (about 40 % more resistance) | -9.5 % | -0.03 to -1.8 % | pattern16 PWD at ss_hot 20.7 ps (9.0 ps before), above the 15 ps row; PRBS7 DJ at ss_hot 21.3 ps (9.3 ps before) |
| 3 | output pair l = 0.25 um | -28.2 % | -6.6 to -8.0 % | worse everywhere, because the narrower W/L needs more VGS |

Attempt 2 gives the best figure on the swing row (-9.5 %, inside the 10 %), but it breaks the locked PWD row at ss_hot, so the circuit stays as drawn. The swing row is listed as unmet at ff_cold with 27.4 % and points to an anode of 3.55 V or more for a laser of this voltage. The commands were the vcsel bench at all five corners after each change, and pattern16 and prbs7 at tt, ss_hot and ff_cold for attempt 2 and for the circuit as drawn:

```
signoff sim signoff/weyvcseldrive.toml vcsel --corner ff_cold,ff_hot,ss_cold,tt,ss_hot --samples 0 --schematic -j 2 --out build/vcsel/r1   # r2, r3
signoff sim signoff/weyvcseldrive.toml pattern16 prbs7 --corner tt,ss_hot,ff_cold --samples 0 --schematic -j 2 --out build/vcsel/r2_p16   # base_p16 as drawn
```

## Following a BIAS change

The bias_follow bench steps BIAS2 at 1 us (BIAS 3 to 7) with the source at rest on the vcsel hookup and rx = 108 ohm, and runs to 6 us.

| Corner | before (mA) | after (mA) | step (mA) | share of the step at 50 ns | to 10 % | to 1 % |
|---|---|---|---|---|---|---|
| tt | 9.927 | 11.306 | 1.379 | 73 % | 191 ns | 1.85 us |
| ss_cold | 9.922 | 11.312 | 1.390 | 78 % | 167 ns | 1.82 us |
| ss_hot | 9.860 | 11.221 | 1.361 | 68 % | 227 ns | 1.88 us |
| ff_hot | 9.950 | 11.318 | 1.368 | 68 % | 230 ns | 1.88 us |
| ff_cold | 9.942 | 11.317 | 1.375 | 76 % | 237 ns | 1.86 us |

The laser receives about 80 % of the programmed 1.714 mA step, because rx is sized for BIAS 7 and the rest of the step returns through the back-terminations. Most of the step arrives within tens of nanoseconds. The last tenth follows the recharge of the 10 nF across rx, with a time constant of about 0.7 us, so a datasheet figure of 2 us to 1 % holds at every corner. A smaller bypass would shorten this, but it would raise the AC imbalance at low frequencies of the data.

```
signoff sim hookup/hookup.toml bias_follow --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 --schematic -j 2 --out build/vcsel/bias_follow
```

## Open items

- Every figure here is on the schematics. The sign-off run gives the rows on the extracted vd_out, with VTERM and its clamp drawn (README results table).
- The bias step was run at rest only, not during the pattern.
- The application section of the datasheet does not yet state the anode window, the OUTN load or its sizing rule.

# weyvcseldrive: 2.5 Gb/s common-anode VCSEL driver

weyvcseldrive is a VCSEL driver macro for SKY130 short-reach optical links. It receives a 100 mV p-p differential NRZ stream and sinks a switched modulation current from the cathode of a laser whose anode sits at VDD. A programmable DC bias current is sunk through the same cathode. The macro is built at transistor level from nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, and has no clock and no logic.

The gain is spread over four CML stages of gain sqrt(e) each, for a total of about e^2, which gives the widest bandwidth for a fixed gain-bandwidth per stage (Design of VCSEL Driver Based on 0.13 um SOI CMOS Process, section 3.2). A replica loop holds gm * R of every stage at 1.65 over process, supply and temperature, and an offset loop holds the average of the last stage at zero. The output stage is a CML pair whose tail is split into segments that RANGE and MOD select.

## Features

- 2.5 Gb/s NRZ from a 100 mV p-p differential input, AC-coupled, with 50 ohm per side and the common mode set on chip.
- Modulation current in eight binary steps per range, covering 6 to 8 mA (RANGE = 1) and 3 to 4 mA (RANGE = 0) at every corner.
- Laser bias sink of 4.0 + k * 3/7 mA (k = BIAS, 0 to 7), untrimmed, from a 100 uA reference.
- On-chip 50 ohm back-termination on each output.
- Starts from a supply and reference ramp with no sequencing.
- 1.71 to 1.89 V supply, -40 to 85 C.

## Pins

| Pin | Type | Function |
|---|---|---|
| VDD | supply | 1.71 to 1.89 V |
| VSS | supply | ground |
| INP, INN | input | differential data, AC-coupled off chip, 50 ohm per side to the on-chip common mode |
| OUTP | output | open drain with 50 ohm to VDD on chip, to the laser cathode; sinks the modulation current while INP > INN |
| OUTN | output | open drain with 50 ohm to VDD on chip, to a 50 ohm far-end termination |
| IBIAS | output | laser bias sink, tied to OUTP on the board |
| IREF | input | 100 uA reference current into the chip; the pin sits at 0.83 V or less |
| RANGE | static input | 1 selects the high range, 0 the low range |
| MOD2, MOD1, MOD0 | static input | modulation word, binary, MOD2 is the MSB |
| BIAS2, BIAS1, BIAS0 | static input | bias word, binary, BIAS2 is the MSB |

## Operating conditions

| Parameter | Min | Typ | Max | Unit | Notes |
|---|---|---|---|---|---|
| Supply voltage, VDD | 1.71 | 1.80 | 1.89 | V | |
| Temperature | -40 | 27 | 85 | C | |
| Reference current into IREF | | 100 | | uA | from a current source at VDD that stays saturated down to 0.9 V |
| Data rate | | 2.5 | | Gb/s | NRZ |
| Input swing at the pins | | 100 | | mV p-p | differential, 200 mV p-p open circuit from 50 ohm per side |
| Input coupling capacitor | | 100 | | nF | per side |
| Source impedance | | 50 | | ohm | per side, 30 ps edges |
| Laser load on OUTP | | 50 | | ohm | to VDD |
| Far-end termination on OUTN | | 50 | | ohm | to VDD |
| Package capacitance per output pad | | 1 | | pF | to VSS |
| Static pin level | | VSS or VDD | | | driven through 1 kohm in the testbenches |

Only the typical input swing, source and load above were simulated. The corners are the five of the sign-off run:

| Corner | Process | VDD | Temperature | res, cap |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.71 V | -40 C | high, high |
| ss_hot | ss | 1.71 V | 85 C | low, high |
| ff_hot | ff | 1.89 V | 85 C | low, low |
| ff_cold | ff | 1.89 V | -40 C | high, high |

While OUTP sinks the modulation current, its pad sits at VDD - 25 ohm * (IMOD + IBIAS), because the laser and the back-termination are in parallel. That is 1.32 V at 1.71 V with 8.6 mA of modulation and 7 mA of bias. The drawn output stage loads each pad with 276 to 321 fF while its side of the pair is on and 268 to 308 fF while it is off, at 1 GHz over the five corners (`signoff sim signoff/vd_out.toml pad_cap --corner tt,ss_cold,ss_hot,ff_hot,ff_cold`, extracted vd_out with its reference from vd_bias). That is 76 to 121 fF above the 200 fF that the output-stage budget allows (weyvcseldrive architecture, section Blocks), about 30 fF of it from wiring sized for the output current, and the rise and fall rows still hold with it.

## Electrical characteristics

Unless a line says otherwise, RANGE = 1, MOD = 7 and BIAS = 7, and the macro sits on the board of the application section. The timing and eye figures are taken from the laser current, which is the current in the 50 ohm laser load on OUTP. The figures are defined as follows:

- Bit errors count eye-centre samples on the wrong side of the midpoint of the one and zero levels.
- Rise and fall run from 20 to 80% of the levels, averaged over the edges that follow four equal bits.
- Pulse-width distortion is the mean rising-crossing offset minus the mean falling-crossing offset, taken as an absolute value.
- Deterministic jitter is the p-p spread of the crossing offsets over one PRBS7 period after a 16-bit lead-in.
- The vertical eye is the lowest one minus the highest zero within 5% of a UI of the eye centre, as a share of the one-zero difference.
- Modulation current is the change of the OUTP pad current between a settled one and zero, with both pads forced to their loaded voltage so that the on-chip termination current cancels.
- Bias current is measured with IBIAS forced to the loaded pad voltage, and its error is the worst of the eight codes against 4.0 + k * 3/7 mA.
- Supply power is the mean VDD power over the 16-bit pattern, terminations included.
- Random jitter is an estimate from .noise at the crossing point divided by the edge slope, because the devices are silent in a transient run.

The mismatch column gives the 30 fixed-seed samples at the corners that each row names. Limits are the specification's, apart from the rows that the project adds on top of them: the off-side share, bias settling and overshoot, the stage gain, the mismatch runs of the modulation and bias currents, and the pulse-width distortion at ss_hot.

<!-- electrical characteristics: written by doc/datasheet.py from build/signoff/weyvcseldrive/spec and the MOD sweep; do not edit by hand -->

Run: `signoff run signoff/weyvcseldrive.toml`, made by .ci/run in a fresh clone of commit c5ef005, the run of the README's results table. vd_stage4 and vd_out are simulated from their extraction and the other blocks as schematics (extracted cores) in every transistor line. Min and Max are taken over the corners tt, ss_cold, ss_hot, ff_hot, ff_cold, and Typ is the tt value. – marks a place that the line's run does not cover. The laser current swing, the bias current, the pulse-width distortion at the corners and the supply power away from tt are read from the bench logs of the same run. No row holds them, so they are not judged.

| Parameter | Conditions | Min | Typ | Max | Unit | 30 mismatch samples | Limit | Status |
|---|---|---|---|---|---|---|---|---|
| Bit errors | 16-bit pattern, 2.5 Gb/s, 100 mV p-p input | 0 | 0 | 0 | bits | – | = 0 bits | met |
| Bit errors after power-up | 1 us supply and IREF ramp from 0 V, then the 16-bit pattern | 0 | 0 | 0 | bits | – | = 0 bits | met |
| Modulation current | RANGE = 1, MOD = 0 | 5.457 | 5.504 | 5.555 | mA | tt: 5.432 to 5.584, sigma 0.04076; ff_hot: 5.487 to 5.634, sigma 0.03701 | <= 6 mA | met |
| Modulation current | RANGE = 1, MOD = 7 | 8.501 | 8.582 | 8.593 | mA | tt: 8.457 to 8.737, sigma 0.06903; ss_cold: 8.405 to 8.712, sigma 0.0793; tt, sigma/mean of 30 samples: 0.008035 | >= 8 mA | met |
| Modulation current | RANGE = 0, MOD = 0 | 2.743 | 2.768 | 2.801 | mA | tt: 2.731 to 2.803, sigma 0.01988; ff_hot: 2.768 to 2.833, sigma 0.01773; tt, sigma/mean of 30 samples: 0.007182 | <= 3 mA | met |
| Modulation current | RANGE = 0, MOD = 7 | 4.324 | 4.356 | 4.395 | mA | tt: 4.298 to 4.417, sigma 0.0321; ss_cold: 4.253 to 4.394, sigma 0.03779 | >= 4 mA | met |
| Tail share left in the off side of the output pair | RANGE = 1, MOD = 7 | 0.3971 | 0.504 | 0.9067 | % | – | <= 1 % | met |
| Laser current swing, one minus zero | 16-bit pattern, RANGE = 1, MOD = 7, BIAS = 7 | 3.953 | 4.267 | 4.45 | mA | – | none | no row |
| Bias current | BIAS = 0 | 3.991 | 3.999 | 4.006 | mA | – | none | no row |
| Bias current | BIAS = 7 | 6.978 | 6.994 | 7.007 | mA | – | none | no row |
| Bias current error, worst of the eight codes | untrimmed, against 4.0 + k * 3/7 mA | 0.09107 | 0.09107 | 0.3211 | % | tt: 0.09291 to 1.753, sigma 0.448; ff_cold: 0.07173 to 1.958, sigma 0.5337 | <= 6 % | met |
| Bias current error after power-up | after the supply and IREF ramp | 0.08846 | 0.08846 | 0.3201 | % | – | <= 6 % | met |
| Bias settling to 1% | 10% step of IREF | 137.2 | 154.2 | 181.8 | ns | – | <= 300 ns | met |
| Bias overshoot | 10% step of IREF, share of the step | 0 | 0 | 0 | % | – | <= 5 % | met |
| Laser current rise time, 20 to 80% | 16-bit pattern, RANGE = 1, MOD = 7 | 76.3 | 86.08 | 95.52 | ps | – | <= 160 ps | met |
| Laser current fall time, 80 to 20% | 16-bit pattern, RANGE = 1, MOD = 7 | 96.35 | 105.4 | 112.4 | ps | – | <= 160 ps | met |
| Pulse-width distortion | 16-bit pattern, RANGE = 1, MOD = 7 | 7.699 | 8.405 | 11.67 | ps | tt: 6.682 to 10.49, sigma 0.8247; ss_hot: 10.37 to 13.62, sigma 1.07; ss_hot, 3sigma of 30 samples: 8.834 to 15.25 | <= 15 ps | missed (pwd_worst_corner_3sigma) |
| Deterministic jitter, p-p | PRBS7, 2.5 Gb/s, 100 mV p-p input | 7.973 | 8.925 | 12.11 | ps | – | <= 70 ps | met |
| Vertical eye opening | PRBS7, 2.5 Gb/s, share of the one-zero difference | 98.03 | 98.4 | 98.68 | % | – | >= 70 % | met |
| Vertical eye opening | PRBS7, 3.2 Gb/s | 95.37 | – | 96.82 | % | – | >= 0 % at ss_cold, ss_hot | stretch, met |
| Random jitter, rms | estimate from .noise at the crossing and the edge slope | 1.244 | 1.565 | 2.146 | ps | – | <= 2 ps | stretch, missed (rj) |
| Supply power | RANGE = 1, MOD = 7, BIAS = 7, terminations included | 54.43 | 67.14 | 88.23 | mW | – | <= 85 mW at tt | met |
| Offset-loop phase margin | – | 79.4 | 84.9 | 88.17 | deg | – | >= 60 deg | met |
| Gain-loop phase margin | – | 72.3 | 81.05 | 89.04 | deg | – | >= 60 deg | met |
| Stage gain, stages 1 to 3 | geometric mean at 100 MHz | 1.622 | 1.633 | 1.657 | V/V | tt: 1.6 to 1.667, sigma 0.02042 | >= 1.5675 and <= 1.7325 V/V | met |
| Model rise-time error | 16-bit pattern, model against the extracted cores | – | 6.872 | – | % | – | <= 15 % at tt | met |
| Model fall-time error | 16-bit pattern, model against the extracted cores | – | 12.69 | – | % | – | none | no row |
| Model amplitude error | 16-bit pattern, model against the extracted cores | – | 4.089 | – | % | – | none | no row |

The smallest PRBS7 eye of the run is at ss_hot.

Missed in this run: pwd_worst_corner_3sigma, rj.

MOD sweep: `signoff sim datasheet/datasheet.toml imod_codes --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 --out build/datasheet`, extracted cores, nominal devices only. Min and Max are the smallest and largest single step over the corners, and Typ the mean step at tt.

| Parameter | Conditions | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Modulation current step, one MOD code | RANGE = 1 | 0.4115 | 0.4398 | 0.4475 | mA |
| Modulation current step, one MOD code | RANGE = 0 | 0.2237 | 0.2269 | 0.2295 | mA |

The current rises with every code at every corner.

<!-- end of electrical characteristics -->

### Figures not met

- Pulse-width distortion at ss_hot over the mismatch run. The specification's row over the 30 samples at tt holds. At ss_hot every one of the 30 samples stays within 15 ps (10.4 to 13.6 ps), but the project's row on their mean plus three sigma gives 15.25 ps against 15 ps (the sign-off run of the table, extracted cores). What is left is the systematic part of the output stage, which is largest at ss_hot (the Max of the table line).
- The specification sets the 85 mW of supply power at typical only, where it holds. At ff_hot the macro draws more than 85 mW (the Max of the table line).
- The random-jitter estimate, a stretch row, reaches 2.1 ps at ff_cold against 2 ps. The error amplifier of the offset loop and its 950 kohm filter resistors add noise below the loop's crossover (at most 0.79 MHz), which the estimate counts in full.

## Typical characteristics

![PRBS7 eye at tt](datasheet_eye_prbs7_tt.png) ![PRBS7 eye at the corner with the smallest eye](datasheet_eye_prbs7_worst.png)

Laser current of one PRBS7 period at 2.5 Gb/s at tt, and at the corner with the smallest eye of the run (named in the title), from the prbs7 bench of `signoff run signoff/weyvcseldrive.toml`, extracted cores. The shaded band is the window of the vertical eye.

![Modulation current against MOD](datasheet_imod_codes.png)

Modulation current at every MOD code in both ranges and at every corner, from `signoff sim datasheet/datasheet.toml imod_codes --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0`, extracted cores, nominal devices. The dashed lines are the range ends of the specification (3, 4, 6 and 8 mA).

![Bias current against BIAS](datasheet_ibias_codes.png)

Bias current and its error against the nominal 4.0 + k * 3/7 mA at every BIAS code and corner, from the ibias bench of `signoff run signoff/weyvcseldrive.toml`, extracted cores.

![Rise and fall time](datasheet_rise_fall.png)

Rise and fall time of the laser current on the 16-bit pattern at every corner, from the rise and fall rows of `signoff run signoff/weyvcseldrive.toml`, extracted cores.

![PRBS15 eye of the model at tt](prbs15_eye_tt_2g5.png)

PRBS15 eye at tt and 2.5 Gb/s from the Verilog-A model (model, not transistors). The run that makes it is given with the plot in [PRBS15 eyes](prbs15.md). PRBS15 is too long for a transistor run in CI, so its run lengths are covered by the model only.

## Layout

vd_stage4 and vd_out are drawn by layout/cores.py (`make layout`), clean in Magic DRC and matched by netgen LVS in their own sign-off configurations, and every transistor line above simulates their Magic extraction. The pairs are common-centroid with dummies, the tail segments are interdigitated and each core sits in its own substrate guard ring. The other blocks are schematics with estimated wire loads.

Every current-carrying wire and via is sized for the kit's average and RMS current limits at 8.7 mA of output tail and 8.3 mA through one side's back-terminations, and `make layout` prints the current, density and IR drop of each path. VSS of each core is a plane over its tail (met3 in vd_stage4, met4 in vd_out), VDD a met3 bar along the top edge, and OUTP and OUTN of vd_out are met3 planes at the two sides of the block, mirror images of each other, to which the pad route connects. The transistor lines use the capacitance-only extraction. With wire resistance extracted as well (doc/resistance.md), the output tail reads 0.72 to 1.14 % lower and the stage-4 tail 2.7 to 3.2 % lower, mostly at the device terminals (doc/notes/resistance-extraction-terminals.md).

![vd_out layout](layout_vd_out.png) ![vd_stage4 layout](layout_vd_stage4.png)

## Behavioural model

model/weyvcseldrive.va has the same pins as the macro and is compiled with OpenVAF (`make model`). Its card is fitted at each corner from block runs by the bench `model` of the sign-off configuration, as the README describes. It holds the four stages with their gains, limits and poles, the output pair behind its own pole, the pads, and the modulation and bias currents against RANGE, MOD, BIAS and IREF. It has no offset or gain loop, no noise, no mismatch and no difference between rise and fall, so it shows almost none of the pulse-width distortion of the transistors. The model lines of the table compare it with the transistors on the 16-bit pattern at tt.

## Application

```
 VDD ---+-----------------+-----------------+
        |                 |                 |
      laser             50 ohm            100 uA
        |                 |                 |
        +---- OUTP        +---- OUTN        +---- IREF
        +---- IBIAS

 50 ohm source ---- 100 nF ---- INP
 50 ohm source ---- 100 nF ---- INN
 RANGE, MOD2..MOD0, BIAS2..BIAS0 tied to VSS or VDD
```

- The laser anode goes to VDD and its cathode to OUTP (common anode). The on-chip 50 ohm from OUTP to VDD is the back-termination, so with a laser that looks like 50 ohm about half of the modulation current flows in the laser (the laser current swing line of the table).
- OUTN needs a 50 ohm termination to VDD at the far end, so that both outputs see the same load.
- IBIAS is tied to the laser cathode at OUTP. Its current is drawn through the laser and the back-termination in parallel, like the modulation current, and adds to the drop on the pad.
- IREF takes 100 uA from a current source at VDD. The pin sits at one NMOS gate-source voltage, 0.76 to 0.83 V over the corners, so a cascoded PMOS source at 1.71 V stays saturated. The bias current follows IREF and settles after a 10% step of IREF without overshoot (table).
- The data source drives INP and INN from 50 ohm per side through 100 nF per side. The on-chip termination sets the common mode, so no bias network is needed on the board.
- RANGE, MOD2..MOD0 and BIAS2..BIAS0 are static and must be tied to VSS or VDD. The testbenches drive them through 1 kohm.
- Every testbench includes 1 pF of package capacitance on each output pad.
- No power-up sequence is needed. The startup bench ramps VDD and IREF together from 0 V in 1 us and then runs the 16-bit pattern without a bit error.

The nominal modulation current is (1 + RANGE) * (24 + 2 * MOD) * 0.8 mA / 7, so the low range is half of the high range at every code, and the sweep table gives the step that was measured.

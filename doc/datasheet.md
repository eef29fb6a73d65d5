# weyvcseldrive: 2.5 Gb/s common-anode VCSEL driver

weyvcseldrive is a VCSEL driver macro for SKY130 short-reach optical links. It receives a 100 mV p-p differential NRZ stream and sinks a switched modulation current from the cathode of a common-anode laser, whose anode sits on its own supply. A programmable DC bias current is sunk through the same cathode. The macro is built at transistor level from nfet_01v8, pfet_01v8, pfet_01v8_lvt, res_high_po and cap_mim_m3_1. It needs no clock and has no digital interface.

The gain is spread over four CML stages of gain sqrt(e) each, for a total of about e^2, which gives the widest bandwidth for a fixed gain-bandwidth per stage (Design of VCSEL Driver Based on 0.13 um SOI CMOS Process, section 3.2). A replica loop holds gm * R of every stage at 1.65 over process, supply and temperature, with its six-stage replica chopped by an internal clock of 15 to 19 MHz, and an offset loop holds the average of the last stage at zero. The output stage is a CML stage whose tail is split into segments that RANGE and MOD select, with one pair for each range copy of the tail, so the pair runs at the same current density in both ranges.

## Features

- 2.5 Gb/s NRZ from a 100 mV p-p differential input, AC-coupled, with 50 ohm per side and the common mode set on chip.
- Modulation current in eight binary steps per range, covering 6 to 8 mA (RANGE = 1) and 3 to 4 mA (RANGE = 0) at every corner.
- Laser bias sink of 4.0 + k * 3/7 mA (k = BIAS, 0 to 7), untrimmed, from a 100 uA reference.
- On-chip 50 ohm back-termination on each output, returned through its own pin (VTERM) with 12.8 pF of decoupling on chip, so that a laser on its own anode supply carries the whole DC.
- IREF pin at 0.83 V or less, so that a cascoded PMOS reference at 1.71 V stays saturated.
- Starts from a supply and reference ramp. The laser supply may also come up first if VDD is held at 0 V (see Application).
- 1.71 to 1.89 V supply, -40 to 85 C.

## Pins

| Pin | Type | Function |
|---|---|---|
| VDD | supply | 1.71 to 1.89 V |
| VSS | supply | ground |
| INP, INN | input | differential data, AC-coupled off chip, 50 ohm per side to the on-chip common mode |
| OUTP | output | open drain with 50 ohm to VTERM on chip, to the laser cathode; sinks the modulation current while INP > INN |
| OUTN | output | open drain with 50 ohm to VTERM on chip, to a dummy load that matches the laser's level |
| VTERM | return | return of both back-terminations, 12.8 pF to VSS on chip and clamped to VDD while VDD is down; tied to VDD with a resistive load, left open with a VCSEL |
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
| Laser load on OUTP | | 50 | | ohm | to VDD, the specification's load |
| Far-end termination on OUTN | | 50 | | ohm | to VDD |
| VTERM | | VDD | | | tied to VDD with this load |
| Package capacitance per output pad | | 1 | | pF | to VSS |
| Static pin level | | VSS or VDD | | | driven through 1 kohm in the testbenches |

Only the typical input swing, source and load above, and the VCSEL hookup of the application section, were simulated. The corners are the five of the sign-off run:

| Corner | Process | VDD | Temperature | res, cap |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.71 V | -40 C | high, high |
| ss_hot | ss | 1.71 V | 85 C | low, high |
| ff_hot | ff | 1.89 V | 85 C | low, low |
| ff_cold | ff | 1.89 V | -40 C | high, high |

With the specification's load, while OUTP sinks the modulation current, its pad sits at VDD - 25 ohm * (IMOD + IBIAS), because the laser and the back-termination are in parallel. That is 1.32 V at 1.71 V with 8.6 mA of modulation and 7 mA of bias. With a VCSEL the anode supply and the laser set the pad level instead (Application). The drawn output stage loads OUTP with 319 to 368 fF while its side of the pair is on and 273 to 313 fF while it is off, at 1 GHz over the five corners (`signoff sim signoff/vd_out.toml pad_cap --corner tt,ss_cold,ss_hot,ff_hot,ff_cold`, extracted vd_out with its reference from vd_bias). That is up to 168 fF above the 200 fF that the output-stage budget allows (weyvcseldrive architecture, section Blocks). Most of it is the back-termination resistors, which must be 90 um wide for their current density, and the rest is wiring sized for the output current and the drains of the OUTP devices, 267 um over the two range copies against 200 um on OUTN. The rise and fall rows still hold with it. The bench loads OUTP only.

## Electrical characteristics

Unless a line says otherwise, RANGE = 1, MOD = 7 and BIAS = 7, and the macro sits on the specification's resistive load (Application). The timing and eye figures are taken from the laser current, which is the current in the 50 ohm laser load on OUTP. The VCSEL lines use the hookup of the application section. The figures are defined as follows:

- Bit errors count eye-centre samples on the wrong side of the midpoint of the one and zero levels.
- Rise and fall run from 20 to 80% of the levels, averaged over the edges that follow four equal bits.
- Pulse-width distortion is the mean rising-crossing offset minus the mean falling-crossing offset, taken as an absolute value.
- Deterministic jitter is the p-p spread of the crossing offsets over one PRBS7 period after a 16-bit lead-in.
- The vertical eye is the lowest one minus the highest zero within 5% of a UI of the eye centre, as a share of the one-zero difference.
- Modulation current is the change of the OUTP pad current between a settled one and zero, with both pads forced to their loaded voltage so that the on-chip termination current cancels.
- Bias current is measured with IBIAS forced to the loaded pad voltage, and its error is the worst of the eight codes against 4.0 + k * 3/7 mA.
- Supply power is the mean VDD power over the 16-bit pattern, terminations included.
- Random jitter is an estimate from .noise at the crossing point divided by the edge slope, because the devices are silent in a transient run.

The mismatch column gives the 30 fixed-seed samples at the corners that each row names. Limits are the specification's, apart from the rows that the project adds on top of them: the off-side share, bias settling and overshoot, the stage gain, the mismatch runs of the modulation and bias currents, the pulse-width distortion at ss_hot and at the bottom of the low range over the corners, the IREF pin voltage, the bias error from a PMOS reference, and the VCSEL lines.

<!-- electrical characteristics: written by doc/datasheet.py from ../ci-clone/build/signoff/weyvcseldrive/spec and the MOD sweep; do not edit by hand -->

Run: `signoff run signoff/weyvcseldrive.toml`, made by .ci/run in a fresh clone of commit 7462a66, the run of the README results table. vd_stage4 and vd_out are simulated from their extraction and the other blocks as schematics (extracted cores) in every transistor line. Min and Max are taken over the corners tt, ss_cold, ss_hot, ff_hot, ff_cold, and Typ is the tt value. – marks a place that the line's run does not cover. The laser current swing, the bias current, the pulse-width distortion at the corners and the supply power away from tt are read from the bench logs of the same run. No row holds them, so they are not judged.

| Parameter | Conditions | Min | Typ | Max | Unit | 30 mismatch samples | Limit | Status |
|---|---|---|---|---|---|---|---|---|
| Bit errors | 16-bit pattern, 2.5 Gb/s, 100 mV p-p input | 0 | 0 | 0 | bits | – | = 0 bits | met |
| Bit errors after power-up | 1 us supply and IREF ramp from 0 V, source resting at 0.9 V, then the 16-bit pattern | 0 | 0 | 0 | bits | – | = 0 bits | met |
| Modulation current | RANGE = 1, MOD = 0 | 5.45 | 5.521 | 5.587 | mA | tt: 5.448 to 5.614, sigma 0.04679; ff_hot: 5.524 to 5.688, sigma 0.04741 | <= 6 mA | met |
| Modulation current | RANGE = 1, MOD = 7 | 8.55 | 8.631 | 8.668 | mA | tt: 8.467 to 8.78, sigma 0.08517; ss_cold: 8.379 to 8.707, sigma 0.09164; tt, sigma/mean of 30 samples: 0.009858 | >= 8 mA | met |
| Modulation current | RANGE = 0, MOD = 0 | 2.72 | 2.752 | 2.78 | mA | tt: 2.716 to 2.799, sigma 0.02349; ff_hot: 2.749 to 2.83, sigma 0.02341; tt, sigma/mean of 30 samples: 0.00852 | <= 3 mA | met |
| Modulation current | RANGE = 0, MOD = 7 | 4.271 | 4.31 | 4.325 | mA | tt: 4.231 to 4.382, sigma 0.04245; ss_cold: 4.188 to 4.349, sigma 0.04592 | >= 4 mA | met |
| Tail share left in the off side of the output pair | RANGE = 1, MOD = 7 | 0.3483 | 0.4766 | 0.9444 | % | – | <= 1 % | met |
| Laser current swing, one minus zero | 16-bit pattern, RANGE = 1, MOD = 7, BIAS = 7 | 4.011 | 4.31 | 4.506 | mA | – | none | no row |
| Bias current | BIAS = 0 | 3.995 | 4.001 | 4.007 | mA | – | none | no row |
| Bias current | BIAS = 7 | 6.988 | 7 | 7.01 | mA | – | none | no row |
| Bias current error, worst of the eight codes | untrimmed, against 4.0 + k * 3/7 mA | 0.03571 | 0.03571 | 0.1802 | % | tt: 0.01709 to 1.382, sigma 0.3629; ff_cold: 0.0229 to 1.677, sigma 0.4465 | <= 6 % | met |
| Bias current error, IREF from a cascoded PMOS mirror | wide-swing mirror of 20 um by 1 um devices at VDD | 0.03966 | 0.2925 | 0.5471 | % | – | <= 6 % | met |
| IREF pin voltage | highest of the eight codes, 100 uA | 0.7359 | 0.7703 | 0.8105 | V | – | <= 1 V | met |
| VCSEL mean current error | VCSEL hookup, anode 3.3 V, against BIAS + IMOD / 2 | -1.059 | -0.5012 | 0.3105 | % | – | >= -6 and <= 6 % | met |
| VCSEL swing error | VCSEL hookup, anode 3.3 V, against IMOD * Rback / (Rback + Zlaser) | -23.81 | -4.377 | -2.527 | % | – | >= -10 and <= 10 % | missed (vcsel_swing) |
| Bias current error after power-up | after the supply and IREF ramp | 0.001119 | 0.001119 | 0.1707 | % | – | <= 6 % | met |
| Bias settling to 1% | 10% step of IREF | 92.47 | 101 | 210.7 | ns | – | <= 300 ns | met |
| Bias overshoot | 10% step of IREF, share of the step | 0.17 | 0.59 | 1.34 | % | – | <= 5 % | met |
| Laser current rise time, 20 to 80% | 16-bit pattern, RANGE = 1, MOD = 7 | 71.06 | 80.2 | 89.72 | ps | – | <= 160 ps | met |
| Laser current fall time, 80 to 20% | 16-bit pattern, RANGE = 1, MOD = 7 | 104.5 | 114.1 | 121.7 | ps | – | <= 160 ps | met |
| Pulse-width distortion | 16-bit pattern, RANGE = 1, MOD = 7 | 1.079 | 2.728 | 3.777 | ps | tt: 0.0086 to 6.24, sigma 1.684; ss_hot: 0.2655 to 6.649, sigma 1.457; ss_hot, 3sigma of 30 samples: -2.228 to 6.515 | <= 15 ps | met |
| Pulse-width distortion | 16-bit pattern, RANGE = 0, MOD = 1 (3.0 mA) | 0.2436 | 2.042 | 5.379 | ps | tt: 0.0026 to 5.624, sigma 1.447; tt, 3sigma of 30 samples: -1.892 to 6.79 | <= 15 ps | met |
| Deterministic jitter, p-p | PRBS7, 2.5 Gb/s, 100 mV p-p input | 1.579 | 3.757 | 5.378 | ps | – | <= 70 ps | met |
| Vertical eye opening | PRBS7, 2.5 Gb/s, share of the one-zero difference | 96.75 | 97.28 | 97.75 | % | – | >= 70 % | met |
| Vertical eye opening | PRBS7, 3.2 Gb/s | 94.22 | – | 94.53 | % | – | >= 0 % at ss_cold, ss_hot | stretch, met |
| Random jitter, rms | estimate from .noise at the crossing and the edge slope | 1.409 | 1.803 | 2.505 | ps | – | <= 2 ps | stretch, missed (rj) |
| Supply power | RANGE = 1, MOD = 7, BIAS = 7, terminations included | 45.46 | 54.03 | 67.6 | mW | – | <= 85 mW at tt | met |
| Supply power, project budget | as above, at typical | – | 54.03 | – | mW | – | <= 55 mW at tt | met |
| Supply power, every corner | as above | 45.46 | 54.03 | 67.6 | mW | – | <= 85 mW | met |
| Offset-loop phase margin | – | 80.3 | 85.4 | 88.42 | deg | – | >= 60 deg | met |
| Gain-loop phase margin | – | 72.9 | 81.3 | 88.99 | deg | – | >= 60 deg | met |
| Stage gain, stages 1 to 3 | geometric mean at 100 MHz | 1.621 | 1.632 | 1.657 | V/V | tt: 1.611 to 1.654, sigma 0.01156 | >= 1.5675 and <= 1.7325 V/V | met |
| Model rise-time error | 16-bit pattern, model against the extracted cores | – | 0.1581 | – | % | – | <= 15 % at tt | met |
| Model fall-time error | 16-bit pattern, model against the extracted cores | – | 29.58 | – | % | – | none | no row |
| Model amplitude error | 16-bit pattern, model against the extracted cores | – | 4.07 | – | % | – | none | no row |

The smallest PRBS7 eye of the run is at ss_hot.

Missed in this run: rj, vcsel_swing.

MOD sweep: `signoff sim datasheet/datasheet.toml imod_codes --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 --out build/datasheet`, extracted cores, nominal devices only. Min and Max are the smallest and largest single step over the corners, and Typ the mean step at tt.

| Parameter | Conditions | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Modulation current step, one MOD code | RANGE = 1 | 0.4211 | 0.4442 | 0.4516 | mA |
| Modulation current step, one MOD code | RANGE = 0 | 0.2114 | 0.2225 | 0.2258 | mA |

The current rises with every code at every corner.

<!-- end of electrical characteristics -->

### Figures not met

- The laser swing of the VCSEL hookup with a 3.3 V anode at ff_cold. There the OUTP one level falls to about 0.78 V, the conducting side of the output pair enters triode and pulls the tail node down, and the off side carries part of the tail. The swing is 24% under its share against the row's 10%, while the other corners are within about 5%. Three size changes were tried (doc/notes/vcsel-hookup.md), and the one that met the row broke the pulse-width distortion at ss_hot, so none was kept. From an anode of 3.55 V, inside the window of the application section, the row holds at every corner (rows vcsel_mean_window and vcsel_swing_window).

- The random-jitter estimate, a stretch row, reaches 2.51 ps at ff_cold and 2.28 ps at ss_cold against 2 ps (2.40 ps at most with the single output pair and 2.1 ps with the unchopped replica; what the chopped replica adds was not traced to a device). The error amplifier of the offset loop and its 1.09 Mohm filter resistors add noise below the loop's crossover (under 1 MHz), which the estimate counts in full.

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

vd_stage4 and vd_out are drawn by layout/cores.py (`make layout`), clean in Magic DRC and matched by netgen LVS in their own sign-off configurations, and every transistor line above simulates their Magic extraction. The pairs are common-centroid with dummies, the tail segments are interdigitated and each core sits in its own substrate guard ring. vd_out has one output pair, cascode and tail node for each range copy of the tail, the low copy left of the centre line and the high copy right of it. The other blocks are schematics with estimated wire loads.

Every current-carrying wire and via is sized for the kit's average and RMS current limits at 8.7 mA of output tail and 8.3 mA through one side's back-terminations, and `make layout` prints the current, density and IR drop of each path. VSS of each core is a plane over its tail (met3 in vd_stage4, met4 in vd_out), VTERM of vd_out and VDD of vd_stage4 a met3 bar along the top edge, and OUTP and OUTN of vd_out are met3 planes at the two sides of the block, mirror images of each other, to which the pad route connects. The transistor lines use the capacitance-only extraction. With wire resistance extracted as well (doc/resistance.md), the output tail reads 0.77 to 1.16 % lower and the stage-4 tail 2.7 to 3.2 % lower, mostly at the device terminals (doc/notes/resistance-extraction-terminals.md).

![vd_out layout](layout_vd_out.png) ![vd_stage4 layout](layout_vd_stage4.png)

## Behavioural model

model/weyvcseldrive.va has the same pins as the macro and is compiled with OpenVAF (`make model`). Its card is fitted at each corner from block runs by the bench `model` of the sign-off configuration, as the README describes. It holds the four stages with their gains, limits and poles, the output pair behind its own pole, the pads, and the modulation and bias currents against RANGE, MOD, BIAS and IREF. It has no offset or gain loop, no noise, no mismatch and no difference between rise and fall, so it shows almost none of the pulse-width distortion of the transistors. Its output pole is fitted to the rising edge, so its fall is about 30% faster than that of the transistors. The model lines of the table compare it with the transistors on the 16-bit pattern at tt.

## Application

### VCSEL on its own anode supply

```
 VANODE ------+----------------------------+
              |                            |
            laser                     dummy laser
              |                            |
              |                        rx || 10 nF
             1 nH                          |
              |                           1 nH
   OUTP ------+---- IBIAS                  |
                           OUTN -----------+
   VTERM: open, on its on-chip decoupling

 VDD ---- cascoded PMOS source, 100 uA ---- IREF
 50 ohm source ---- 100 nF ---- INP
 50 ohm source ---- 100 nF ---- INN
 RANGE, MOD2..MOD0, BIAS2..BIAS0 tied to VSS or VDD
```

The laser's cathode goes to OUTP and IBIAS, and its anode to a supply of its own. Both back-terminations return to VTERM, which is left open on its 12.8 pF of on-chip decoupling, so no bond wire lies in their AC path and they carry no DC. The laser then carries BIAS + IMOD / 2 on average.

- The back-termination still shunts the laser at the data rate, so the laser receives the share Rback / (Rback + Zlaser) of the modulation current, where Zlaser is the laser's series resistance plus n Vt / I at its mean current. With 60 ohm of series resistance and 50 ohm of back-termination the share is about 0.44, so at RANGE = 1 and MOD = 7 the laser swings about 3.6 mA, not 8.7 mA. Its zero level lies (1 - share) * IMOD / 2 above BIAS, about 9.5 mA with 7 mA of bias. BIAS should therefore be chosen for the zero level that the laser needs.
- OUTN needs a load whose mean level matches that of OUTP, because the two back-terminations share VTERM. A difference dV between the mean pad levels drives dV / 100 ohm of DC from one side to the other, which the laser loses or gains. A dummy laser from the same anode, with a resistor rx bypassed by 10 nF, tracks the laser over temperature and gives both pads the same AC load. It is sized as rx = (Rs * IBIAS + n Vt ln(Ip / In)) / (IMOD / 2), with Ip = IBIAS + IMOD / 2 and In = IMOD / 2, which is 108 ohm at BIAS = 7, RANGE = 1, MOD = 7 for the laser below. At BIAS = 3 without resizing rx, the laser's mean is 3.1% above BIAS + IMOD / 2.
- The anode must keep the OUTP one level at 1.0 V or more, where the output pair still switches fully, and every pad and device voltage at 1.89 V or less at the zero level and while VDD ramps. For a laser of 1.55 V at 1 mA with 60 ohm in series, at the codes above and over -40 to 85 C, this is an anode of 3.55 to 3.7 V. For another laser the window moves with its forward voltage at its one and zero levels. At 3.3 V the one level of OUTP falls to 0.78 V at ff_cold, where the laser swing is 24% under its share (row vcsel_swing, below).
- After a BIAS change the laser takes about 80% of the new step within tens of nanoseconds and settles to 1% within 2 us, while the 10 nF across rx recharges (hookup/bias_follow.sp, BIAS 3 to 7 at rest).
- IREF takes 100 uA from a current source at VDD. The pin sits at one NMOS gate-source voltage, 0.76 to 0.83 V over the corners and crossings, so the source needs about 0.9 V of compliance. A wide-swing cascoded PMOS mirror of 20 um by 1 um devices at 1.71 V delivers 99.5 to 99.8 uA into it (row bias_error_pmos_source).

The rows of the vcsel bench hold this hookup at every corner, and the sequence rows its power-up (doc/notes/vcsel-hookup.md and doc/notes/power-sequencing.md):

| Row | Conditions | Limit |
|---|---|---|
| vcsel_mean | 16-bit pattern, anode 3.3 V, laser mean against BIAS + IMOD / 2 | within 6% |
| vcsel_swing | same, laser one minus zero against IMOD * Rback / (Rback + Zlaser), Rback of the corner | within 10% |
| vcsel_mean_window, vcsel_swing_window | the same with the anode at 3.6 V | within 6% and 10% |
| sequence_* | anode up with VDD and IREF at 0, VDD and IREF ramped in 1 us with the anode up, IREF absent; anode 3.3 and 3.7 V | laser peak 15.7 mA or less, every output-pair and IBIAS device voltage 1.89 V or less |
| vterm_clamp_leakage | VTERM and both pads at 0.93 V | 40 uA or less |

### Power-up

- VDD and IREF come up before the anode, or with it, in a 1 us ramp. The driver then holds the pads from the start, and the laser stays dark until its currents are set. Only the 1 us ramp is held by the rows. A 20 ns ramp of VDD and IREF with the anode up fails: IBIAS overshoots its setting, the laser peaks above 15.7 mA and the pads rise above 1.89 V.
- The anode may come up first only if VDD is held at 0 V and can sink up to 15 mA. A clamp from VTERM to VDD then pulls both pads down through the back-terminations to 1.25 to 1.5 V, and the laser carries 5.0 to 8.1 mA unmodulated at a 3.3 V anode and up to 11.4 mA at 3.7 V while VDD is down. A VDD rail that floats instead of being held at 0 V is not covered.
- IREF may be absent with VDD and the anode up. The laser stays dark, and OUTP and IBIAS sit up to 0.7 V above VDD, with every device voltage inside its limit.

### Resistive load of the specification

The rows of the specification use its load, 50 ohm from each pad to VDD with 1 pF, with VTERM tied to VDD, and IBIAS tied to OUTP. The back-termination is then in parallel with the 50 ohm, so about half of the modulation current flows in the load (the laser current swing line of the table), and IBIAS adds to the drop on the pad. The startup bench ramps VDD and IREF together from 0 V in 1 us and then runs the 16-bit pattern without a bit error. That line was run with the data source resting at 0.9 V, near the level of the pins. A source that rests at 0 V fails it, because the driver passes no data until both 100 nF coupling capacitors have charged to the on-chip common mode through the common-mode divider, whose 2.9 kohm Thevenin resistance, with the 50 ohm of the two source and termination paths in parallel, gives a time constant of about 0.59 ms.

- The data source drives INP and INN from 50 ohm per side through 100 nF per side. The on-chip termination sets the common mode, so no bias network is needed on the board once the coupling capacitors have charged.
- RANGE, MOD2..MOD0 and BIAS2..BIAS0 are static and must be tied to VSS or VDD. The testbenches drive them through 1 kohm.
- Every testbench includes 1 pF of package capacitance on each output pad.

The nominal modulation current is (1 + RANGE) * (24 + 2 * MOD) * 0.8 mA / 7, so the low range is half of the high range at every code, and the sweep table gives the step that was measured.

# weyvcseldrive

weyvcseldrive is a 2.5 Gb/s common-anode VCSEL driver macro on SKY130, designed at transistor level. It takes a 100 mV p-p differential NRZ stream, sinks a switched modulation current of 6 to 8 mA (3 to 4 mA in the low range) from the laser cathode, and adds a programmable DC bias current of 4 to 7 mA. It runs from 1.71 to 1.89 V over -40 to 85 C and needs no clock and no digital interface. The laser's anode sits on a supply of its own, and the on-chip back-terminations return through their own pin, VTERM, so the laser carries the whole DC.

The gain is spread over an optimum-gain cascade of four CML stages of gain sqrt(e), for a total of about e^2 (Design of VCSEL Driver Based on 0.13 um SOI CMOS Process, section 3.2). Loads halve and pairs double from stage to stage, so every stage sees the same fan-out. A replica loop holds gm * R of every stage at 1.65 over the corners. Its replica is six unit stages, chopped by an on-chip clock of 15 to 19 MHz (vd_chop) so that its offset averages out instead of being paid for in area and current. An offset loop with its own error amplifier holds the stage-4 output average at zero.

## Block diagram

```
              +------ vd_ocl (low-pass, error amplifier, gm) <--------+
              | inject                                          sense |
INP/INN -> vd_term -> vd_stage1 -> vd_stage2 -> vd_stage3 -> vd_stage4 -> vd_out -> OUTP/OUTN
           50R + VCM    gain 1.65 each, held by vd_gain (NBPRE)              |        50R to VTERM each
                                                                             | tail segments
IREF -> vd_bias -+- NBREF -> vd_gain (clock vd_chop), vd_ocl                 |  (RANGE, MOD[2:0])
                 +- NBOUT ---------------------------------------------------+
                 +- bias DAC (BIAS[2:0]) -> IBIAS
```

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| INP, INN | input | data, AC-coupled off chip, 50 ohm per side on chip |
| OUTP, OUTN | output | open drain with 50 ohm to VTERM on chip; OUTP sinks the modulation current while INP > INN |
| VTERM | return | return of both back-terminations, 12.8 pF to VSS and a clamp to VDD on chip; tied to VDD with the specification's load, left open with a VCSEL |
| IBIAS | output | laser bias sink, 4.0 + k * 3/7 mA, tied to OUTP on the board |
| IREF | input | 100 uA reference current into the chip; the pin sits at 0.83 V or less |
| RANGE | input | 1 selects 6 to 8 mA, 0 selects 3 to 4 mA |
| MOD2..MOD0 | input | modulation word, binary |
| BIAS2..BIAS0 | input | bias word, binary |

## Results

The datasheet for integrating the macro is [doc/datasheet.md](doc/datasheet.md), and the PRBS15 eyes of the model are in [doc/prbs15.md](doc/prbs15.md).

The table below is written by `doc/results.py` from the `spec/values.csv` of the run `signoff run signoff/weyvcseldrive.toml` that `.ci/run` made in a fresh clone of commit 7462a66 (77 min 9 s on 8 cores, doc/notes/simulation-time.md), with one output pair for each range copy of the tail. vd_stage4 and vd_out are drawn (layout/cores.py) and every row simulates them from Magic's C-only extraction; the other eight blocks are schematics with estimated wire loads, which the Netlist column calls "cores extracted". The two model rows judge the model, fitted from those netlists, against the same transistors. The mismatch column gives the 30 fixed-seed samples at the corners that each row names.

| Corner | Process | VDD | Temperature | res, cap |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.71 V | -40 C | high |
| ss_hot | ss | 1.71 V | 85 C | low, cap high |
| ff_hot | ff | 1.89 V | 85 C | low |
| ff_cold | ff | 1.89 V | -40 C | high |

<!-- results table: written by doc/results.py from ../ci-clone/build/signoff/weyvcseldrive/spec/values.csv of `signoff run signoff/weyvcseldrive.toml`; do not edit by hand -->

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | 30 mismatch samples | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| function_tt | = 0 bits | 0 |  |  |  |  |  | cores extracted | met |
| function | = 0 bits | 0 | 0 | 0 | 0 | 0 |  | cores extracted | met |
| imod_high_min | <= 6 mA | 5.521 | 5.45 | 5.543 | 5.587 | 5.499 |  | cores extracted | met |
| imod_high_max | >= 8 mA | 8.631 | 8.55 | 8.58 | 8.668 | 8.629 |  | cores extracted | met |
| imod_low_min | <= 3 mA | 2.752 | 2.72 | 2.757 | 2.78 | 2.746 |  | cores extracted | met |
| imod_low_max | >= 4 mA | 4.31 | 4.271 | 4.277 | 4.325 | 4.311 |  | cores extracted | met |
| rise | <= 160 ps | 80.2 | 89.72 | 79.88 | 71.06 | 86.88 |  | cores extracted | met |
| fall | <= 160 ps | 114.1 | 121.7 | 118.6 | 104.5 | 114 |  | cores extracted | met |
| dj | <= 70 ps | 3.757 | 4.597 | 1.579 | 2.587 | 5.378 |  | cores extracted | met |
| eye | >= 70 % | 97.28 | 96.8 | 96.75 | 97.75 | 97.37 |  | cores extracted | met |
| pwd | <= 15 ps |  |  |  |  |  | tt: 0.0086 to 6.24, sigma 1.656 | cores extracted | met |
| bias_error | <= 6 % | 0.03571 | 0.1724 | 0.09056 | 0.1802 | 0.07107 |  | cores extracted | met |
| power | <= 85 mW | 54.03 |  |  |  |  |  | cores extracted | met |
| model_rise | <= 15 % | 0.1581 |  |  |  |  |  | model, against cores extracted | met |
| ocl_phase_margin | >= 60 deg | 85.4 | 81.68 | 88.42 | 88.31 | 80.3 |  | cores extracted | met |
| gain_phase_margin | >= 60 deg | 81.3 | 75.33 | 88.99 | 86.25 | 72.9 |  | cores extracted | met |
| startup | = 0 bits | 0 | 0 | 0 | 0 | 0 |  | cores extracted | met |
| startup_bias | <= 6 % | 0.001119 | 0.1707 | 0.08373 | 0.1417 | 0.07047 |  | cores extracted | met |
| eye_3g2 | >= 0 % |  | 94.22 | 94.53 |  |  |  | cores extracted | stretch, met |
| rj | <= 2 ps | 1.803 | 2.282 | 1.509 | 1.409 | 2.505 |  | cores extracted | stretch, missed |
| pwd_low_range | <= 15 ps |  |  |  |  |  | tt mod=1 range=0: 0.0026 to 5.624, sigma 1.423 | cores extracted | met |
| input_balance_pattern16 | >= -2 and <= 2 mV | -0.0022 | -0.0022 | -0.0022 | -0.0022 | -0.0022 |  | cores extracted | met |
| input_balance_prbs7 | >= -2 and <= 2 mV | 0.3978 | 0.4194 | 0.3719 | 0.3723 | 0.4197 |  | cores extracted | met |
| input_balance_vcsel | >= -2 and <= 2 mV | -0.0022 | -0.0022 | -0.0022 | -0.0022 | -0.0022 |  | cores extracted | met |
| vcsel_mean | >= -6 and <= 6 % | -0.5012 | -0.8003 | -1.059 | -0.2539 | 0.3105 |  | cores extracted | met |
| vcsel_swing | >= -10 and <= 10 % | -4.377 | -4.633 | -2.527 | -3.971 | -23.81 |  | cores extracted | missed |
| vcsel_mean_window (vanode=3.6) | >= -6 and <= 6 % | -0.5539 | -0.8405 | -1.035 | -0.2709 | -0.2146 |  | cores extracted | met |
| vcsel_swing_window (vanode=3.6) | >= -10 and <= 10 % | -1.329 | -2.436 | -1.69 | -1.149 | -2.486 |  | cores extracted | met |
| stage_gain | >= 1.5675 and <= 1.7325  | 1.632 | 1.621 | 1.622 | 1.645 | 1.657 |  | cores extracted | met |
| stage_gain_mismatch | >= 1.5675 and <= 1.7325  |  |  |  |  |  | tt: 1.611 to 1.654, sigma 0.01136 | cores extracted | met |
| ocl_loop_gain | >= 5  | 51.69 | 82.7 | 30.56 | 31.58 | 97.74 |  | cores extracted | met |
| ocl_corner | <= 1000 kHz | 490 | 642.9 | 300.2 | 375.8 | 724.3 |  | cores extracted | met |
| ocl_corner_mismatch | <= 1000 kHz |  |  |  |  |  | ff_cold: 670.7 to 860.4, sigma 54.99 | cores extracted | met |
| chop_frequency | >= 12 and <= 25 MHz | 17.8 | 15 | 15.35 | 18.6 | 16.54 |  | cores extracted | met |
| chop_gain | >= 1.5675 and <= 1.7325  | 1.578 | 1.577 | 1.574 | 1.574 | 1.579 |  | cores extracted | met |
| chop_stage_gain | >= 1.5675 and <= 1.7325  | 1.647 | 1.635 | 1.636 | 1.659 | 1.671 |  | cores extracted | met |
| chop_stage_gain_3sigma | >= 1.5675 and <= 1.7325  |  |  |  |  |  | ff_cold, 3sigma of 30 samples: 1.618; ff_cold, 3sigma of 30 samples: 1.726; ss_cold, 3sigma of 30 samples: 1.588; ss_cold, 3sigma of 30 samples: 1.683 | cores extracted | met |
| startup_gain | >= 1.5675 and <= 1.7325  | 1.58 | 1.577 | 1.575 | 1.574 | 1.579 |  | cores extracted | met |
| bias_master_overshoot | <= 5 % | 0.59 | 0.17 | 1.34 | 1.24 | 0.43 |  | cores extracted | met |
| bias_master_settle | <= 300 ns | 101 | 99.58 | 210.7 | 185.6 | 92.47 |  | cores extracted | met |
| input_balance_startup | >= -2 and <= 2 mV | -0.0023 | -0.0023 | -0.0023 | -0.0022 | -0.0023 |  | cores extracted | met |
| imod_high_min_mismatch | <= 6 mA |  |  |  |  |  | tt: 5.448 to 5.614, sigma 0.04601; ff_hot: 5.524 to 5.688, sigma 0.04661 | cores extracted | met |
| imod_high_max_mismatch | >= 8 mA |  |  |  |  |  | tt: 8.467 to 8.78, sigma 0.08374; ss_cold: 8.379 to 8.707, sigma 0.0901 | cores extracted | met |
| imod_low_min_mismatch | <= 3 mA |  |  |  |  |  | tt: 2.716 to 2.799, sigma 0.0231; ff_hot: 2.749 to 2.83, sigma 0.02301 | cores extracted | met |
| imod_low_max_mismatch | >= 4 mA |  |  |  |  |  | tt: 4.231 to 4.382, sigma 0.04174; ss_cold: 4.188 to 4.349, sigma 0.04515 | cores extracted | met |
| imod_high_max_sigma | <= 0.01  |  |  |  |  |  | tt, sigma/mean of 30 samples: 0.009858 | cores extracted | met |
| imod_low_min_sigma | <= 0.01  |  |  |  |  |  | tt, sigma/mean of 30 samples: 0.00852 | cores extracted | met |
| off_share | <= 1 % | 0.4766 | 0.3483 | 0.8903 | 0.9444 | 0.436 |  | cores extracted | met |
| pwd_worst_corner | <= 15 ps |  |  |  |  |  | ss_hot: 0.2655 to 6.649, sigma 1.433 | cores extracted | met |
| model_imod_high_max | >= 8 mA | 8.631 |  |  |  |  |  | model, against cores extracted | met |
| pwd_worst_corner_3sigma | <= 15 ps |  |  |  |  |  | ss_hot, 3sigma of 30 samples: -2.228; ss_hot, 3sigma of 30 samples: 6.515 | cores extracted | met |
| pwd_low_range_corners (mod=1 range=0) | <= 15 ps | 2.042 | 1.623 | 5.379 | 2.629 | 0.2436 |  | cores extracted | met |
| pwd_low_range_3sigma | <= 15 ps |  |  |  |  |  | tt mod=1 range=0, 3sigma of 30 samples: -1.892; tt mod=1 range=0, 3sigma of 30 samples: 6.79 | cores extracted | met |
| power_typical | <= 55 mW | 54.03 |  |  |  |  |  | cores extracted | met |
| power_corners | <= 85 mW | 54.03 | 45.46 | 60.25 | 67.6 | 48.8 |  | cores extracted | met |
| budget_laser_path | <= 15.8 mA | 15.75 |  |  |  |  |  | cores extracted | met |
| budget_term | <= 0.11 mA | 0.1001 |  |  |  |  |  | cores extracted | met |
| budget_stage1 | <= 1 mA | 0.9608 |  |  |  |  |  | cores extracted | met |
| budget_stage2 | <= 1.05 mA | 1.012 |  |  |  |  |  | cores extracted | met |
| budget_stage3 | <= 2.15 mA | 2.084 |  |  |  |  |  | cores extracted | met |
| budget_stage4 | <= 4.3 mA | 4.172 |  |  |  |  |  | cores extracted | met |
| budget_ocl | <= 0.02 mA | 0.01765 |  |  |  |  |  | cores extracted | met |
| budget_gain | <= 3.8 mA | 3.665 |  |  |  |  |  | cores extracted | met |
| budget_out | <= 0.25 mA | 0.2388 |  |  |  |  |  | cores extracted | met |
| budget_bias | <= 2 mA | 1.984 |  |  |  |  |  | cores extracted | met |
| budget_total | <= 30.5 mA | 29.99 |  |  |  |  |  | cores extracted | met |
| bias_error_mismatch | <= 6 % |  |  |  |  |  | tt: 0.01709 to 1.382, sigma 0.3568; ff_cold: 0.0229 to 1.677, sigma 0.439 | cores extracted | met |
| iref_pin | <= 1 V | 0.7703 | 0.8105 | 0.7739 | 0.7359 | 0.7752 |  | cores extracted | met |
| bias_error_pmos_source | <= 6 % | 0.2925 | 0.5106 | 0.5471 | 0.03966 | 0.2443 |  | cores extracted | met |
| sequence_anode_only_laser (vanode=3.3) | <= 15.7 mA | 6.431 | 4.981 | 7.96 | 8.101 | 5.22 |  | cores extracted | met |
| sequence_anode_only_laser (vanode=3.7) | <= 15.7 mA | 9.524 | 7.962 | 11.27 | 11.36 | 8.082 |  | cores extracted | met |
| sequence_anode_only_pair (vanode=3.3) | <= 1.89 V | 1.278 | 1.302 | 1.26 | 1.253 | 1.29 |  | cores extracted | met |
| sequence_anode_only_pair (vanode=3.7) | <= 1.89 V | 1.471 | 1.503 | 1.44 | 1.435 | 1.497 |  | cores extracted | met |
| sequence_anode_only_bias (vanode=3.3) | <= 1.89 V | 1.278 | 1.302 | 1.26 | 1.253 | 1.29 |  | cores extracted | met |
| sequence_anode_only_bias (vanode=3.7) | <= 1.89 V | 1.471 | 1.503 | 1.44 | 1.435 | 1.497 |  | cores extracted | met |
| sequence_supply_ramp_laser (vanode=3.3) | <= 15.7 mA | 11.47 | 11.44 | 11.38 | 11.49 | 11.66 |  | cores extracted | met |
| sequence_supply_ramp_laser (vanode=3.7) | <= 15.7 mA | 11.48 | 11.45 | 11.4 | 11.5 | 12.21 |  | cores extracted | met |
| sequence_supply_ramp_pair (vanode=3.3) | <= 1.89 V | 1.278 | 1.325 | 1.293 | 1.253 | 1.29 |  | cores extracted | met |
| sequence_supply_ramp_pair (vanode=3.7) | <= 1.89 V | 1.492 | 1.552 | 1.48 | 1.435 | 1.497 |  | cores extracted | met |
| sequence_supply_ramp_bias (vanode=3.3) | <= 1.89 V | 1.457 | 1.504 | 1.505 | 1.414 | 1.415 |  | cores extracted | met |
| sequence_supply_ramp_bias (vanode=3.7) | <= 1.89 V | 1.685 | 1.742 | 1.722 | 1.637 | 1.646 |  | cores extracted | met |
| sequence_no_iref_laser (vanode=3.3) | <= 15.7 mA | 0.03103 | 0.03399 | 0.03385 | 0.02752 | 0.03354 |  | cores extracted | met |
| sequence_no_iref_laser (vanode=3.7) | <= 15.7 mA | 0.05134 | 0.03814 | 0.349 | 0.1967 | 0.03763 |  | cores extracted | met |
| sequence_no_iref_pair (vanode=3.3) | <= 1.89 V | 1.706 | 1.632 | 1.629 | 1.719 | 1.798 |  | cores extracted | met |
| sequence_no_iref_pair (vanode=3.7) | <= 1.89 V | 1.706 | 1.632 | 1.629 | 1.719 | 1.798 |  | cores extracted | met |
| sequence_no_iref_bias (vanode=3.3) | <= 1.89 V | 1.706 | 1.632 | 1.629 | 1.72 | 1.798 |  | cores extracted | met |
| sequence_no_iref_bias (vanode=3.7) | <= 1.89 V | 1.706 | 1.632 | 1.629 | 1.72 | 1.798 |  | cores extracted | met |
| vterm_clamp_leakage | >= -0.01 and <= 40 uA | 0.001447 | 3.121e-05 | 0.008616 | 0.7812 | 5.3e-05 |  | cores extracted | met |

<!-- end of results table -->

### Supply current

The budget at tt is 30.5 mA, which is 55 mW at 1.8 V. The bench supply builds the driver from its leaves with a source per block at the pattern16 settings (RANGE = 1, MOD = 7, BIAS = 7), and a row per block holds the budget below at tt. The row power_typical holds 55 mW at tt and power_corners 85 mW at every corner, both on the mean VDD power of pattern16.

| Block | Budget at tt | Drawn at tt |
|---|---|---|
| laser path (modulation tail and bias through the loads) | 15.8 mA | 15.75 mA |
| vd_term | 0.11 mA | 0.10 mA |
| vd_stage1 with the offset-loop injection | 1.0 mA | 0.96 mA |
| vd_stage2 | 1.05 mA | 1.01 mA |
| vd_stage3 | 2.15 mA | 2.08 mA |
| vd_stage4 | 4.3 mA | 4.17 mA |
| vd_ocl | 0.02 mA | 0.018 mA |
| vd_gain with vd_chop | 3.8 mA | 3.66 mA |
| vd_out | 0.25 mA | 0.24 mA |
| vd_bias with IREF | 2.0 mA | 1.98 mA |
| total | 30.5 mA | 29.99 mA (53.98 mW) |

The drawn figures are from the supply bench of the sign-off run of the results table (commit 7462a66, cores extracted). The gain loop gives the most: its replica is six unit stages chopped by vd_chop instead of twenty unchopped ones, which drew 10.97 mA (doc/notes/gain-loop-chopper.md). The risk of that saving sits in the rows stage_gain_mismatch and chop_stage_gain_3sigma, which hold the spread of the stage gain, and in startup_gain. The stages run near 0.51 mA a unit tail at tt and keep their budgets. pattern16 draws 54.0 mW at tt and 45.5 to 67.6 mW over the five corners in the same run (rows power_typical and power_corners).

The crossings of the ranges that the five corners leave out are in [doc/crossings.md](doc/crossings.md), from `make crossings`.

### The laser and the reference on a board

The rows of the specification keep its load, 50 ohm from each pad to VDD with VTERM tied to VDD. With a real laser the anode sits on its own supply, VTERM is left open on its on-chip decoupling, and OUTN drives a dummy laser whose mean level matches that of OUTP ([datasheet](doc/datasheet.md), section Application). The bench vcsel runs the 16-bit pattern into a VCSEL equivalent (1.55 V at 1 mA, 60 ohm, 0.3 pF, 1 nH of bond wire, 1 pF) on a 3.3 V anode, and holds the laser's mean within 6% of BIAS + IMOD / 2 and its swing within 10% of the share that the back-termination leaves it, at every corner. The bench vcsel_sequence brings the anode up while VDD and IREF are at 0 V, ramps VDD and IREF with the anode already up, and runs VDD and the anode without IREF, and holds the laser current and every output-pair and IBIAS device voltage. A clamp from VTERM to VDD in vd_out holds the pads down while VDD is down. IREF enters at one gate-source voltage, 0.76 to 0.83 V, and the bench ibias_pmos feeds it from a wide-swing cascoded PMOS mirror at VDD. signoff/iref_crossing.toml holds both at ss, 1.71 V and 85 C with high passives, a crossing that no corner reaches.

At a 3.3 V anode the laser pulls the OUTP one level down to 0.78 V at ff_cold, where the output pair no longer switches fully, and the swing row misses there (signoff/pending). The datasheet gives the anode window for this laser, 3.55 to 3.7 V, and the two rows at a 3.6 V anode hold at every corner.

### What the extracted figures include

The capacitance-only extraction carries every drawn device finger by finger, with its junction areas, and the capacitance of every wire to the substrate and to its neighbours. It leaves out the resistance of wires, vias and contacts, and inductance. The other eight blocks and the wires that will join the blocks are schematics with estimated loads.

Wire resistance is checked outside CI. Every current-carrying wire and via of the two cores is sized against the average and RMS limits of the kit's technology LEF at RANGE = 1, MOD = 7 (8.7 mA of tail, 8.3 mA through one side's back-terminations at res low, 6.5 mA in stage 4, pair drains at half duty), and `make layout` prints each such net's current, its worst wire and cut array, and the IR drop that the drawn path gives, against a budget per net. tests/test_wiring.py fails on any excess. `make resistance` extracts both cores with resistance and compares DC figures of the output tail and of stage 4 against the capacitance-only extraction ([doc/resistance.md](doc/resistance.md)). Before the redraw the output tail at RANGE = 1, MOD = 7 read 37 to 47 % low there. The redrawn cores read the output tail at the four range ends 0.77 to 1.16 % low at tt, ss_cold and ss_hot, and the stage-4 tail 2.7 to 3.2 % low, mostly at the extracted device terminals (doc/notes/resistance-extraction-terminals.md). The figures that miss 1 % stand in signoff/pending.

Figures that the rows do not hold:
- The OUTP pad capacitance of the drawn vd_out at 1 GHz is 319 to 368 fF with its side of the pair on and 273 to 313 fF with it off over the five corners, up to 168 fF above the 200 fF budget of the plan (`signoff sim signoff/vd_out.toml pad_cap --corner tt,ss_cold,ss_hot,ff_hot,ff_cold`, extracted, with the tail reference fed from vd_bias). Most of it is the back-termination resistors, which must be 90 um wide for their current density, and the rest the current-sized wiring and the drains of the OUTP devices, 267 um over the two range copies against 200 um on OUTN. The bench loads OUTP only. Rise and fall still meet their rows.
- The random-jitter estimate (stretch row rj) reads 1.41 to 2.51 ps in the run of the table, over its 2 ps at ss_cold and ff_cold, against 1.35 to 2.40 ps with the single output pair, 1.2 to 2.1 ps with the unchopped twenty-unit replica and 1.0 to 1.4 ps before the offset loop had its error amplifier; what the chopped replica adds was not traced to a device. The estimate integrates the output noise of .noise, and the amplifier and the 1.09 Mohm filter resistors add noise below the loop's crossover (under 1 MHz), which a receiver would see as slow wander rather than edge jitter. The row is printed and does not gate.
- Stage 4 is a limiting stage with its own load ratio, so its small-signal bandwidth (2.07 to 3.29 GHz drawn, `signoff sim signoff/vd_stage4.toml stage4_block --corner tt,ss_cold,ss_hot,ff_hot,ff_cold`) is under the 4.5 GHz budget of a linear stage. Its row is the off-side share of the output pair that it drives.

The drawn cores are signed off in their own configurations, signoff/vd_stage4.toml and signoff/vd_out.toml (kind analog: Magic and KLayout DRC, netgen LVS and one row on the block alone, with the planted missing contact caught by LVS). That DRC passed psdm cut flush with a tap's end (psd.5a, doc/notes/layout-cores.md), so tests/test_implants.py checks the implants' 0.125 um enclosure of diffusion and tap (psd.5a/b, nsd.5a/b) on both cores. vd_out holds the VTERM bar, its 12.8 pF of MIM decoupling and the VTERM clamp. It has one output pair, cascode and tail node for each range copy of the tail, so the pair runs at the same current density in both ranges (doc/notes/pwd-low-range.md).

![vd_out layout](doc/layout_vd_out.png) ![vd_stage4 layout](doc/layout_vd_stage4.png)

![Eye of the 16-bit pattern at tt](doc/eye_pattern16_tt.png)

The eye above is the laser current of the 16-bit pattern at tt, from `make eye` (vd_stage4 and vd_out extracted).

## Planted faults

Each fault is a patch under tests/faults/ that signoff applies to a copy, whose first lines say that it is a deliberate test bug. In the run of the results table every one was caught:

| Fault | Slip | Caught by | Figure in the faulty copy |
|---|---|---|---|
| range_base_imod, range_base_model | the range switch of the high-range base segment gated by VSS, in the schematic and the layout alike | rows imod_high_max and model_imod_high_max | imod_high_max 5.87 to 5.96 mA over the corners, the fitted model current 5.93 mA at tt |
| bias2_half_width | the BIAS2 segment mirror at half width | row bias_error | 14.0 to 14.4% |
| output_contact (signoff/vd_out.toml) | one licon column of an OUTP drain strip of the low-range output pair left out | LVS | no match |

## Behavioural model

model/weyvcseldrive.va is a Verilog-A model of the whole macro with the same pins as the subcircuit. `make model` compiles it with OpenVAF into build/model/weyvcseldrive.osdi, which ngspice loads with `pre_osdi`. An instance name starts with N and takes a card `.model vdmodel weyvcseldrive_model name=value ...`. The model is continuous in time and uses only ddt and tanh:

- Each stage k holds y_k + dy_k/dt / (2 pi pole_k) = level_k tanh(gain_k y_(k-1) / level_k), with y_0 the pin difference.
- The output pair steers share = (1 + tanh(y_out / vswitch)) / 2 of the modulation current into OUTP and the rest into OUTN, where y_out follows y_4 behind pole_out. Each pad has rback to VTERM and cpad to VSS, and VTERM has cvterm to VSS.
- The modulation current runs linearly with MOD between the fitted ends of the selected range, the bias current linearly with BIAS, and both scale with the IREF current over 100 uA.
- The supply draws iquiet beside the pad and bias currents.

The bench `model` (`python3 -m model.fit`, a command bench of the main configuration) fits a card at its corner from block runs on the same netlist as the rows, with vd_stage4 and vd_out extracted, and writes it to model.inc in its run folder.

| Parameters | Block run |
|---|---|
| gain1 to gain4, pole1 to pole4 | AC of the whole driver on its board: each stage's output over its input at 100 MHz, and the single pole where that ratio falls by 3 dB |
| level1 to level4 | DC sweep of each stage alone, biased from the driver's operating point and loaded by the next stage; the level makes the tanh give the sweep's output at the amplitude that reaches the stage in the pattern |
| vswitch | DC sweep of vd_out with vd_bias, pads forced: the tanh steers the same share of the tail as the pair at the stage-4 amplitude |
| pole_out | one edge each way through the transistor stage 4 into vd_out with the pads forced, driven by the stage-3 edges of the fitted stages 1 to 3: the pole that gives the tanh pair the 20-80% rise of the pair current. The pair's small-signal transconductance stays flat past 40 GHz, so the AC run cannot give it |
| rback, cpad | AC current into OUTP: the pad's own admittance at 1 GHz, less the far-end load and the package |
| imod ends, ibias_min, ibias_max | the imod and ibias decks run on the same netlist; the bias line is a least-squares fit over the eight codes |
| iquiet, vcm_ratio | the driver's operating point |

The bench then runs the 16-bit pattern on the model and on the transistors and prints rise_error_pct for the row model_rise, with the fall, amplitude and DJ errors beside it. In the run of the results table, at tt:

| Figure | Transistors, cores extracted | Model | Error |
|---|---|---|---|
| rise, 20 to 80% | 80.2 ps | 80.3 ps | 0.16% (row model_rise, at most 15%) |
| fall, 80 to 20% | 114.1 ps | 80.3 ps | 29.6% |
| laser current swing | 4.31 mA | 4.13 mA | 4.1% |
| DJ | 3.3 ps | 0.5 ps | -2.8 ps |
| PWD | 2.7 ps | 0.0 ps | |

The row model_imod_high_max holds the fitted high-range current at MOD = 7 (8.63 mA) to the specification's 8 mA, so that the planted RANGE fault, which takes the base segment out of the high range, is caught in the model as well as in imod. The model has no offset or gain loop, no noise and no mismatch, and its edges are symmetric. Its output pole follows the rising edge of the transistors, so its fall is as fast as its rise and about 30% faster than theirs (doc/notes/model-output-pole.md), and it shows almost none of their PWD, which is most of their DJ. It is for the records that are too long for the transistors, such as the PRBS15 eyes.

## Using it

The benches, the measurement, the sizing and the layout script need Python 3 with numpy, scipy, matplotlib and gdstk, ngspice 45, OpenVAF, Magic, netgen and KLayout, the sky130A PDK under $PDK_ROOT and the `signoff` command, which the project needs as its sign-off tool. Only a last line of SIGNOFF PASS from `signoff` is signed off. While an item stands in signoff/pending, the run ends in SIGNOFF OPEN at best.

On a fresh machine, these two commands do all the set-up:

```
make eye     # the driver at tt: prints the 16-bit pattern figures and writes doc/eye_pattern16_tt.png
make test    # the gm/ID sweep, the sizing report and the tests (the command that CI runs)
```

Other targets: `make gmid` writes the gm/ID tables to build/gmid, `make sizing` prints every block's sizes, `make stimulus` rewrites the data sources in benches/stimulus, `make layout` draws vd_stage4 and vd_out into build/gds and prints their current and IR-drop table, `make model` compiles the Verilog-A model, `make signoff` runs the whole sign-off, and four targets stay outside CI: `make crossings` runs each block's shortest bench at the crossings of the ranges and rewrites doc/crossings.md, `make resistance` extracts vd_stage4 and vd_out with wire resistance and writes their DC figures against the capacitance-only extraction into doc/resistance.md, `make prbs15` fits the model at tt, ss_hot and ss_cold and runs its PRBS15 eyes into doc/prbs15.md, and `make datasheet` runs the MOD sweep and rewrites the table and plots of doc/datasheet.md from the last whole sign-off run (SIGNOFF_RUN, build/signoff/weyvcseldrive by default). CI runs `.ci/run`, which installs what it needs, calls `make test`, `make model` and `make layout`, and runs `signoff run` on every configuration in signoff/.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one subcircuit a block, and the top level weyvcseldrive.spice with its wire loads |
| benches/ | ngspice decks for every row, the shared board, and the generated data sources |
| vdmeasure/ | eye, jitter and laser-level measurement used by the transient benches |
| sizing/ | gm/ID sweep and the sizing scripts |
| layout/ | the gdstk script that draws vd_stage4 and vd_out, and its plot |
| model/ | the Verilog-A model and its fit, the bench `model` |
| crossings/ | the crossing corners and the report script of `make crossings` |
| hookup/ | studies of the VCSEL hookup outside CI: the lowest pad voltage at which the output pair switches, and the laser after a BIAS step |
| resistance/ | the configuration copies and the report script of `make resistance` |
| signoff/ | the main configuration, the two drawn-core configurations, the IREF crossing configuration, the locked limits and corners, and the pending list |
| tests/ | pytest cases and planted faults |
| datasheet/ | the side configuration of the MOD sweep for the datasheet |
| doc/ | the datasheet, the PRBS15 and crossing reports, the design review table, design notes and plots |

# Power sequencing with the VCSEL anode on its own supply

With a VCSEL the anode sits on its own supply of about 3.3 V, the cathode on OUTP and IBIAS, and VTERM on its on-chip decoupling (4 x 3.2 pF). In operation no DC flows in the back-terminations, so VTERM settles at the mean pad level, about 0.93 V at a 3.3 V anode, below VDD. The pads are held only by the tail and bias currents of the driver. When VDD or IREF is down, nothing but leakage holds them, and they float towards the anode.

## Normal operation

An earlier form of the vcsel bench (rx = 120 ohm and the diode's default temperature exponent, RANGE = 1, MOD = 7, BIAS = 7, anode at 3.3 V) gave a laser current of 9.61 to 13.26 mA at tt with a mean of 11.0 mA, OUTP between 0.82 and 1.06 V and VTERM at 0.93 V. The clamp described below changes none of this.

| corner | VTERM mean, no clamp | VTERM mean, clamp | laser peak, no clamp | laser peak, clamp |
|---|---|---|---|---|
| tt | 0.93058 V | 0.93059 V | 13.262 mA | 13.262 mA |
| ff_hot | 0.89727 V | 0.89734 V | 13.011 mA | 13.010 mA |

On the benches of the specification's rows VTERM is tied to VDD, so every terminal of the clamp sits on VDD. imod and ibias at tt print the same figures to the last digit with and without it.

## Sequences

The vcsel_sequence bench uses the hookup of the vcsel bench (benches/vcsel_board.inc) and runs three sequences in one deck by alterparam. Every node starts at 0 V (uic). RANGE, MOD and BIAS are on VDD through 1 kohm, so they rise with it. The data source rests at 0.9 V (toggle = 0). With toggle = 1 it alternates at 100 MHz with 200 mV p-p from t = 0.

| sequence | anode | VDD | IREF | run |
|---|---|---|---|---|
| anode_only | 0 to 1 us | 0 V | 0 | 12 us |
| supply_ramp | 0 to 1 us | 8 to 9 us | with VDD | 12 us |
| no_iref | 1.5 to 2.5 us | 0 to 1 us | 0 | 12 us |

Each figure is a vector maximum over the whole run, and device voltages are taken as magnitudes.

- For the output pair, drain-source runs from outp and outn to the tail of vd_out, and gate-drain from s4p and s4n to outp and outn.
- For the bias, xcascode_pin has its drain on ibias, gate on VDD and source on cascode, and the DAC cascodes below it have their drains on cascode, gates on vcas and sources on drain_base and drain_bias0 to drain_bias2.

The rows hold the peak laser current at or below the programmed one level (15.7 mA) and each of the pair and bias maxima at or below 1.89 V, for each sequence at every corner, at an anode of 3.3 V and at the top of the window, 3.7 V.

## Failure without a clamp

| figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| anode_only OUTP max | 2.27 V | 2.18 V | 2.35 V | 2.36 V | 2.18 V |
| anode_only pair and bias max | 2.27 V | 2.18 V | 2.35 V | 2.36 V | 2.18 V |
| supply_ramp bias max | 2.25 V | 2.16 V | 2.32 V | 2.33 V | 2.16 V |
| no_iref OUTP max | 2.26 V | 2.17 V | 2.34 V | 2.35 V | 2.17 V |
| no_iref bias max | 1.73 V | 1.65 V | 1.65 V | 1.80 V | 1.82 V |

With VDD at 0 V the gates of the output pair and of xcascode_pin are at 0 V and the pads follow the anode through a dark laser. After the 1 us ramp they still climb by about 5 mV/us on the leakage of the laser's diode, so the figures above grow with the hold time. The gate-drain voltage of both devices equals the pad voltage. The supply ramp starts from that floated state and fails the same way before VDD arrives. Until then the laser carries less than 30 uA, so only the device voltages fail.

With VDD up and IREF at 0, the pads float above VDD as well, but the stage-4 outputs then hold the pair gates at VDD and the tail and cascode nodes follow them to 1.3 to 1.4 V. Every device voltage stays at or below VDD within the run, so this sequence needs no clamp.

## Fix

A pfet from VTERM to VDD conducts once VTERM rises above VDD, and holds it about 1 V above VDD at 10 mA. With VDD at 0 V the back-terminations then pull both pads down through 50 ohm each, the laser carries 5.6 to 7.1 mA and the pads stay below 1.4 V. In operation VTERM is below VDD, the channel is off with Vgs = 0 and the junction is reverse-biased.

| instance | device | W / L | fingers | drain | gate | source | bulk | ad / as | pd / ps |
|---|---|---|---|---|---|---|---|---|---|
| xclamp_vterm | pfet_01v8 | 200 / 0.15 um | 40 of 5 um | VDD | VDD | VTERM | n-well on VDD | 29 / 30.45 um2 | 211.6 / 222.2 um |

VTERM takes the 21 outer strips, VDD the 20 inner ones. The device carries up to 15 mA with VDD at 0 V and the anode at 3.7 V, so it is drawn in 40 fingers, which keeps each VDD strap at 0.75 mA, with its VTERM strips rising into a met3 plane on the VTERM bar and a 6 um VDD bus out to the VDD trunk (layout/cores.py prints that path in its current table). The attempts below used 20 fingers of 10 um on the schematic.

| figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| anode_only laser peak, 3.3 V | 6.30 mA | 5.58 mA | 6.73 mA | 7.06 mA | 5.94 mA |
| anode_only pair and bias max, 3.3 V | 1.30 V | 1.38 V | 1.24 V | 1.22 V | 1.35 V |
| anode_only VDD supply, 3.3 V | -9.70 mA | -8.64 mA | -10.33 mA | -10.80 mA | -9.19 mA |
| supply_ramp laser peak, 3.3 V | 11.44 mA | 11.44 mA | 11.35 mA | 11.46 mA | 11.45 mA |
| supply_ramp pair max, 3.3 V | 1.35 V | 1.46 V | 1.27 V | 1.22 V | 1.40 V |
| supply_ramp bias max, 3.3 V | 1.53 V | 1.62 V | 1.50 V | 1.44 V | 1.56 V |
| no_iref OUTP max, 3.3 V | 2.13 V | 2.14 V | 2.06 V | 2.11 V | 2.17 V |
| no_iref pair and bias max, 3.3 V | 1.72 V | 1.65 V | 1.64 V | 1.72 V | 1.82 V |
| anode_only laser peak, 3.7 V | 9.02 mA | 8.24 mA | 9.55 mA | 9.87 mA | 8.60 mA |
| supply_ramp bias max, 3.7 V | 1.76 V | 1.87 V | 1.71 V | 1.66 V | 1.80 V |
| no_iref OUTP max, 3.7 V | 2.31 V | 2.33 V | 2.25 V | 2.29 V | 2.39 V |
| supply_ramp laser peak, toggling, 3.3 V | 13.24 mA | 13.40 mA | 12.91 mA | 12.99 mA | 13.27 mA |
| VTERM leakage at 0.93 V | 1.4 nA | 0.8 pA | 7.2 nA | 0.85 uA | 75 pA |

A negative VDD supply current is the laser current that the clamp returns into a VDD held at 0 V. With IREF at 0, the pads rise to 0.2 to 0.6 V above VDD, where the clamp stops them, and the laser stays dark (below 0.17 mA). The largest no_iref voltage is the pair's gate-drain voltage while VDD is up and the anode still at 0 V, which is VDD itself. With the source toggling, the supply-ramp peak stays below the 15.7 mA one level, and at tt it is reached only at the end of the run. A scratch copy of the bench with a 1 ns step limit in place of 10 ns moved no figure at tt by more than 0.2 mV or 0.1 uA.

The leakage is the current from VDD into VTERM with VTERM and both pads held at 0.93 V (vterm_leak bench). It adds 0.85 uA at most against the 4.0 mA lowest bias. Without the clamp the same bench reads below 1 pA.

## Attempts

| attempt | change | result |
|---|---|---|
| 0 | none | anode_only and supply_ramp miss by 0.27 to 0.47 V at every corner |
| 1 | xclamp_vterm 200 / 0.15 um | every row met at 3.3 and 3.7 V. At 3.8 V supply_ramp bias reaches 1.93 V at ss_cold, at 3.9 V 1.98 V at ss_cold and 1.92 V at ff_cold |
| 2 | xclamp_vterm 400 / 0.15 um, 40 fingers | at 3.8 V 1.88 V at ss_cold, at 3.9 V 1.94 V. Leakage 1.70 uA at ff_hot, anode_only laser peak 12.6 mA at 3.9 V |

Attempt 1 is kept. The wider device buys 0.1 V of anode with 10 mV of margin for twice the leakage and area. The limit at high anode comes from the supply ramp at the cold corners. While VDD rises from 0.7 to 1.3 V at ss_cold, the bias DAC pulls the cascode node to about 30 mV before xcascode_pin conducts, and the clamp lets VTERM and the pads ride 0.7 to 0.9 V above VDD. Doubling the clamp lowered that peak by only 40 mV.

## Supply order and anode window

- VDD and IREF come up before the anode, or with it. The driver then holds the pads from the start and the laser stays dark until the currents are set.
- The anode may come up first if the VDD rail is held at 0 V and can sink 8.6 to 15 mA. The laser then runs at 5.6 to 9.9 mA without modulation while VDD is down.
- IREF may be absent with VDD and the anode up. The laser stays dark, and OUTP and IBIAS sit up to 0.7 V above VDD, inside the device limits.
- With the laser equivalent of the bench (about 2.3 V at 11 mA), the sequences allow an anode of 3.7 V at most, and the vcsel bench's swing row asks for 3.55 V or more (note vcsel-hookup), so the anode must lie between 3.55 and 3.7 V. The top end is the supply ramp at ss_cold (1.87 V at 3.7 V). At the bottom end the lowest OUTP level must stay above about 1.0 V, because the output pair needs the headroom. In the earlier form of the vcsel bench the laser swing at 3.5 V is within 2% of its value at 3.7 V at every corner, while at 3.3 V it is 11% low at ff_hot (3.12 against 3.50 mA) and 9% low at ff_cold. For another laser the window moves with its forward voltage, roughly so that the mean OUTP level in operation stays between 1.13 and 1.41 V.

## Open items

- The vertical PNP of the p+ strips in the VDD n-well is not in the models. With VDD at 0 V part of the clamp current will go to the substrate instead of VDD. Nothing is powered in that state, but the split is not known.
- A VDD rail that floats instead of being held at 0 V is not covered. The clamp would then lift VDD from VTERM.
- The figures of this note come from the schematics, before the hookup took its final laser model (xti = 24, rx = 108 ohm). The sign-off run gives the rows on the extracted vd_out with the final hookup (README results table).

## Commands

Every figure comes from the clone root with the schematics.

- Sequences at 3.3 and 3.7 V: `signoff sim signoff/weyvcseldrive.toml vcsel_sequence --corner CORNER --samples 0 --schematic -j 1 --out build/sequence/final_CORNER`, 6.0 to 7.5 s per corner for both anode levels.
- Toggling source: `signoff sim signoff/weyvcseldrive.toml vcsel_sequence --samples 0 --schematic --at toggle=1 -j 2 --out build/sequence/toggle_all`, about 60 s per corner.
- Anode sweep: `signoff sim signoff/weyvcseldrive.toml vcsel_sequence --samples 0 --schematic --at vanode=3.6,3.9 -j 2 --out build/sequence/window_seq`, and the same with `vanode=3.7,3.8`.
- Attempts 0 and 2: the same command with vd_out at commit 0f1bb70, and with xclamp_vterm set to w=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2.
- Leakage: `signoff sim signoff/weyvcseldrive.toml vterm_leak --samples 0 --schematic -j 1 --out build/sequence/final_leak`.
- The earlier form of the vcsel bench, imod and ibias: run from a configuration outside the repository with the same [library] and [spice] sections, `--at vanode=3.3,3.4,3.5,3.6,3.7 -j 2` for the window, with and without the clamp for the normal-operation table.

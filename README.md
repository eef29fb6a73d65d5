# weyvcseldrive

weyvcseldrive is a 2.5 Gb/s common-anode VCSEL driver macro on SKY130, designed at transistor level. It takes a 100 mV p-p differential NRZ stream, sinks a switched modulation current of 6 to 8 mA (3 to 4 mA in the low range) from the laser cathode, and adds a programmable DC bias current of 4 to 7 mA. It runs from 1.71 to 1.89 V over -40 to 85 C and has no clock and no logic.

The gain is spread over an optimum-gain cascade of four CML stages of gain sqrt(e), for a total of about e^2 (Design of VCSEL Driver Based on 0.13 um SOI CMOS Process, section 3.2). Loads halve and pairs double from stage to stage, so every stage sees the same fan-out. A replica loop holds gm * R of every stage at 1.65 over the corners, and an offset loop holds the stage-4 output average at zero.

## Block diagram

```
              +---------------------- vd_ocl (low-pass + gm) <--------+
              | inject                                          sense |
INP/INN -> vd_term -> vd_stage1 -> vd_stage2 -> vd_stage3 -> vd_stage4 -> vd_out -> OUTP/OUTN
           50R + VCM    gain 1.65 each, held by vd_gain (NBPRE)              |        50R to VDD each
                                                                             | tail segments
IREF -> vd_bias -+- NBREF -> vd_gain, vd_ocl                                 |  (RANGE, MOD[2:0])
                 +- NBOUT ---------------------------------------------------+
                 +- bias DAC (BIAS[2:0]) -> IBIAS
```

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| INP, INN | input | data, AC-coupled off chip, 50 ohm per side on chip |
| OUTP, OUTN | output | open drain with 50 ohm to VDD on chip; OUTP sinks the modulation current while INP > INN |
| IBIAS | output | laser bias sink, 4.0 + k * 3/7 mA, tied to OUTP on the board |
| IREF | input | 100 uA reference current into the chip |
| RANGE | input | 1 selects 6 to 8 mA, 0 selects 3 to 4 mA |
| MOD2..MOD0 | input | modulation word, binary |
| BIAS2..BIAS0 | input | bias word, binary |

## Results

Every figure below is from the transistor schematic with estimated wire loads, in the run `signoff run signoff/weyvcseldrive.toml` of this revision. No block is drawn or extracted yet, and the Verilog-A model does not exist yet. The corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C, res and cap high), ss_hot (1.71 V, 85 C, res low, cap high) and ff_hot (1.89 V, 85 C, res and cap low).

| Figure | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| bit errors, 16-bit pattern at 2.5 Gb/s | 0 | 0 | 0 | met, every corner |
| modulation current, high range, MOD = 0 | <= 6.0 mA | 5.72 mA | 5.73 mA (ss_cold) | met |
| modulation current, high range, MOD = 7 | >= 8.0 mA | 8.46 mA | 8.09 mA (ss_hot) | met |
| modulation current, low range, MOD = 0 | <= 3.0 mA | 2.92 mA | 2.92 mA (tt) | met |
| modulation current, low range, MOD = 7 | >= 4.0 mA | 4.45 mA | 4.33 mA (ss_hot) | met |
| laser current rise, 20-80% | <= 160 ps | 86 ps | 89 ps (ss_cold) | met |
| laser current fall, 80-20% | <= 160 ps | 92 ps | 96 ps (ss_hot) | met |
| DJ p-p, PRBS7 at 2.5 Gb/s | <= 70 ps | 8.3 ps | 8.7 ps (ss_hot) | met |
| vertical eye, PRBS7 at 2.5 Gb/s | >= 70% | 98.4% | 98.4% (tt, ss_hot) | met |
| pulse-width distortion, 30 mismatch samples | <= 15 ps | 4.3 to 10.4 ps | 10.4 ps | met |
| bias current error, eight codes | <= 6% | 0.09% | 0.21% (ss_hot) | met |
| supply power, MOD = 7, RANGE = 1, BIAS = 7 | <= 85 mW | 61.0 mW | | met (tt only) |
| offset loop phase margin | >= 60 deg | 97 deg | 95 deg (ss_cold) | met |
| gain loop phase margin | >= 60 deg | 72 deg | 69 deg (ss_cold) | met |
| model rise time against transistors | <= 15% | | | not built |
| vertical eye, PRBS7 at 3.2 Gb/s (stretch) | open | | 96.1% (ss_cold) | met |
| random jitter, estimate from .noise (stretch) | <= 2 ps | 0.92 ps | 1.04 ps (ss_cold) | met, an estimate |

The project's own rows are all met. They cover:
- the stage gain, 1.63 to 1.70 over the corners and 1.60 to 1.71 over the 30 mismatch samples;
- the offset-loop gain, 5.70 to 10.7;
- the mean pin differential of each transient bench, within 0.5 mV;
- the replica gain after a supply ramp from 0 V, 1.58 to 1.64.

Two margins are small. The low-range minimum is 0.08 mA under its limit, because the tail mirrors are 8% wide to make up for their low drain voltage under the tail cascode. The gain loop's replica is sixteen units, for matching, which puts supply power at 61 mW. Every open item is in signoff/pending.

![Eye of the 16-bit pattern at tt](doc/eye_pattern16_tt.png)

The eye above is the laser current of the 16-bit pattern at tt, from `make eye` (schematic).

## Using it

The benches, the measurement and the sizing need Python 3 with numpy, scipy and matplotlib, ngspice 45, the sky130A PDK under $PDK_ROOT and the `signoff` command, which the project needs as its sign-off tool. Only a last line of SIGNOFF PASS from `signoff` is signed off. Until the layout and the model exist, the run ends in SIGNOFF OPEN at best, with the open items listed in signoff/pending.

On a fresh machine, these two commands do all the set-up:

```
make eye     # the driver at tt: prints the 16-bit pattern figures and writes doc/eye_pattern16_tt.png
make test    # the gm/ID sweep, the sizing report and the tests (the command that CI runs)
```

Other targets: `make gmid` writes the gm/ID tables to build/gmid, `make sizing` prints every block's sizes, `make stimulus` rewrites the data sources in benches/stimulus, and `make signoff` runs the whole sign-off. CI runs `.ci/run`, which installs what it needs, calls `make test` and runs `signoff run` on every configuration in signoff/.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one subcircuit a block, and the top level weyvcseldrive.spice with its wire loads |
| benches/ | ngspice decks for every row, the shared board, and the generated data sources |
| vdmeasure/ | eye and jitter measurement used by the transient benches |
| sizing/ | gm/ID sweep and the sizing scripts |
| signoff/ | the configuration, the locked limits and corners, and the pending list |
| tests/ | pytest cases and planted faults |
| doc/ | the design review table, design notes and plots |

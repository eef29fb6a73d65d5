# vd_bias: IREF pin voltage

## Design
IREF now enters the master at the mirror gate. The master cascode sits inside the diode loop, so the pin rests one mirror gate-source voltage above the switch drop, 0.76 to 0.83 V over the corners.
The cascode gate (vcas) still sits 0.47 V above the mirror gate, as it did before, so every mirror and cascode keeps its old operating point and the DAC, NBREF and NBOUT are unchanged.
That drop is now made by a PMOS copy of 14.3 uA (xpmos_vcas, two fingers of the NBREF diode) through 33 kOhm (xr).
The copy's current returns into the pin, so the master carries IREF + IREF / 7.
It was widened from 7 to 8 fingers, which keeps 14.3 uA per finger, and the shared switch from 10 to 11 fingers.

Some points of the design:

- Only 1/8 of the master current passes the PMOS copy, so an error in the copy reaches the DAC divided by 8.
- The copy runs at a lower source-drain voltage than its diode (0.5 V against 1.1 V at tt), which made it about 6 % low at 7 um fingers. Its fingers are 7.5 um wide to take that out. They stay in the same model bin as the diode's.
- xr is returned to the pin, not to a separate diode. When the loop carries no current, IREF charges the pin and pulls vcas up through xr, so there is no zero-current state and no start-up circuit is needed.
- The 2 pF MIM on vcas goes to the pin, not to VSS. After an IREF step the returned current then reaches the pin at once, and only the 0.47 V drop settles with the 33 kOhm time constant. A capacitor to VSS would hold back the returned eighth of the step for that time constant, over 100 ns.

## Cause of the failure
In the self-biased master, IREF entered at the cascode gate, one 4.7 kOhm drop above the mirror gate.
The pin therefore sat at a gate-source voltage plus 0.47 V, 1.26 V at tt and 1.34 V at ss_cold.
A cascoded PMOS reference at 1.71 V has about 0.45 V of headroom above such a pin and loses current there.
No bench saw it, because every bench fed IREF from an ideal source with unlimited compliance.

## Results
Schematic runs (the drawn vd_out has no VTERM label yet, so its extraction fails). The ibias and ibias_pmos benches now run vd_bias alone, with vd_out as the NBOUT load.

| Corner | IREF pin, V | Bias error, % | NBOUT, uA | PMOS source, uA | Bias error with PMOS source, % |
|---|---|---|---|---|---|
| tt | 0.791 | 0.06 | 912.9 | 99.69 | 0.31 |
| ss_cold | 0.827 | 0.56 | 900.6 | 99.64 | 0.90 |
| ss_hot | 0.801 | 0.30 | 913.7 | 99.50 | 0.44 |
| ff_hot | 0.761 | 0.34 | 923.3 | 99.80 | 0.14 |
| ff_cold | 0.790 | 0.15 | 910.2 | 99.82 | 0.33 |
| ss_hot_reshigh | 0.798 | 0.40 | 911.7 | 99.50 | 0.87 |

The previous master on the same benches:

| Corner | IREF pin, V | Bias error, % | NBOUT, uA | PMOS source, uA | Bias error with PMOS source, % |
|---|---|---|---|---|---|
| tt | 1.261 | 0.09 | 912.1 | 97.58 | 2.50 |
| ss_cold | 1.339 | 0.14 | 906.5 | 93.65 | 6.22 |
| ss_hot | 1.208 | 0.21 | 911.3 | 95.01 | 5.15 |
| ff_hot | 1.181 | 0.15 | 919.1 | 99.00 | 1.14 |
| ff_cold | 1.318 | 0.32 | 908.6 | 99.01 | 1.31 |
| ss_hot_reshigh | 1.339 | 0.42 | 911.7 | 89.42 | 10.69 |

Note that ss_cold, not the crossing, now has the highest pin, because the pin no longer carries a resistor drop.

Other rows with the new master, all met:

| Row | Worst value | Corners |
|---|---|---|
| bias_error_mismatch | 2.57 % (ff_cold sample 17), 2.03 % at tt | tt, ff_cold, 30 samples |
| bias_master_overshoot | 0.61 % (ss_hot) | all five |
| bias_master_settle | 66.8 ns (ss_hot) | all five |
| startup | 0 bits | all five |
| startup_bias | 0.55 % (ss_cold) | all five |
| imod_high_max | 8.59 mA | tt |
| stage_gain | 1.633 | tt |
| model_imod_high_max | 8.59 mA | tt |

Over mismatch the previous master gave 2.70 % at ff_cold and 2.03 % at tt on the same bench, so the PMOS copy adds no visible spread.

The planted fault tests/faults/bias2_half_width.patch was rebased on the new node names and still fails bias_error (14.2 % at tt).

## Bench time
ibias ran eight 10 ns transients of the whole driver. It now runs vd_bias and vd_out alone, with eight 2 ns transients, and keeps the check that refuses a current that is still settling.
At tt on schematics, ngspice takes 4.8 s for the old bench and 1.5 s for the new one (2.3 s for the whole `signoff sim` call). ibias_pmos takes 1.9 s.
With vd_out extracted, `signoff sim signoff/weyvcseldrive.toml ibias --corner tt --samples 0` takes 11.3 s, most of it the extraction of vd_out, where the old bench took 46 s.

## Commands
Run from the project root:

```
signoff sim signoff/weyvcseldrive.toml ibias ibias_pmos --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 --schematic --out build/iref/final_ibias
signoff sim crossings/crossings.toml ibias ibias_pmos --corner ss_hot_reshigh --samples 0 --schematic --out build/iref/final_crossing
signoff sim signoff/weyvcseldrive.toml ibias --corner tt,ff_cold --samples 30 --schematic --out build/iref/final_mismatch
signoff sim signoff/weyvcseldrive.toml bias_step --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 --schematic -j 2 --out build/iref/final_bias_step
signoff sim signoff/weyvcseldrive.toml startup --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 --schematic -j 2 --out build/iref/final_startup
signoff sim signoff/weyvcseldrive.toml imod loops --corner tt --samples 0 --schematic -j 2 --out build/iref/final_imod_loops
signoff sim signoff/weyvcseldrive.toml model --corner tt --samples 0 --schematic --out build/iref/final_model
```

The previous master was run with the same commands in a copy of commit 20fb850 with the new benches and configuration added.
The crossing's rows are also held by signoff/iref_crossing.toml, which `signoff run` judges with vd_out extracted.

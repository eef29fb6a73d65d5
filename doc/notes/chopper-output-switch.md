# Gain-loop chopper: output switches in the drain path

## Symptom
With the replica at six units and the output chopper placed between the pair drains and the load banks (error sum still reading the bank heads), the loops bench at tt read unit_stage_gain = 1.757 against 1.633 before the change, while the replica itself was held at its target of 1.582 (schematic, switches of 100 um). With 40 um switches, and with 300 um and 1000 um, the operating point of the loops bench settled in the state where the amplifier drives NBPRE to its limit (1.00 V) and the replica reads 0.06 to 1.33.

## Cause
A switch in the drain path lowers the drain of the conducting device by its drop. The stage-1 unit runs at L = 0.15, so its output resistance is low, and the replica then delivers less current per volt of input than a stage does with the same load. The gain is gm * RL / (1 + (RL + Ron) / ro) in the replica against gm * RL / (1 + RL / ro) in a stage. With RL = 107 ohm for six units and Ron near 40 ohm, that is about 7% less replica gain, which the loop returns as 7% more stage gain.

A DC sweep of the NBPRE drive with the loop open (ctli forced from 0.2 to 1.4 V) shows the second state. The replica gain rises with NBPRE, peaks, and falls again as the larger string input compresses the pair and the drains approach triode. Where it falls below the target at the drive limit, the loop holds NBPRE there. The earlier 20-unit replica has the same state (note "Gain loop: stage-gain spread over mismatch", the low replica_gain of a few ff_cold samples). The switch drop moves the peak down, so the operating-point search lands in it more often.

## Fix
The drains stay on their banks, as in the stages. The output chopper moves to the bank heads and swaps them onto the two replica arms of the error sum. Its switches carry only the arm current (about 14 uA at tt) in series with a 10 kohm arm unit, so their on-resistance enters the arm ratio instead, which an always-on PMOS in each string arm balances (note "Gain loop: chopped replica"). The loops bench then read 1.642 at tt.

Runs (schematic):
- `signoff sim signoff/weyvcseldrive.toml loops --corner tt --samples 0 --out build/g/l4` (100 um switches, 1.757)
- the open-loop sweep was a scratch copy of the loops bench with vctli in place of the loop break, at tt

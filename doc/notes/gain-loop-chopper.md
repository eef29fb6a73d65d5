# Gain loop: chopped replica

## State
This design was taken out of the driver again, and vd_gain keeps its twenty-unit replica. In `signoff run signoff/weyvcseldrive.toml` of the chopped design (by .ci/run in a fresh clone of commit 1eafe34, cores extracted) every row held at tt, ss_cold, ss_hot and ff_hot, but at ff_cold the whole driver settled with the gain loop at its limit: pattern16 drew 110.9 mW against 85, and the imod run at ff_cold stopped with an error, as did the imod run of a planted fault there. The loops bench, which drives the phases from DC sources, read a normal stage gain of 1.668 at ff_cold, so the state comes with vd_chop in the whole driver, like the stalled supply run in note "Chopper clock: ring midpoint against the buffer threshold". The cause was not found. The files of the design are in the history at commit 1eafe34 (circuits/vd_chop.spice, circuits/vd_gain.spice, benches/chop.sp).


## Design
The replica of the gain loop is six stage-1 units (pair 72 um by 0.15 um in 4 um fingers, six 640 ohm loads a side, six unit tails), against twenty before. It draws about 3.1 mA instead of 10.4 mA, and vd_gain with its clock generator draws 3.71 mA at tt from its own supply (supply bench).

At six units the pair offset would be about 1.8 times that of twenty units, and twenty units already made the largest share of the stage-gain spread. We do not pay for it in area. The pair is chopped instead:

- An input chopper of four PMOS switches (16 um) swaps the replica gates between the string taps a and c. The taps sit 0.1 to 0.2 V under VDD, and the gates draw no DC current.
- An output chopper of four PMOS switches (40 um) swaps the two bank heads (rp, rn) onto the two replica arms of the error sum (hp, hn). Both choppers switch on the same phases, so hp - hn keeps the sign of the gain while the pair offset alternates.
- The loop crosses over at 0.6 to 2.9 MHz and averages the alternating offset. The chop frequency is 15.0 to 18.6 MHz over the corners, at least four times the highest crossover.

The drains stay on their banks as in the stages, because a switch in the drain path costs replica gain through the short pair's output resistance (note "Gain-loop chopper: output switches in the drain path"). The output switches only carry the arm current, about 14 uA, in series with a 10 kohm arm unit. An always-on PMOS of 16 um in each string arm balances that on-resistance, and being narrower than twice the switch, it also makes up for the arm current's drop in the 107 ohm banks. Since both choppers sit around the bank resistors, the bank mismatch alternates with the pair offset and cancels too.

### vd_chop

| Port | Direction | Function |
|---|---|---|
| phase1 | out | low in the first phase, drives the switches that connect a to xr1 and rp to hp |
| phase2 | out | complement of phase1 |
| nbref | in | 100 uA reference diode of vd_bias, 10 uA/um at L = 0.5 |
| vdd, vss | supply | |

The clock is a five-stage current-starved ring (10 uA source, 5 uA sink, 2 by 2 um MIM per node, about 35 MHz), a buffer, a toggle flip-flop and two phase drivers. The divide-by-two sets the duty to 50%, since the residual offset is (2D - 1) * Vos. The chopper draws 19 to 31 uA averaged over a period (chop bench).

## Operating point
Every bench other than start-up and chop begins at ngspice's operating point, where the ring sits at its midpoint. If the phases sat at mid-rail there, both switch sets would conduct, the replica would read zero and NBPRE would start far off. The ring is therefore built so that its midpoint sits well above the buffer threshold (note "Chopper clock: ring midpoint against the buffer threshold"), and the flip-flop takes a `.nodeset`. In a pattern16 copy that also saved the phases (tt, ss_hot, ff_cold), both phases sat within 0.6 mV of a rail for the whole run and the clock never left VDD. The nodeset does not fix which phase that is in the whole driver: phase1 was low at tt and ss_hot and high at ff_cold. Over mismatch samples the phase state was not checked.

Note that the data benches (pattern16, prbs7 and the rest, 14.8 ns long) therefore run in one phase, with the replica offset uncancelled and the loop holding the stages at that phase's gain. This is the conservative side. In a quiet deck the ring leaves its midpoint 26 to 69 ns after the start. In the pattern16 copy its first node moved by 11 mV at most within the 14.8 ns, so no data bench sees a swap.

## The two-phase model in the loops bench
The loops bench drives phase1 and phase2 from DC sources, and it runs the operating point and both AC analyses once in each phase. It prints the stage gains and replica_gain as the mean of the two phases, and the margins, loop gains and crossovers as the worse of the two. The mean assumes that the chopped loop settles where the average of the two static phases would, that is, that the stage gain is linear in the offset over the split between phases, and that the swaps themselves add nothing.

The chop bench checks this. It builds the stages, the offset loop, vd_gain and vd_chop from their leaves in the order of the loops bench (so a mismatch sample draws alike in both), ramps the supply and the reference in 0.5 us so that the ring starts, and averages ten whole chop periods after 1.5 us. It prints chop_mhz, chop_gain (the magnitude of the replica output over its input, averaged), nbpre_v, nbpre_ripple_mv and chop_ua. A run takes about 20 s.

Two effects separate the chopped loop from the model:

- Each swap takes the replica output through zero for a few hundred picoseconds. The loop makes up for the lost average, so the chopped loop holds NBPRE slightly higher than the model. With 4 um input switches this was 2.4 mV at tt, about 1.5% of stage gain. At 16 um the gates swap in about 0.2 ns, and the remaining difference is 0.7 to 2.2 mV over the corners. Wider switches did not reduce it further (40 um gave the same figure), because the rest comes from the replica output's own transition.
- NBPRE ripples by 1.0 to 1.3 mV peak to peak at the chop frequency at the five corners.

## Results
All figures are from the schematic of vd_gain and vd_chop, with stage 4 and vd_out extracted.

| Corner | unit_stage_gain (two-phase) | gain_pm_deg | replica_gain | chop_mhz | chop_gain | NBPRE, chopped less two-phase | nbpre_ripple_mv | chop_ua | gain_ma |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.642 | 81.3 | 1.583 | 17.8 | 1.587 | 1.26 mV | 1.07 | 24.6 | 3.71 |
| ss_cold | 1.632 | 75.8 | 1.582 | 15.0 | 1.586 | 0.83 mV | 1.10 | 18.6 | 2.68 |
| ss_hot | 1.631 | 89.1 | 1.578 | 15.4 | 1.582 | 2.24 mV | 1.17 | 21.1 | 5.39 |
| ff_hot | 1.655 | 86.1 | 1.579 | 18.6 | 1.582 | 1.88 mV | 1.00 | 31.4 | 5.48 |
| ff_cold | 1.668 | 73.0 | 1.584 | 16.5 | 1.587 | 0.67 mV | 1.34 | 26.1 | 2.39 |

pattern16 holds with no bit error at tt and ss_hot (rise 85.0 and 85.7 ps, fall 104.7 and 108.5 ps, pwd 8.5 and 12.0 ps, power 54.3 and 60.7 mW, run build/g/f2_p16), against rise 86.1 and 86.7 ps and fall 105.3 and 109.0 ps in the results table. Supply power is 54.2 mW at tt and 68.1 mW at most (ff_hot) in the supply bench, against 67.1 mW at tt before. Start-up holds with no bit error, start_gain 1.585 to 1.588 and a bias error of 0.15% at most.

Over the 30 mismatch samples the two-phase model gives:

| | tt | ff_cold |
|---|---|---|
| unit_stage_gain | 1.615 to 1.671 | 1.625 to 1.712 |
| sigma | 0.0134 | 0.0208 |
| nominal plus or minus 3 sigma, towards the nearer limit | 1.602 | 1.731 |
| stage-gain split between the phases, sigma | 0.068 | 0.095 |
| gain_pm_deg, worst | 79.7 | 69.4 |
| ocl_unity_khz, worse phase | 516 to 677 | 754 to 1041 |

The split between the phases is the uncancelled offset that a data bench sees. Its sigma of 0.095 at ff_cold means about 2.8% of stage gain either way.

The chop bench on the same 30 samples puts NBPRE above the two-phase mean by 1.31 mV (sigma 0.09 mV) at tt and 0.72 mV (sigma 0.07 mV) at ff_cold. The difference is nearly the same in every sample, so the model carries the mismatch spread correctly, and only the swap loss is missing from it. Taken through each sample's own slope of stage gain against NBPRE (from the two phases), the chopped loop holds the stages 0.010 to 0.014 higher than the model. That is 1.626 to 1.683 at tt and 1.636 to 1.723 at ff_cold, with the same sigma. chop_gain over the samples is 1.572 to 1.604 at tt and 1.566 to 1.610 at ff_cold, the chop frequency 15.6 to 19.5 MHz and 14.7 to 18.5 MHz.

## Open points
- The loops bench takes the worse phase for the offset loop's crossover. With the 950 kohm filter, ff_cold sample 26 crossed over at 1041 kHz in its worse phase, against 1000 kHz. The filter resistors are now 15% longer (1.09 Mohm), and the same 30 samples give 652 to 876 kHz (`signoff sim signoff/weyvcseldrive.toml loops --corner ff_cold --samples 30 -j 4 --out build/w/ocl_mm`).
- The data benches run in one static phase, so their stages carry the uncancelled replica offset. Over 30 samples at ss_hot, pattern16 PWD spreads 2.3 to 10.4 ps with a sigma of 1.78 ps, against 1.46 ps with the twenty-unit replica, and its mean plus three sigma is 11.8 ps (`signoff sim signoff/weyvcseldrive.toml pattern16 --corner ss_hot --samples 30 -j 7 --out build/w/p16mm`, cores extracted).
- One ff_cold sample reads chop_gain 1.566, under 1.5675. The row holds only at the five corners.

## Stage gain of the running loop at ff_cold
The chop bench also reads the stage gains of the running chopped loop. A square of +-2 mV at the stage-1 input steps every 20 ns, and the steps of stages 1 to 3 are read 1 ns before each plateau ends and summed over 20 periods. The plateaus are long against the stage poles and short against the offset loop. With the phases held static (a scratch copy of the bench at tt), stages 2 and 3 read exactly the gains of the loops bench, while stage 1 reads 1.4% higher (1.608 against 1.585 at 100 MHz, cause not found), so the bench's geometric mean sits about 0.5% above the loops definition. The row chop_stage_gain takes it at the five corners, and chop_stage_gain_3sigma its mean plus and minus three sigma over 30 samples at ff_cold.

Over 30 samples (`signoff sim signoff/weyvcseldrive.toml chop --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 30 -j 5 --out build/w/chop30`):

| Corner | nominal | samples | sigma | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|---|
| tt | 1.662 | 1.636 to 1.692 | 0.0133 | 1.624 | 1.703 |
| ss_cold | 1.650 | 1.612 to 1.691 | 0.0181 | 1.598 | 1.707 |
| ss_hot | 1.649 | 1.631 to 1.670 | 0.0094 | 1.622 | 1.679 |
| ff_hot | 1.673 | 1.655 to 1.694 | 0.0093 | 1.646 | 1.702 |
| ff_cold | 1.687 | 1.645 to 1.732 | 0.0201 | 1.629 | 1.749 |

Every sample holds, but at ff_cold the upper end reaches 1.749 against 1.7325. Two things put it there. The replica compresses more at ff_cold than at tt (replica 1.584 against 1.668 for the stages at ff_cold, 1.583 against 1.642 at tt), and the swaps hold the running loop about 0.012 above the two static phases. The spread at ff_cold (0.020) is the same as with the twenty-unit replica (0.021), so it does not come from the replica.

Attempts:

| attempt | change | result | run |
|---|---|---|---|
| 1 | six-unit replica chopped at its gates and bank heads (the design above) | 1.749 at ff_cold | build/w/chop30 |
| 2 | the string arms swapped instead of the bank heads, so the whole sum and the amplifier pair alternate, and the amplifier's drain currents swapped back onto x1 and y1 | the running loop held NBPRE 26 mV above the static phases at tt (chop_gain 1.78, ripple 7.5 mV). Each swap moves the drain nodes' charge between x1 and y1, which differ by the integrator's state, and that charge pump acts as an offset far larger than the one removed | build/w/c2 |
| 3 | amplifier pair of 128 um by 4 um, four times the area, against its offset | gain_phase_margin 43.5 deg at ff_cold; the gate capacitance puts a pole on the summing nodes near the crossover | build/w/a4 |
| 4 | attempt 2 with the amplifier's gates swapped and its drains swapped at the sources of two cascodes with their gates on VDD, which sit at one voltage | the static loop lost its headroom at ss_cold (replica 2.31), and the running loop ran away at every corner | build/w/c3 |

Lowering the target by the 1% that ff_cold needs would take startup_gain and chop_gain to about 1.567, under their 1.5675. A smaller replica input would compress less and spread less over the corners, but it would enlarge the phase split that the data benches carry. The row chop_stage_gain_3sigma stands in signoff/pending with its best figure.

## Runs
- `signoff sim signoff/weyvcseldrive.toml loops --corner tt,ss_cold,ss_hot,ff_hot,ff_cold -j 3 --samples 0 --out build/g/f2_loops`
- `signoff sim signoff/weyvcseldrive.toml loops --corner tt,ff_cold --samples 30 -j 3 --out build/g/f2_mm`
- `signoff sim signoff/weyvcseldrive.toml chop --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 -j 3 --out build/g/f2_chop`
- `signoff sim signoff/weyvcseldrive.toml chop --corner tt,ff_cold --samples 30 -j 3 --out build/g/f2_chop_mm`
- `signoff sim signoff/weyvcseldrive.toml supply --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 -j 3 --out build/g/f2_supply`
- `signoff sim signoff/weyvcseldrive.toml startup --corner ff_cold,ss_hot,tt -j 3 --samples 0 --out build/g/f2_start`
- `signoff sim signoff/weyvcseldrive.toml pattern16 --corner tt,ss_hot -j 2 --samples 0 --out build/g/f2_p16`
- the phases at the operating point: a scratch copy of pattern16 that saves and measures phase1, phase2, the clock and a ring node (build/g/f2_p16x)
- The 4 um input switches: `signoff sim signoff/weyvcseldrive.toml chop --corner tt --samples 0 --out build/g/c2`, against the loops run build/g/h4c.

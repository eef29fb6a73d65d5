# Gain loop: chopped replica

## State
The chopped replica is in the driver. Its first sign-off run (by .ci/run in a fresh clone of commit 1eafe34, cores extracted) held every row at tt, ss_cold, ss_hot and ff_hot, but at ff_cold the whole driver settled with the gain loop at its limit (110.9 mW in pattern16), and the design was taken out for a time. The cause was the clock's toggle flip-flop, which the operating-point search left balanced, so both switch sets conducted; the fix is in note "Chopper clock: flip-flop balanced at the operating point". The target now sits a third of a unit lower (attempt 5 below), and row chop_stage_gain_3sigma holds.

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

The clock is a five-stage current-starved ring (10 uA source, 5 uA sink, 2 by 2 um MIM per node, about 35 MHz), a buffer, a toggle flip-flop and two phase drivers, both fed from the flip-flop's output q through an inverter with a low threshold (note "Chopper clock: flip-flop balanced at the operating point"). The divide-by-two sets the duty to 50%, since the residual offset is (2D - 1) * Vos. The chopper draws 19 to 31 uA averaged over a period (chop bench).

## Operating point
Every bench other than start-up and chop begins at ngspice's operating point, where the ring sits at its midpoint. If the phases sat at mid-rail there, both switch sets would conduct, the replica would read zero and NBPRE would start far off. The ring is therefore built so that its midpoint sits well above the buffer threshold (note "Chopper clock: ring midpoint against the buffer threshold"), and the flip-flop takes a `.nodeset`. The operating point can still leave the flip-flop balanced, which broke the whole driver at ff_cold in the first sign-off run, so both phases come from the flip-flop's output through an inverter with a low threshold, the master latch is not symmetric, and a transient's operating point is solved with the master node m held at 0 V (notes "Chopper clock: flip-flop balanced at the operating point" and "Sign-off time: a balanced clock latch and the ideal coupling capacitors"). In pattern16 copies that also saved the phases (tt, ss_hot, ff_cold, run build/w/ph), both phases sat within 0.6 mV of a rail for the whole run. Before m was held for the operating point, the nodeset did not fix which phase that was in the whole driver: phase1 was high at tt and ss_hot and low at ff_cold. With it, q is at 0 V and phase1 high in the pattern16, rj, bias_step and out_block runs at ff_cold and out_block at tt (`signoff sim signoff/weyvcseldrive.toml pattern16 startup vcsel_sequence chop rj bias_step --corner ff_cold --samples 0 --out build/w2/fc` and `signoff sim signoff/vd_out.toml out_block --corner ff_cold,tt --out build/w2/ob`). In the sign-off run of commit d3efdb8, before m was held, the first operating point of each pattern16 and imod mismatch sample had q at 0 V in 149 of 150 and at VDD in one (imod ss_cold sample 4), none balanced.

Note that the data benches (pattern16, prbs7 and the rest, 14.8 ns long) therefore run in one phase, with the replica offset uncancelled and the loop holding the stages at that phase's gain. This is the conservative side. In a quiet deck the ring leaves its midpoint 26 to 69 ns after the start. In the pattern16 copies its first node moved by 2.4 mV at most within the 14.8 ns, so no data bench sees a swap.

## The two-phase model in the loops bench
The loops bench drives phase1 and phase2 from DC sources, and it runs the operating point and both AC analyses once in each phase. It prints the stage gains and replica_gain as the mean of the two phases, and the margins, loop gains and crossovers as the worse of the two. The mean assumes that the chopped loop settles where the average of the two static phases would, that is, that the stage gain is linear in the offset over the split between phases, and that the swaps themselves add nothing.

The chop bench checks this. It builds the stages, the offset loop, vd_gain and vd_chop from their leaves in the order of the loops bench (so a mismatch sample draws alike in both), ramps the supply and the reference in 0.5 us so that the ring starts, and averages ten whole chop periods after 1.5 us. It prints chop_mhz, chop_gain (the magnitude of the replica output over its input, averaged), nbpre_v, nbpre_ripple_mv and chop_ua. chop_gain and nbpre_v come from their measures alone: an echo of them as well printed each a second time, rounded, so the row chop_gain read two values at some corners and doc/datasheet.py stopped on the duplicate (sign-off run of commit 84775cb); the echoes were removed. A run takes about 20 s.

Two effects separate the chopped loop from the model:

- Each swap takes the replica output through zero for a few hundred picoseconds. The loop makes up for the lost average, so the chopped loop holds NBPRE slightly higher than the model. With 4 um input switches this was 2.4 mV at tt, about 1.5% of stage gain. At 16 um the gates swap in about 0.2 ns, and the remaining difference is 0.7 to 2.2 mV over the corners. Wider switches did not reduce it further (40 um gave the same figure), because the rest comes from the replica output's own transition.
- NBPRE ripples by 1.0 to 1.3 mV peak to peak at the chop frequency at the five corners.

## Results
All figures are from the schematic of vd_gain and vd_chop, with stage 4 and vd_out extracted, and with the target of attempt 5 (28 1/3 units, replica held near 1.574). Runs: `signoff sim signoff/weyvcseldrive.toml loops chop --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 -j 2 --out build/w/lc`.

| Corner | unit_stage_gain (two-phase) | gain_pm_deg | replica_gain | chop_mhz | chop_gain | chop_stage_gain | NBPRE, chopped less two-phase | nbpre_ripple_mv | chop_ua |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.632 | 81.3 | 1.574 | 17.8 | 1.578 | 1.647 | 1.37 mV | 1.38 | 24.9 |
| ss_cold | 1.621 | 75.3 | 1.573 | 15.0 | 1.577 | 1.635 | 0.90 mV | 1.37 | 18.8 |
| ss_hot | 1.622 | 89.0 | 1.569 | 15.4 | 1.574 | 1.636 | 2.40 mV | 1.49 | 21.3 |
| ff_hot | 1.645 | 86.2 | 1.570 | 18.6 | 1.574 | 1.659 | 2.03 mV | 1.35 | 31.8 |
| ff_cold | 1.658 | 72.9 | 1.575 | 16.5 | 1.579 | 1.671 | 0.72 mV | 1.64 | 26.4 |

vd_gain with vd_chop draws 3.66 mA at tt, and the driver 29.99 mA (53.98 mW) in the supply bench (`signoff sim signoff/weyvcseldrive.toml supply --corner tt --samples 0 --out build/w/s`), against 10.97 mA and 67.1 mW with the twenty-unit replica. pattern16 holds with no bit error at the five corners, at 54.0 mW at tt and 45.5 to 67.6 mW over the corners, PWD 0.5 to 5.2 ps (`signoff sim signoff/weyvcseldrive.toml pattern16 imod --corner tt,ff_cold,ff_hot,ss_cold,ss_hot --samples 0 -j 4 --out build/w/p`). Start-up holds with no bit error, start_gain 1.574 (ff_hot) to 1.580 (tt) and a bias error of 0.17% at most (`signoff sim signoff/weyvcseldrive.toml startup --corner tt,ff_cold,ff_hot,ss_cold,ss_hot --samples 0 -j 2 --out build/w/st`).

Over the 30 mismatch samples the two-phase model gives (`signoff sim signoff/weyvcseldrive.toml loops --corner tt --samples 30 -j 3 --out build/w/lm` and the same at ff_cold, `--out build/w/lf`):

| | tt | ff_cold |
|---|---|---|
| unit_stage_gain | 1.611 to 1.654 | 1.626 to 1.690 |
| sigma | 0.0116 | 0.0184 |
| nominal plus or minus 3 sigma, towards the nearer limit | 1.597 | 1.713 |
| stage-gain split between the phases, sigma | 0.070 | 0.097 |
| replica_gain | 1.561 to 1.590 | 1.557 to 1.596 |
| gain_pm_deg | 79.4 to 82.5 | 68.9 to 75.0 |
| ocl_unity_khz, worse phase | 461 to 572 | 681 to 880 |

The split between the phases is the uncancelled offset that a data bench sees. Its sigma of 0.097 at ff_cold means about 2.9% of stage gain either way.

With the target of attempt 1 (28.5 units), the chop bench on 30 samples put NBPRE above the two-phase mean by 1.31 mV (sigma 0.09 mV) at tt and 0.72 mV (sigma 0.07 mV) at ff_cold. The difference is nearly the same in every sample, so the model carries the mismatch spread correctly, and only the swap loss is missing from it.

## Open points
- The data benches run in one static phase, so their stages carry the uncancelled replica offset. With the target of attempt 1, over 30 samples at ss_hot, pattern16 PWD spread 2.3 to 10.4 ps with a sigma of 1.78 ps, against 1.46 ps with the twenty-unit replica, and its mean plus three sigma was 11.8 ps (`signoff sim signoff/weyvcseldrive.toml pattern16 --corner ss_hot --samples 30 -j 7 --out build/w/p16mm`, cores extracted). With the present target the sigma is 2.21 ps and the mean plus three sigma 12.2 ps, 2.8 ps inside the 15 ps of pwd_worst_corner_3sigma (section Runs).
- Single ff_cold samples read chop_gain down to 1.560, under 1.5675. The row holds the running loop's replica gain only at the five corners, and the spread of the stage gain, which the replica gain sets, is held by chop_stage_gain_3sigma.

## Stage gain of the running loop
The chop bench also reads the stage gains of the running chopped loop. A square of +-2 mV at the stage-1 input steps every 20 ns, and the steps of stages 1 to 3 are read 1 ns before each plateau ends and summed over 20 periods. The plateaus are long against the stage poles and short against the offset loop. The row chop_stage_gain takes the geometric mean at the five corners, and chop_stage_gain_3sigma its mean plus and minus three sigma over 30 samples at ff_cold, where it sits highest, and at ss_cold, where it sits lowest.

In its first form the square started at 1.5 us, so the probe sat at -2 mV while the loops settled. The offset loop settled against it and then relaxed during the measurement window, which added to the stage-1 steps of one sign: with the phases held static, stage 1 read 1.4% above the loops bench (1.608 against 1.585), and the cause was then not found. With the square starting at 20 ns the bench reads 1.657 at tt and 1.681 at ff_cold with the target of attempt 1, against 1.6635 and 1.6876 before, and a variant with the offset loop's filter node frozen read the same, so no freeze is needed.

With the first bench and the target of attempt 1, over 30 samples (`signoff sim signoff/weyvcseldrive.toml chop --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 30 -j 5 --out build/w/chop30`):

| Corner | nominal | samples | sigma | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|---|
| tt | 1.662 | 1.636 to 1.692 | 0.0133 | 1.624 | 1.703 |
| ss_cold | 1.650 | 1.612 to 1.691 | 0.0181 | 1.598 | 1.707 |
| ss_hot | 1.649 | 1.631 to 1.670 | 0.0094 | 1.622 | 1.679 |
| ff_hot | 1.673 | 1.655 to 1.694 | 0.0093 | 1.646 | 1.702 |
| ff_cold | 1.687 | 1.645 to 1.732 | 0.0201 | 1.629 | 1.749 |

Every sample held, but at ff_cold the upper end reached 1.749 against 1.7325. The replica compresses more at ff_cold than at tt, the swaps hold the running loop about 0.012 above the two static phases, and the bench read about 0.4% high. The spread at ff_cold (0.020) is the same as with the twenty-unit replica (0.021), so it does not come from the replica.

Attempts:

| attempt | change | result | run |
|---|---|---|---|
| 1 | six-unit replica chopped at its gates and bank heads (the design above), target 28.5 units | 1.749 at ff_cold | build/w/chop30 |
| 2 | the string arms swapped instead of the bank heads, so the whole sum and the amplifier pair alternate, and the amplifier's drain currents swapped back onto x1 and y1 | the running loop held NBPRE 26 mV above the static phases at tt (chop_gain 1.78, ripple 7.5 mV). Each swap moves the drain nodes' charge between x1 and y1, which differ by the integrator's state, and that charge pump acts as an offset far larger than the one removed | build/w/c2 |
| 3 | amplifier pair of 128 um by 4 um, four times the area, against its offset | gain_phase_margin 43.5 deg at ff_cold; the gate capacitance puts a pole on the summing nodes near the crossover | build/w/a4 |
| 4 | attempt 2 with the amplifier's gates swapped and its drains swapped at the sources of two cascodes with their gates on VDD, which sit at one voltage | the static loop lost its headroom at ss_cold (replica 2.31), and the running loop ran away at every corner | build/w/c3 |
| 5 | the probe square from 20 ns, and the target a third of a unit lower: the last string piece is three units in parallel, 28 1/3 units, replica held near 1.574 | met: ff_cold 1.642 to 1.703, sigma 0.0181, mean plus three sigma 1.726; ss_cold 1.611 to 1.666, sigma 0.0161, mean minus three sigma 1.587 | build/w/mm |

Run of attempt 5: `signoff sim signoff/weyvcseldrive.toml chop --corner ff_cold,ss_cold --samples 30 -j 6 --out build/w/mm`. Its replica gain stays above 1.5675 at the five corners in the rows startup_gain (1.574 at least) and chop_gain (1.574 at least).

Also tried with attempt 5, and not kept:
- A target of 28.25 units, a quarter lower: the replica would sit near 1.568 at ss_hot, at the edge of startup_gain and chop_gain.
- An amplifier pair of 64 um by 4 um, twice the area: gain_phase_margin fell to 62.5 deg at ff_cold against 60, too thin a margin, and a 16-times-area variant showed that the amplifier gives only about 0.012 of the 0.020 sigma.
- Phase drivers four times as strong (16 um and 8 um, tapered): the running loop sat only 0.003 lower, and the NBPRE ripple rose from 1.4 to 4 mV.

## Runs
The present design:
- `signoff sim signoff/weyvcseldrive.toml loops chop --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 -j 2 --out build/w/lc`
- `signoff sim signoff/weyvcseldrive.toml loops --corner tt --samples 30 -j 3 --out build/w/lm`, and at ff_cold with `-j 2 --out build/w/lf`
- `signoff sim signoff/weyvcseldrive.toml chop --corner ff_cold,ss_cold --samples 30 -j 6 --out build/w/mm`
- `signoff sim signoff/weyvcseldrive.toml supply --corner tt --samples 0 -j 1 --out build/w/s`
- `signoff sim signoff/weyvcseldrive.toml startup --corner tt,ff_cold,ff_hot,ss_cold,ss_hot --samples 0 -j 2 --out build/w/st`
- `signoff sim signoff/weyvcseldrive.toml pattern16 imod --corner tt,ff_cold,ff_hot,ss_cold,ss_hot --samples 0 -j 4 --out build/w/p`
- `signoff sim signoff/weyvcseldrive.toml pattern16 --corner ss_hot --samples 30 -j 3 --out build/w/pm`, cores extracted: no bit error, PWD 1.6 to 10.8 ps with a sigma of 2.21 ps, pwd_worst_corner_3sigma 12.2 ps against 15 ps, power 58.0 to 62.7 mW
- the phases in the whole driver: scratch copies of the pattern16 runs of build/w/p at tt, ss_hot and ff_cold that measure phase1, phase2, q, m and a ring node (build/w/ph). The latch resolved at every one (q at 0 V at tt and ss_hot, at VDD at ff_cold), the phases stayed within 0.6 mV of the rails for the whole run, and the ring node moved by 2.4 mV at most

Attempt 1:
- `signoff sim signoff/weyvcseldrive.toml loops --corner tt,ss_cold,ss_hot,ff_hot,ff_cold -j 3 --samples 0 --out build/g/f2_loops`
- `signoff sim signoff/weyvcseldrive.toml loops --corner tt,ff_cold --samples 30 -j 3 --out build/g/f2_mm`
- `signoff sim signoff/weyvcseldrive.toml chop --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 -j 3 --out build/g/f2_chop`
- `signoff sim signoff/weyvcseldrive.toml chop --corner tt,ff_cold --samples 30 -j 3 --out build/g/f2_chop_mm`
- `signoff sim signoff/weyvcseldrive.toml supply --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 -j 3 --out build/g/f2_supply`
- `signoff sim signoff/weyvcseldrive.toml startup --corner ff_cold,ss_hot,tt -j 3 --samples 0 --out build/g/f2_start`
- `signoff sim signoff/weyvcseldrive.toml pattern16 --corner tt,ss_hot -j 2 --samples 0 --out build/g/f2_p16`
- the phases at the operating point: a scratch copy of pattern16 that saves and measures phase1, phase2, the clock and a ring node (build/g/f2_p16x)
- The 4 um input switches: `signoff sim signoff/weyvcseldrive.toml chop --corner tt --samples 0 --out build/g/c2`, against the loops run build/g/h4c.

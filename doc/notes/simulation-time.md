# Sign-off time: a balanced clock latch and the ideal coupling capacitors

## Symptom
`.ci/run` in a fresh clone of commit d3efdb8 passed but took 40.6 minutes against the 30 minutes that the specification allows for CI. `signoff run signoff/vd_out.toml` spent 525 s in its rows, and `signoff run signoff/weyvcseldrive.toml` 1706 s. In the run folders, the file times gave:

| run | time | the same bench elsewhere |
|---|---|---|
| vd_out out_block, ff_cold | 519 s, 14199 time points | 7 to 36 s, about 2100 points |
| weyvcseldrive pattern16, tt samples 4, 17, 16, 11 | 490, 337, 312, 309 s | 26 to 30 s |
| weyvcseldrive rj, ff_cold | 629 s | 15 to 17 s |
| weyvcseldrive bias_step, ff_cold | 271 s | |

## Causes
Two, both numerical, with the circuit's figures unchanged.

- out_block at ff_cold: its operating point came from source stepping, and it ended with the master latch of vd_chop balanced (m, q and the other flip-flop nodes at 0.83 to 0.89 V). The phase drivers gave clean phases and the figure was right (high_max_ma 8.620 mA), but the transient resolved the balance in hundreds of tiny steps.
- The slow pattern16 samples, rj and bias_step: their latches had resolved. A copy of pattern16 tt sample 4 that saved every node for 50 ps ran in steps near 0.1 ps, and the nodes that moved most were the input pins and the coupling nodes, by about 10 nV, followed by the body nodes of the stage-1 pair. Newton leaves the pins converged to within about 0.1 mV at RELTOL 1e-4, and an ideal 100 nF turns such an error into a current of C dV/h, which grows as the step shrinks, so the step control keeps the step short. With 1 nF coupling the same window took 159 points instead of 2943; a smaller gmin cured sample 4 but not samples 16 and 17, and trapezoidal integration halved the points only.

## Fixes
- vd_chop holds m at 0 V while a transient's operating point is solved (`.ic v(m)=0`) and keeps the nodeset on m for the other analyses. At the operating point the clock is high and the master latch closed, so m sets the whole flip-flop. The benches that start with uic begin with every node at 0 V, so the line changes nothing there. out_block at ff_cold took 34 s with the fix alone and read high_max_ma 8.62034 mA against 8.62035 mA.
- The coupling capacitors of the benches (benches/pins.inc, startup and vcsel_sequence) carry 0.1 nH in series, below a real part's inductance, which makes their current a state of its own. 0.1 nH is 0.8 ohm at 1.25 GHz against the 50 ohm source. With it, 300 ps windows of pattern16 tt samples 4, 17, 16 and 11 took 159 points each (3 s), the whole of sample 4 took 28 s, rj at ff_cold 20 s and bias_step at ff_cold 67 s. pattern16 at tt and sample 4 read rise, fall and PWD within 0.007 ps of the sign-off run, and power, pin mean and amplitude to the last digit.

Runs: copies of the run folders of that sign-off run with the two changes made by hand (scratch folders outside the project), then the whole CI in a fresh clone.

After the fixes, `.ci/run` in a fresh clone of commit 84775cb took 28 min 12 s, and of commit bbc9f04 (the same circuits and benches, with the chop bench printing chop_gain once) 27 min 17 s on 8 cores. In the second, the configurations took: iref_crossing 12 s in its rows; vd_out 17 s in its rows (525 s before) and 48 s in all its checks; vd_stage4 16 s; weyvcseldrive 1412 s in its rows (1706 s before) and 112 s in its planted faults. The rest is the venv, the tests with the gm/ID sweep, the model and the layout.

## Lesson
An ideal large capacitor on a node that Newton only converges to RELTOL is a trap for the step control. Give such a part the series inductance that it has anyway, and give every latch a state for the operating point that a transient starts from.

## Sign-off time with the split output pair

`.ci/run` in a fresh clone of commit 7462a66 passed in 77 min 9 s on 8 cores, against the 30 minutes that the specification aims at. The configurations took: iref_crossing 24 s in its rows, vd_out 44 s in its rows and 18 s in its fault, vd_stage4 17 s, and weyvcseldrive 4185 s in its rows and 207 s in its planted faults.

From the file times of the run folders, the benches of weyvcseldrive spent 33,600 s of CPU time. pattern16 took 10,457 s in 100 runs (about 105 s each), startup 3,514 s in 5 runs (657 to 767 s each, the longest single runs), chop 3,194 s in 65, vcsel_sequence 3,083 s in 10, imod 2,902 s in 95 and prbs7 2,077 s in 5.

Two things add up. The rows of the low-range pulse-width distortion add 35 pattern16 runs (30 mismatch samples at tt for the locked row pwd_low_range, five corners for pwd_low_range_corners), about 3,700 s of CPU time or about 460 s on 8 cores. The rest is the machine: on it the pattern16 deck of commit aac3899, before the output pair was split, took 87 s at tt as a single run (`signoff sim signoff/weyvcseldrive.toml pattern16 --corner tt --samples 0 --at range=0 --at mod=1`), where the sign-off run of commit bbc9f04 recorded 26 to 30 s for this deck at RANGE = 1, MOD = 7, so this machine runs these decks about three times slower than the one that gave 27 min 17 s. No bench was shortened for time, and no run of the old design's whole sign-off was made on this machine.

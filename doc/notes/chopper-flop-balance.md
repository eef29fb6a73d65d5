# Chopper clock: flip-flop balanced at the operating point

## Symptom
In the sign-off run of the chopped six-unit replica (by .ci/run in a fresh clone of commit 1eafe34, cores extracted) every row held at tt, ss_cold, ss_hot and ff_hot, but at ff_cold the whole driver settled with the gain loop at its limit: pattern16 drew 110.9 mW against 85, and the imod run at ff_cold stopped with an error. The loops bench, which drives the phases from DC sources, read a normal stage gain there. The design was taken out of the driver for a time (commit 594d36b).

## Cause
A scratch copy of pattern16 at ff_cold that saved the nodes of vd_chop showed that the operating point converged only by source stepping, and that it ended with the toggle flip-flop balanced: all its nodes (m, mb, mf, s, q, d) at 0.883 V, the `.nodeset` notwithstanding. The two phase drivers, fed from q and from its inverter, both sat near mid-rail (0.74 V), so both switch sets conducted, the replica read close to zero, and the loop drove NBPRE to its limit. The ring itself sits at its midpoint there too and does not start within a data bench (note "Chopper clock: ring midpoint against the buffer threshold"), so nothing moved the flip-flop off the balance within the 14.8 ns.

A balanced point exists in every latch of equal inverters. Source stepping ramps the supply from zero, where every node starts equal, and a symmetric latch has no reason to leave that line.

## Fix
- Both phases come from q alone, through an input inverter of the buffer's form (weak PMOS 0.42 um by 1 um, NMOS 2 um), whose threshold sits at 0.45 to 0.6 V. At a balanced q of 0.88 V it still reads a clean high. A plain inverter follows it, and phase1 comes from that node through one driver and phase2 through one more inverter and a driver. The phases are complementary at the rails whatever state the latches take, so one switch set is always on.
- The NMOS of the master latch's first inverter (xnm1) is 1 um against 0.42 um in the other, so the master latch is not symmetric and the search leaves the balance more readily. A symmetric variant with only the skewed input inverter met the fault too, but its pattern16 run at ff_cold took 8 minutes against 56 s.

With the fix, the latch resolves at ff_cold in the whole driver (q at VDD, phases within 0.6 mV of the rails, scratch copy of the pattern16 run below that measures them, build/w/ph), and pattern16 at ff_cold reads no bit error, 48.8 mW and PWD 0.5 ps, and imod at ff_cold completes (high 5.50 to 8.63 mA, low 2.76 to 4.35 mA). At the five corners pattern16 draws 45.5 to 67.6 mW with no bit error (`signoff sim signoff/weyvcseldrive.toml pattern16 imod --corner tt,ff_cold,ff_hot,ss_cold,ss_hot --samples 0 -j 4 --out build/w/p`, cores extracted).

The phase drivers keep the figures right from a balanced latch, but a transient that starts from one resolves it slowly: out_block at ff_cold in the vd_out sign-off took 519 s. vd_chop therefore also holds m at 0 V while a transient's operating point is solved (`.ic v(m)=0`), which sets the flip-flop's state there (note "Sign-off time: a balanced clock latch and the ideal coupling capacitors").

## Lesson
A clock or latch that a bench starts from the operating point needs an output that is clean even at the latch's balanced point, because a nodeset is only a start for the search, and source stepping can discard it.

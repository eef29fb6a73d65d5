# Chopper clock: ring midpoint against the buffer threshold

## Symptom
Every bench except start-up begins from ngspice's operating point, where a ring oscillator sits at its midpoint with all nodes equal. The first ring (three stages, standard PMOS switches, sourcing 10 uA and sinking 5 uA, buffer of 2 um NMOS against a 10 uA PMOS load) sat at 0.83 V at ss_cold, and the buffer output read 0.08 V there instead of a rail. With a weaker load for a lower threshold, the buffer no longer followed the running ring at ff_hot, because the three-stage ring does not swing below about 0.3 V there and the pull-up was too slow for the short low phase.

## Cause
The midpoint of a current-starved stage with the stronger source is VDD less the Vsg of its PMOS at the sink current. With the standard PMOS that is only 0.83 V at ss_cold (1.71 V supply, high |Vtp|), and an NMOS threshold sits at 0.6 to 0.7 V at the same corner, so the margin was under 0.2 V. A current-source load lowers the threshold only by decades of current, and makes the buffer slow.

## Fix
- The ring switches are LVT PMOS (2 um by 0.35 um). The midpoint moved to 1.01 V at ss_cold and 1.21 to 1.42 V at the other corners.
- The buffer is a CMOS inverter with a weak PMOS (0.42 um by 1 um) and a 2 um NMOS. Its threshold, from a DC sweep, is 0.54 V at tt, 0.58 V at ss_cold and 0.47 V at ff_hot.
- Five stages instead of three, so every node swings to both rails in oscillation.
- The toggle flip-flop takes a `.nodeset` inside vd_chop as a starting state for the operating-point search. In the whole driver the search can still end in the other state, and either is a clean phase; at ff_cold it also ended with the latches balanced, which the phase drivers now read as a clean state (note "Chopper clock: flip-flop balanced at the operating point").

At the operating point the buffer output is under 2 uV at all five corners and phase1 and phase2 are at the rails (a scratch deck outside the project, vd_chop alone on an ideal 100 uA NBREF diode, runs build/g/ct6 and build/g/ct8). From that operating point the ring stays at its midpoint for 26 to 69 ns before it grows, and the first phase change came 49 to 64 ns after the start in the same deck.

## The supply bench at ff_cold
The bench supply builds the driver from its leaves with a source per block. At ff_cold its operating point converges only by source stepping, with the ring at its midpoint (1.276 V on every node) and the phases at the rails, and the transient that follows does not advance: a 0.3 ns run had not finished after 150 s, with the chopper on the gain block's supply or on its own. With the phases on DC sources in place of vd_chop the same 3 ns run takes 40 s. The other benches at ff_cold (pattern16, imod, vcsel, prbs7, loops, startup and chop) run the same circuit to the end. The cause was not found. With the phase drivers of note "Chopper clock: flip-flop balanced at the operating point" the stall remains: `signoff sim signoff/weyvcseldrive.toml supply --corner ff_cold --samples 0 --out build/w/sf` had not finished after 8 minutes and was stopped. The supply bench therefore holds rows at tt only, the budget rows, and the supply power at every corner is held by row power_corners on pattern16. Runs: `signoff sim signoff/weyvcseldrive.toml supply --corner ff_cold --samples 0 --out build/w/supfc` (stopped by its 200 s time-out) and scratch copies of the bench in build/w.

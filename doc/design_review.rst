Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation, and a second
review of the plan added two cases. Each row below gives the failing case, its severity, what we
did about it and what covers it now. Figures are from the schematic in ``signoff run
signoff/weyvcseldrive.toml`` unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The 100 nF coupling and the slow offset loop freeze the source level at t = 0. A pattern
       that starts on ones charges the coupling to the one level, the pins then sit at 0 and
       -100 mV, and half the modulation current and about 100 ps of PWD follow.
     - high
     - Every data source starts at its differential midpoint and steps into the first bit with a
       30 ps edge (benches/make_stimulus.py). The measurement prints the mean pin differential of
       the judged window.
     - Rows input_balance_pattern16 and input_balance_prbs7 (within 2 mV, every corner; 0.42 mV
       worst). imod prints the same figure.
   * - 2
     - With fixed tails the stage gain falls to about 1.3 at ss_hot, the output pair sees about
       140 mV and switches only part of its tail, and the 8.6 mA code misses 8.0 mA.
     - high
     - vd_gain holds gm * R of a four-unit replica at 1.65 with a resistor-ratio target. The
       unit pair had to grow to three 4 um fingers before 1.65 was reachable at ss_hot (note
       stage-gain-ss-hot).
     - Row stage_gain (1.63 to 1.70 over the corners) and the imod rows at every corner
       (high-range maximum 8.09 mA worst, at ss_hot). The tail mirrors are sized 8% wide for
       their drain voltage (notes imod-hot-corners and pwd-tail-capacitance).
   * - 3
     - At the gm/ID that a 0.34 V swing needs, fT would be 20 to 22 GHz and each stage would
       close at about 3.9 GHz, too slow for the rise and fall rows.
     - medium-high
     - The gm/ID sweep (``make gmid``) gives fT of 66 GHz at gm/ID 7 and 49 GHz at gm/ID 10 for
       L = 0.15 um at tt, so fT does not limit the stages in this kit. The quoted 20 to 22 GHz
       matches L = 0.25 um. The stages run near gm/ID 10, and the sizing report estimates 6.5 to
       10 GHz per stage with loads and wiring.
     - Rise 89 ps and fall 96 ps worst over the corners. The drawn stage-4 row is not built yet.
   * - 4
     - The offset loop cannot reach a loop gain of 20 from a small current when it injects into
       the stage-1 loads, and a cell large enough to try halves the stage-1 bandwidth.
     - medium
     - The target is a loop gain of at least 5. The injection pair runs at 0.45 mA with 20 um
       of shared-drain width, and the 100 kohm, 7.2 pF filter keeps the closed-loop corner
       under 1 MHz.
     - Row ocl_loop_gain (5.70 to 10.7), row ocl_phase_margin (95 deg worst), and PWD over the
       30 mismatch samples (4.3 to 10.4 ps), met after a tail cascode removed a systematic
       output-stage part (note pwd-tail-capacitance).
   * - 5
     - 50 ohm back-terminations at 100 uA/um need at least 83 um of width, which adds about
       64 fF to each pad, over a 150 fF budget.
     - medium
     - Six parallel 15 um res_high_po units per side (93 uA/um at res low), with a pad budget of
       200 fF.
     - The sizing report prints each density. The pad reads 124 to 161 fF with the pair off and
       up to 337 fF with it on (vd_out block deck at 1 GHz), so the 200 fF budget is not met in
       the on state. Rise and fall still meet their rows.
   * - 6
     - An offset in the replica or its amplifier moves the gain of all four stages together. At
       2 sigma a 50 mV replica input would set a stage gain of 1.35, and only PWD was judged
       over mismatch.
     - high
     - The replica is sixteen units in parallel with an 80 mV input, the target is compared by a
       passive resistor sum, and the single amplifier pair is 32 um by 2 um (note
       replica-offset). The price is about 6 mA of supply current.
     - Row stage_gain_mismatch over 30 samples: 1.60 to 1.71 against 1.5675 to 1.7325. imod over
       mismatch has no row yet.
   * - 7
     - On power-up the gain loop can drive NBPRE to its rail, the tails then run in triode with a
       gain below 1.65, and the loop stays stuck at about 60 mA.
     - high
     - The NBPRE diode gets a PMOS limiter current (about twice the typical one) less what the
       error sink takes, so the tails cannot exceed that limit whatever the amplifier does.
     - Bench startup and row startup_gain: the supply and reference ramp from 0 V in 1 us and
       the replica gain settles at 1.58 to 1.64 at every corner.

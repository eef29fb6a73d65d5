Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation, and a second
review of the plan added two cases. Rows 8 to 12 come from the review of the first circuit, and
rows 13 to 17 from a review of the offset loop's error amplifier and the model fit, made by reading
them and by short loops runs at the corners, the crossings and over mismatch. Rows 18 and 22 come
from the review of the drawn cores, the model and the datasheet, and rows 19, 21, 24, 25 and 27
from that review and the review of the plan for the chip and the board, answered by the VCSEL
hookup, the supply order and the IREF pin. Row 23 is answered by the fourth attempt on
pulse-width distortion, and rows 20 and 28 by a published budget per block and the chopped
six-unit replica; the other rows of those reviews are answered by later work. Each row below gives
the failing case, its severity, what we did about it and what covers it now. Figures are from the
``signoff run signoff/weyvcseldrive.toml`` that ``.ci/run`` made in a fresh clone of commit 7dfbbda,
with vd_stage4 and vd_out extracted and the other blocks as schematics, unless another run is named.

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
     - vd_gain holds gm * R of a replica of stage-1 units at 1.65 with a resistor-ratio target. The
       unit pair had to grow to three 4 um fingers before 1.65 was reachable at ss_hot (note
       stage-gain-ss-hot).
     - Row stage_gain (1.622 to 1.657 over the five corners) and the imod rows at every corner
       (high-range maximum 8.501 mA worst, at ss_hot, cores extracted). The 8% width fit of the
       tail mirrors is gone (row 9).
   * - 3
     - At the gm/ID that a 0.34 V swing needs, fT would be 20 to 22 GHz and each stage would
       close at about 3.9 GHz, too slow for the rise and fall rows.
     - medium-high
     - The gm/ID sweep (``make gmid``) gives fT of 66 GHz at gm/ID 7 and 49 GHz at gm/ID 10 for
       L = 0.15 um at tt, so fT does not limit the stages in this kit. The quoted 20 to 22 GHz
       matches L = 0.25 um. The stages run near gm/ID 10, and the sizing report estimates 6.5 to
       10 GHz per stage with loads and wiring.
     - Rise 93.1 ps and fall 110.1 ps worst (ss_cold), cores extracted. Stage 4 now limits, and
       its drawn block row holds the off-side share of the pair (row 9).
   * - 4
     - The offset loop cannot reach a loop gain of 20 from a small current when it injects into
       the stage-1 loads, and a cell large enough to try halves the stage-1 bandwidth.
     - medium
     - The injection pair runs at 0.45 mA with 20 um of shared-drain width, so the stage-1 loads
       see about 10 fF. The loop gain comes from an error amplifier in vd_ocl ahead of the
       pair (weak inversion, a 40 um x 2 um pair, 30 kohm loads, 1 pF on each output), and the
       950 kohm, 7.2 pF filter keeps the crossover under 1 MHz (row 13).
     - Rows ocl_loop_gain (29 at ss_hot to 93 at ff_cold), ocl_phase_margin (79.4 deg worst, at
       ff_cold), ocl_corner (crossover 330 to 792 kHz) and ocl_corner_mismatch (685 to 895 kHz
       over 30 samples at ff_cold). PWD over the 30 mismatch samples at ss_hot runs from 9.1 to
       14.8 ps (row 12).
   * - 5
     - 50 ohm back-terminations at 100 uA/um need at least 83 um of width, which adds about
       64 fF to each pad, over a 150 fF budget.
     - medium
     - Six parallel 15 um res_high_po units per side (93 uA/um at res low), with a pad budget of
       200 fF.
     - The sizing report prints each density. The drawn vd_out pad reads 224 to 265 fF with its
       side of the pair off and 231 to 273 fF with it on over the five corners
       (``signoff sim signoff/vd_out.toml pad_cap``, extracted), so the 200 fF budget is not met.
       Rise and fall still meet their rows.
   * - 6
     - An offset in the replica or its amplifier moves the gain of all four stages together. At
       2 sigma a 50 mV replica input would set a stage gain of 1.35, and only PWD was judged
       over mismatch.
     - high
     - The replica is six units in parallel, chopped by an on-chip clock against its own offset
       and its load banks, with an input that is a fixed share of the stage swing. The target is
       compared by a passive resistor sum weighted 2:1, and the single amplifier pair is 64 um by
       2 um (notes replica-offset, gain-loop-mismatch, gain-loop-chopper). The replica draws
       about 3.1 mA.
     - Row stage_gain_mismatch over 30 samples at tt: 1.611 to 1.654 against 1.5675 to 1.7325,
       and chop_stage_gain_3sigma for the running chopped loop: 1.726 at ff_cold and 1.588 at
       ss_cold (sign-off run of commit bbc9f04, schematic of vd_gain). imod over mismatch: row 8.
   * - 7
     - On power-up the gain loop can drive NBPRE to its rail, the tails then run in triode with a
       gain below 1.65, and the loop stays stuck at about 60 mA.
     - high
     - The NBPRE diode gets a PMOS limiter current (about twice the typical one) less what the
       error sink takes, so the tails cannot exceed that limit whatever the amplifier does.
     - Bench startup and row startup_gain: the supply and reference ramp from 0 V in 1 us and
       the replica gain settles at 1.58 to 1.64 at every corner.
   * - 8
     - Over 30 mismatch samples at tt the modulation-current ends spread by about 3% sigma, and
       high_min, high_max and low_min crossed their limits. NBOUT reached the tail through three
       small mirrors and then about 1:93.
     - high
     - The tail copies a cascoded reference of its own unit fingers inside vd_out (24 um by
       1 um, 114.3 uA each, an LSB of two and a base of 24), with eight fingers of its own, fed
       from a 64-finger copy of the vd_bias master and a 2560 um PMOS mirror (note
       imod-sigma-reference). The span is 12 to 19 LSB, so each end sits
       about 8.6% inside its limit. Every finger is 7 um or wider, so the drawn tail and its
       reference share a model bin (notes vd_out-nbout-reference, vd_out-extracted-speed-and-bins).
     - Rows imod_high_min_mismatch, imod_high_max_mismatch, imod_low_min_mismatch and
       imod_low_max_mismatch over 30 samples at tt and at each end's tightest corner, and
       imod_high_max_sigma and imod_low_min_sigma (sigma over mean, at most 1%), extracted.
       Figures: sigma over mean 0.79% (high_max) and 0.69% (low_min) at
       tt, and every sample inside its limit (high_min at most 5.639 mA at ff_hot, high_max
       at least 8.434 mA at ss_cold, low_min at most 2.842 mA at ff_hot, low_max at least
       4.265 mA at ss_cold). The sizing report puts the design sigma at 0.89%, most of it the
       21 um2 master of vd_bias.
   * - 9
     - Stage 4 swung 0.26 V at the slow corners against the 0.40 V for which the output pair
       was sized, and the off side kept 5.5% of the tail at ss_hot.
     - high
     - Stage 4 limits with its own 880 ohm load units, the pair is 240 um on OUTP and 200 um on
       OUTN at L = 0.18, and the 8% width fit of the tail mirrors is gone (notes
       vd_stage4-limiting, vd_out-crossover-pwd, pwd-ss-hot-mismatch).
     - Row off_share at every corner (at most 1%; 0.40 to 0.91% with nominal devices. The
       imod samples do not print the share, so no row holds it over mismatch) and the vd_stage4 block
       row stage4_off_share in signoff/vd_stage4.toml, both extracted.
   * - 10
     - At ff_cold the gain loop had 16.8 deg of phase margin and the stages ran at 1.744 while
       the replica read 1.626.
     - high
     - The reference string is fed from a copy of the unit tail, so the replica input is a
       fixed share of the stage swing; a steered pair drives the NBPRE diode, and one 6.7 pF
       capacitor compensates the loop (notes gain-loop-fast-cold, vd_gain-replica-tracking,
       gain-loop-mismatch). Stage 4 now has its own ratio, so stage_gain is the geometric mean
       of stages 1 to 3.
     - Rows gain_phase_margin and stage_gain at all five corners and stage_gain_mismatch over
       30 samples (72.3 deg worst, at ff_cold; stage gain 1.622 to 1.657, and
       1.600 to 1.667 over mismatch).
   * - 11
     - The self-biased master of vd_bias was shown to start only through the replica gain after
       a supply ramp.
     - medium
     - The startup bench now runs the 16-bit pattern 1 us after a 1 us supply and reference
       ramp from 0 V and reads IBIAS before it. A new bench steps IREF by 10%.
     - Rows startup, startup_bias and startup_gain at every corner, and the project rows
       bias_master_overshoot and bias_master_settle (0 bit errors, bias error 0.32% worst,
       settling 137 to 182 ns with no overshoot).
   * - 12
     - Stale texts (replica size and current, pair and mirror comments in vd_out, the pad
       capacitance missing from the README), and PWD and the bias error judged over mismatch
       at tt only.
     - medium
     - Rows 2 and 6 of this table and the vd_out comments were corrected, and the README states
       the pad capacitance of the drawn vd_out.
     - Rows pwd_worst_corner (30 samples at ss_hot) and bias_error_mismatch (30 samples at tt
       and ff_cold), cores extracted. With the error amplifier in the offset loop, PWD at
       ss_hot spreads 9.1 to 14.8 ps and pwd_worst_corner holds. Its mean plus three sigma is
       16.3 ps after three attempts. The fourth attempt widened the OUTP device of the output
       pair by 20% against the tail-node dip at each crossover (note pwd-ss-hot-mismatch), and
       ``signoff sim signoff/weyvcseldrive.toml pattern16 --corner ss_hot --samples 30`` then
       gave 2.7 to 9.0 ps and a mean plus three sigma of 10.2 ps, so pwd_worst_corner_3sigma
       holds. The bias error reaches 1.96% (ff_cold).
   * - 13
     - With the 825 kohm filter the offset loop crossed over at 0.91 MHz at ff_cold, and three
       of eight mismatch seeds there gave 0.99 to 1.03 MHz, over the 1 MHz corner of the plan.
       The error-amplifier tail, one 2 um finger, spread by 5.7% sigma.
     - medium
     - The filter resistors are 950 kohm per side. The crossover is the corner that the rows
       judge, at every corner and over mismatch at ff_cold, the corner with the most loop gain.
     - Rows ocl_corner (330 to 792 kHz) and ocl_corner_mismatch (685 to 895 kHz over 30 samples
       at ff_cold). doc/crossings.md: at most 737 kHz at the crossings.
   * - 14
     - The error amplifier's output pole (30 kohm and 1 pF, about 5.3 MHz) sat 5.8 times above
       the crossover, and the data path peaked by 15% near 2.8 MHz at ff_cold.
     - low
     - The larger filter lowers the crossover by 13%, and the peak falls to 13.6% at 2.6 MHz.
       Stage 4 limits, so the peak moves the drive of the output pair only below its limiting
       level, and no row is affected.
     - Not covered by a row. The phase margin rows (79.4 deg worst) do not show the peak. The
       13.6% is the stage-4 over pin response of the loops deck at ff_cold with both loops
       closed, from 1 kHz to 1 GHz, with the 950 kohm filter.
   * - 15
     - The error amplifier runs at 16.1 to 19.0 uA in its tail, not the 20 uA of its comments,
       for a gain near 5.4 rather than 6.
     - low
     - Comments corrected. The loop gains were simulated, so no figure changes.
     - vd_ocl comments; row ocl_loop_gain.
   * - 16
     - The PWD figures in the notes were made with the 440 kohm filter, and the 825 kohm
       resistors put about 35 fF of poly capacitance on each stage-4 output (ss_hot pattern16:
       rise 84.4 ps and PWD 11.6 ps, against 83.0 ps and 11.7 ps with a 100 kohm length). The
       950 kohm length adds about 15% more.
     - low
     - The whole sign-off run above measures PWD with the committed filter. When vd_ocl is drawn
       the resistor should start with a short segment beside stage 4.
     - Rows pwd, pwd_worst_corner and pwd_worst_corner_3sigma in the run above.
   * - 17
     - The model bench ran three ngspice runs at once while signoff counts it as one job.
     - low
     - model/fit.py runs one simulation at a time.
     - The bench model (103 s at tt in the run above).
   * - 18
     - The drawn cores carried their currents on wires far narrower than the kit allows: the
       pair drains on 0.8 um of met2, the tail and stack out to 0.6 um met3 trunks at the edge,
       and VSS through the 0.41 um met1 of the guard ring. Extracted with resistance, the output
       tail at RANGE = 1, MOD = 7 read 5.40, 4.88 and 4.54 mA at tt, ss_cold and ss_hot against
       8.65, 8.59 and 8.59 mA with capacitance only.
     - high
     - Both cores were rewired around their current (notes wiring-current and
       resistance-extraction-terminals): VSS, tail and stack in met3 planes fed by via stacks
       along every source strip, VSS of the mod switches and their reference in one plane with a
       met4 plane over it, each mirror unit strapped to its own switch, each range unit to its
       mirror bus, output planes under the back-terminations and the stage-4 loads, and VDD on a
       bar along the top edge. OUTP and OUTN are mirror images, and their planes are the pins.
       Every current path is within the kit's average and RMS limits at 8.7 mA of tail. The wider
       wiring puts each vd_out pad at 276 to 321 fF (side on) and 268 to 308 fF (side off) over
       the five corners, 76 to 121 fF over the 200 fF budget. Since the OUTP device grew (row 23)
       OUTP reads 299 to 346 fF on and 268 to 308 fF off.
     - tests/test_wiring.py on the table that ``make layout`` prints. doc/resistance.md
       (``make resistance``, tt, ss_cold, ss_hot): the output tail at the four range ends reads
       0.76 to 1.18% low with resistance on the drawing with VTERM and its clamp, and the stage-4
       tail 2.7 to 3.2% low. The figures over 1% stand in signoff/pending after three attempts. Pad capacitance from
       ``signoff sim signoff/vd_out.toml pad_cap`` at the five corners.
   * - 19
     - Every bench drove a 50 ohm resistor to VDD as the laser, and the datasheet tied the anode to
       VDD. A VCSEL needs about 2.3 V at 11 mA, so its anode sits well above VDD, and then the
       back-terminations to VDD carried DC that the laser should have carried: with a VCSEL
       equivalent on a 3.3 V anode the laser got a mean of 3.86 mA at tt against 7 mA of bias and
       8.6 mA switched.
     - high
     - The back-terminations return to their own pin, VTERM, with four 3.2 pF MIM units to VSS
       drawn in vd_out above the VTERM bar, so no bond wire lies in their AC path. The benches of
       the specification's rows tie VTERM to VDD. With a VCSEL, VTERM is left open and OUTN drives
       a dummy laser with a resistor bypassed by 10 nF that matches the pad levels (note
       vcsel-hookup). The laser then carries BIAS + IMOD / 2 within 1.1% at every corner, and its
       swing is within 6.3% of its share except at ff_cold (sign-off run of commit b80e89f).
     - Bench vcsel at every corner: rows vcsel_mean and vcsel_swing on a 3.3 V anode, and the same
       two rows with the anode at 3.6 V. vcsel_swing misses at ff_cold at 3.3 V, where the OUTP
       one level is 0.78 V, and stands in signoff/pending with its three attempts.
   * - 20
     - The gain replica draws about 10.4 mA (19 mW, 28% of the 67.1 mW at tt), more than the four
       data stages together, and supply power reaches 88 mW at ff_hot. The unit-tail comments
       said 0.7 mA where the stages run near 0.51 mA at tt.
     - medium-high
     - A current budget per block at tt that sums to 30.5 mA is published (README, section Supply
       current) and held by a row per block, and the unit-tail comments give 0.51 mA at tt. The
       replica is six unit stages chopped by an on-chip clock (vd_chop) instead of twenty, and
       vd_gain with its clock draws 3.66 mA at tt. A first sign-off run of that design (commit
       1eafe34) failed the whole driver at ff_cold: the toggle flip-flop of the clock settled
       balanced at the operating point and both switch sets conducted. Both phases now come from
       one latch output through an inverter with a low threshold (notes gain-loop-chopper,
       chopper-flop-balance, chopper-output-switch, chopper-ring-midpoint).
     - Rows budget_* in the supply bench at tt (29.99 mA, 53.98 mW), power_typical (54.0 mW at
       tt) and power_corners (45.5 to 67.6 mW, highest at ff_hot) on pattern16, in the
       ``signoff run signoff/weyvcseldrive.toml`` that ``.ci/run`` made in a fresh clone of commit
       bbc9f04.
   * - 21
     - The IREF pin sat at 1.24 V at tt and 1.31 V at ss_cold, on the cascode gate of a
       resistor-biased master. A wide-swing cascoded PMOS reference at 1.71 V then left its own
       devices out of saturation, and the bias missed 6% at ss_cold (6.6%) and at ss, 85 C, res
       high (11.4%).
     - medium-high
     - IREF now enters vd_bias at the mirror gate with the master cascode inside the diode loop,
       and a PMOS copy returns 1/7 of IREF through 33 kohm to set the cascode gate 0.47 V above the
       pin (note iref-pin-voltage). The pin sits at 0.76 to 0.83 V over the corners and crossings.
       The datasheet gives the pin voltage and the compliance that a source needs.
     - Rows iref_pin and bias_error_pmos_source (benches ibias and ibias_pmos, IREF from a
       wide-swing cascoded PMOS mirror of 20 um by 1 um devices at VDD) at every corner, and the
       same two rows at ss_hot_reshigh in signoff/iref_crossing.toml.
   * - 22
     - pad_cap forced half of the 914.3 uA NBOUT reference. imod, imod_codes, out_block and
       stage4_block took their figures 1.5 to 3.5 ns into the run with no check that the
       operating point was found. No layout held the wire from stage 4 to the output pair.
     - low-medium
     - pad_cap takes NBOUT from a vd_bias with 100 uA of IREF, and its stage-4 drive levels are
       the settled ones of imod at tt. The four benches compare IREF, NBPRE and NBOUT (and the
       cascode bias of vd_out in the block benches) between their two steady data windows and
       stop on a drift over 0.05 mV or 1.5 mV. A deliberate wrong start (``uic``, or NBPRE, NBOUT
       or VCAS 10 to 50 mV off) stopped each of them in scratch copies. The wire from stage 4 to
       the output pair is drawn when the macro is assembled.
     - The benches themselves: runs of each at tt before and after the guard gave the same figures, and the largest
       settled drift over the five corners was 0.50 mV (NBOUT, imod, ss_hot). The inter-block
       wire has no cover until the assembled macro's LVS.
   * - 23
     - pwd_worst_corner_3sigma read 16.3 ps at ss_hot on the sign-off draw and 14.6 ps on another,
       so the row passed or failed with the draw. The output stage contributed a systematic
       11.6 ps at ss_hot.
     - medium
     - The tail node dips at each crossover and lags the stage-4 crossing, so the OUTP device
       carried less than half the tail at the crossing (note pwd-ss-hot-mismatch, attempt 4). The
       OUTP device of each output pair is now a third wider than the OUTN device (16 fingers against
       12), a fixed crossing offset that acts after the offset loop's sense point, so it does not
       move with the data's transition density. Stage-4 loads of 880 ohm win back the off-side
       share.
     - Row pwd_worst_corner_3sigma: 6.5 ps at ss_hot (samples 0.27 to 6.65 ps, sigma 1.43 ps, in
       the sign-off run of commit 7462a66, cores extracted), with pwd_worst_corner and the locked
       pwd row in the same run.
   * - 24
     - With the laser anode on its own 3.3 V supply and VDD at 0 V, nothing holds the pads. OUTP,
       OUTN and IBIAS float to 2.18 to 2.36 V with the gates of the output pair and of
       xcascode_pin at 0 V, and a later supply ramp starts from that state.
     - high
     - xclamp_vterm in vd_out, a pfet of 200 / 0.15 um in 40 fingers from VTERM to VDD with its
       gate and n-well on VDD, drawn between the VTERM bar and its decoupling for the 15 mA that it
       carries at a 3.7 V anode. It holds VTERM about 1 V above VDD when VDD is down, so the
       back-terminations pull the pads to 1.25 to 1.5 V and the laser carries 5.0 to 11.4 mA. It is
       off in operation (0.78 uA at ff_hot) and inert with VTERM tied to VDD. The supply order and
       the anode window are in the datasheet's application section and note power-sequencing.
     - Rows sequence_* on the vcsel_sequence bench (anode only, supply ramp, no IREF, at 3.3 and
       3.7 V of anode, every corner) and vterm_clamp_leakage.
   * - 25
     - The back-termination shunts the laser at the data rate whatever its DC return, so the laser
       receives about 0.43 of the switched current, and no row defined what the laser itself
       should receive.
     - high
     - The vcsel bench holds the laser's mean within 6% of BIAS + IMOD / 2 and its one-minus-zero
       swing within 10% of IMOD * Rback / (Rback + Zlaser), with the programmed IMOD, the corner's
       Rback read from one back-termination unit in the bench, and the laser's series resistance
       plus n Vt / I. The datasheet's application section gives the split, the zero-level offset
       (1 - share) * IMOD / 2 and the time the laser takes to follow a BIAS change (2 us to 1%).
     - Rows vcsel_mean, vcsel_swing, vcsel_mean_window and vcsel_swing_window; hookup/bias_follow.sp
       outside CI.
   * - 27
     - The IREF repair was asked for at the five corners, but the review's worst case, ss at
       1.71 V and 85 C with high passives, is neither a corner nor a crossing.
     - medium-high
     - The crossing ss_hot_reshigh joins crossings/corners.toml and make crossings, and a small
       configuration that CI runs, signoff/iref_crossing.toml, holds the pin voltage and the bias
       error from the PMOS reference there. With the new master the pin sits highest at
       ss_cold_reslow (0.83 V), and the crossing reads 0.80 V and 0.87%.
     - signoff/iref_crossing.toml (SIGNOFF PASS in CI); doc/crossings.md.
   * - 28
     - A 50 mW limit at tt would leave about 0.9 mA for the whole gain loop, a bias without a
       replica would remove the loop that gain_phase_margin and startup_gain measure, and
       re-deriving the stage-gain window would move a met row's limit.
     - medium-high
     - The power row is 55 mW at tt with a published budget, the gain loop stays, and no row's
       limit moved. The budget is met (row 20).
     - Rows power_typical, power_corners and budget_*; gain_phase_margin and startup_gain for
       the gain loop.
   * - 29
     - At RANGE = 0, MOD = 1 the pair sized for 8.7 mA gave 23 ps of PWD at tt (commit aac3899).
     - high
     - One pair and cascode per range copy, OUTP 1.33 times OUTN (note pwd-low-range).
     - Rows pwd_low_range, pwd_low_range_corners and pwd_low_range_3sigma.

Design review
=============

The plan was reviewed before design by reviewers who had only the requirements and the plan.
The table keeps each failing case they showed, its severity, the fix now in the design, and the
bench or test that covers it. Cases 17 and 18 came from a second reading of the plan, cases 19 to 27 from a review of the
first cut's netlists and sign-off logs, and cases 28 to 30 from a review of release 1 with held-out runs. A case marked open is on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Folding nodes unbalanced at the rails: with the n pair at 4 Ib the top node is 50 uA short per
       side, so the common-mode loop saturates and the outputs rail.
     - breaks function
     - Tracking sources of 2 Ib per side, so both cascode branches carry I0 + x Ib/2 everywhere.
       Loop 1 covers the rest.
     - function bench at 0, VDDA/2 and VDDA, which prints the four branch currents
   * - 2
     - A common-mode break at the summing nodes leaves the CMFB loop closed and never crosses 0 dB.
     - binding row judged wrongly
     - Each CMFB loop is broken at its error amplifier output with the differential loop closed.
       No crossing prints no figure.
     - loop bench, pm_cm
   * - 3
     - Summing-node pole (gate load against Rin parallel Rf) missed by a one-sided break.
     - pm_diff passed falsely
     - Double injection at the summing nodes with the gate load in place, Cf across each Rf.
     - loop bench, pm_diff
   * - 4
     - Class-A driver starved by the network's DC current at the rails.
     - settling, pm_diff and THD at the rails
     - Loop 2 moves the output loads by the network current, loop 1 holds the first-stage outputs
       at the driver replica.
     - function bench driver currents, loop and settle benches at the rails
   * - 5
     - Loaded unity-gain frequency below 30 MHz at ss_3v0_105c.
     - breaks ugb and ugb_spread
     - gm_in near 0.66 mS, Cc 2.0 pF, output pole above 2.5 times the UGB.
     - loop bench at every corner
   * - 6
     - Noise over 25 nV/rtHz at the rails with load gm of 1.6 gm_in and thin resistors.
     - breaks noise
     - 400 um2 input devices, degenerated loads, rppd units 4 um wide.
     - noise bench at three common modes
   * - 7
     - No headroom for both pairs at ss_3v0_m40c, and the two switches form a positive loop.
     - breaks function, latch risk
     - Single long-L tails, p pair bulk on its source, replica switch references, 9 x y below 0.5.
     - loop bench prints the switch loop gain at every step, startup final-state check
   * - 8
     - Slewing limited to 40 uA by the cascode branch.
     - settling margin
     - I0 = 60 uA, Cc 2 pF.
     - settle bench, both directions, three common modes
   * - 9
     - Start-up and function judged against the wrong reference (latched state, gain at the source).
     - false pass and false fail
     - Final-state checks, gain from the pin voltages.
     - startup and function benches
   * - 10
     - Trim search accepts stale, failed or implausible readings.
     - headline row met on paper
     - Every reading tagged with the code the circuit saw, its output common mode and status.
       Stale, repeated, fallback and out-of-range readings raise.
     - tests/test_trim.py, trim bench
   * - 11
     - CI time dominated by command benches.
     - CI time
     - Trim by operating points in one ngspice session per sample, fixed tmax in settle and thd. The
       model bench fits each sample from one operating point and one perturbation sweep, about 22 s
       a sample.
     - CI wall time in the README
   * - 12
     - Post-trim drift near the stretch limit.
     - stretch row only
     - Small pre-trim offset from 400 um2 pairs.
     - trim bench, drift_uv_per_c
   * - 13
     - Load noise too high at the rails with the first-stage outputs at the driver's VGS.
     - breaks noise
     - A source follower per side, so each stack keeps about 1 V of degeneration. Rin and Rf at
       2 and 4 kOhm.
     - noise bench
   * - 14
     - The model misses the degeneration resistors' mismatch.
     - breaks model_offset
     - Degeneration resistors at 300 um2 or more. The model reads every rppd segment's drawn sheet,
       width and length deviations and weights each chain by its transresistance.
     - model bench, model_offset
   * - 15
     - Switch loop regenerates at ss_3v0_m40c with strong-inversion switches.
     - breaks function at ss_3v0_m40c
     - Weak-inversion switches and tails of at most 0.2 V.
     - sweep bench, switch_loop_gain at every corner
   * - 16
     - Switch-reference replicas cost 220 uA.
     - supply margin
     - Replicas at one eleventh of the tail current.
     - supply bench
   * - 17
     - A common-mode rise in a switch transition pulls current from the first stage through the
       switch and the 1:3 mirror before the lagging tracking source cancels it, so both outputs
       can oscillate together. Transients ran only at 0, VDDA/2 and VDDA.
     - breaks function in the transitions
     - Held. Both outputs swung from 0.05 to 3.2 V at source common mode 2.2 to 2.6 V. The tail
       outputs of both steering mirrors now take their gates through a lag that matches the
       tracking path, so the extra tail current and its cancellation arrive together.
     - transition bench, own row transition_pulse: a 100 mV common-mode pulse at the midpoint of
       each transition must leave under 1 mV of output common-mode swing
   * - 18
     - Mismatch in the tracking chain can exhaust loop 1 at the rails, while every mismatch row
       runs at VDDA/2.
     - breaks output_cm and driver current at the rails
     - Held. Even without mismatch the tracking sources missed their ratio at the rails, and with
       mismatch the drivers spread from 234 to 625 uA. The tracking outputs are calibrated for
       channel-length modulation, and loop 1 has four times its DC gain through slow sinks behind
       a low-pass.
     - rails bench, own rows rails_output_cm, rails_driver_least and rails_driver_most on 30
       mismatch samples at source common mode 0 and VDDA
   * - 19
     - Top PMOS cascodes out of saturation at 3.0 V: 0.9 V of top degeneration and a fixed cascode
       gate left 0.1 V of VSD at ss_3v0_105c.
     - breaks dc_gain and function at ss_3v0_105c
     - Held (gain 1.939). Top degeneration 0.55 V, cascode gate from a replica of the top stack,
       wider cascodes and followers. See the design note on the top stack.
     - function bench, own row saturation_margin (at least 100 mV on every stack device and driver
       at every corner)
   * - 20
     - The switch loop has a second stable state with both switches on.
     - breaks function, startup and the loop rows at two corners
     - Held (both switches near 700 uA at ss_3v0_m40c). Cross lockout: each switch draws one mirror
       unit of its current from the other switch's reference, so one switch conducting holds the
       other off.
     - loop bench, own row switch_loop_gain (9 x y at most 0.5, swept up and down); startup and
       transition benches refuse a switch over 1.1 times its tail and both switches over 5 uA
   * - 21
     - Bottom sinks of loop 1 degenerated by 0.32 V only; noise 26.1 nV/rtHz at ss_3v0_105c.
     - breaks noise at ss_3v0_105c
     - Loop 1 sinks at 0.66 V of degeneration, bottom tracking outputs at four times the area
       against their flicker. The full 0.9 V did not fit the 3.0 V stack.
     - noise bench at three common modes, shares by group in its log
   * - 22
     - Start-up and transition benches accept a wrong state.
     - false pass of startup and transition_pulse
     - Final switch and tail currents checked, IREF-early and IREF-late final states compared, an
       idle window of 2 us with steps under 1 ns.
     - startup and transition benches
   * - 23
     - Failed measurements dropped or stale.
     - a row passes on fewer points than it names
     - Every per-step result preset to an impossible value, the bench void if one survives, the
       state re-read after every analysis.
     - tests/test_fallback.py (missing, garbled and void cases), every bench
   * - 24
     - Operating points fall back at ff_3v6_m40c.
     - no figure at ff_3v6_m40c
     - The cause was the benches' fixed tt nodesets, with the first-stage outputs guessed at
       VDDA/2. Every bench now sets its nodesets from a levels transient at its own corner and
       common mode, and the trim script at each temperature. See the design note on cold-corner
       operating points.
     - loop, sweep, noise, settle and DAC benches and the trim bench at every corner; the fallback
       post script voids any run that fell back; tests/test_trim.py on missing and garbled levels
   * - 25
     - The loop bench holds 5.8 GB at one corner.
     - CI fails or swaps
     - Only the nodes read are saved, each plot destroyed once read.
     - peak memory of the largest run in the README
   * - 26
     - The n-side steering mirror is 1:2.6.
     - departs from the specification's technique
     - Both steering mirrors at 1:3, with the top tracking source at 9.85 leg units.
     - loop bench, ugb_spread at every corner
   * - 27
     - Two rows with under 2 % margin at tt.
     - any shift misses them
     - Open in part. What limits each row is in the design notes and the README's results table.
     - loop and supply benches
   * - 28
     - The NMOS cascode gate follows the rppd corner and the first-stage outputs do not. At fast
       devices, wcs passives and 105 C the cascodes leave saturation.
     - breaks saturation_margin and dc_gain at a corner the ranges allow
     - Open in part. VCN is a cascode unit over a tap of a copy of loop 1's replica level, and
       dc_gain holds there. The saturation margin reads 40.0 and 27.2 mV at 3.0 and 3.6 V after three
       recorded attempts, because the cascodes and the bottom tracking outputs share too little room
       (design note on the cascode gate at the hot crossing).
     - signoff/crossing.toml (function and loop benches, own rows saturation_margin and dc_gain) in
       CI; make crossings at fourteen crossings
   * - 29
     - The model's offset is fitted from each seed's own operating point, so it agrees with the
       transistors by construction.
     - false pass of model_offset
     - Sensitivities fitted once per corner from the nominal macro, applied to each seed's drawn
       deviations alone. The seed's transistor offset is read apart.
     - model bench, model_offset and the stretch row model_offset_rails on 30 samples; the test in
       tests/test_model.py in which a swapped device moves the transistors' offset and not the
       model's
   * - 30
     - The crossings record claimed every row met while only the function bench ran there.
     - a documented claim stronger than what ran
     - make crossings runs the function, loop, noise and settle benches and each drawn block's bench
       at fourteen crossings, and doc/crossings.rst lists what ran and what missed.
     - doc/crossings.rst and its make target

The same review saw the trimmed offset move by up to 2 mV from VDDA/2 to the rails, through the
network's ratio mismatch and the input pairs' hand-over. The network's units are now 16 times the
area, and the own row offset_trimmed_rails holds the trimmed offset at source common mode 0 and VDDA
on 30 samples at tt (trim bench).

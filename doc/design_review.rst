Design review
=============

The plan was reviewed before design by reading the requirements and the plan and working cases by
hand. Eleven distinct findings came back, and a second reading of the plan added two more cases
(R1 and R2 below). A review of the first landed circuit and a third reading of the revised plan
added rows 12 to 23, a review of the drawn canceller with an RC extraction rows 24 to 27, and a
reading of the documents row 28. This
table keeps the result. "Covered by" names the bench or test that shows the
fix; where that bench is not built yet, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The half-LSB element dumped with the trial's sign tests m + 1/2, so the search ends one
       code short (residue up to 3/2 LSB)
     - blocks cancel
     - The Cu/2 element has its own crossbar wired the other way (``spice/canceller.spice``), so a
       trial at m tests m - 1/2
     - FSM bench ``fsm`` (leak swept over +-32 LSB in 0.1 LSB steps, both signs, residue at most
       1/2 LSB); ``closed_loop`` at tt (43.2 dB)
   * - 2
     - The leak current was taken as rms (0.3 mA) rather than the aligned-phase 0.41 mA, so the
       canceller reached only 0.77 A_FR
     - blocks full-range cancellation
     - Canceller sized on the aligned-phase current that reaches the node (0.41 mA per path times the
       share k = 0.4): Rx 138 ohm, Cs 3.6 pF, Cu 115 fF
     - ``codemap`` prints ``full_scale_afr`` at every corner
   * - 3
     - A track-and-hold canceller's full scale follows Cu x R_poly, which the corners move
       together (x1.31 at ss_cold)
     - blocks code_step and full range
     - Charge-sampling canceller: Cs integrates the replica's current through poly Rx for the
       whole window
     - ``codemap`` at every corner; the calibrate bench is not built yet
   * - 4
     - A_FR and the code map taken at full level overload the TIA at 1.62 V
     - blocks code_monotonic
     - A_FR and the map are taken 10 dB low and scaled
     - ``codemap`` takes the map and A_FR 10 dB low; ``closed_loop`` prints ``zero_scaling_db``, the full-level code-zero vector against the scaled one
   * - 5
     - The frozen-phase NF estimate cannot see the canceller's sampled noise, so the row could
       never fail
     - risks nf_rise
     - The noise bench adds the charge-sampled Rx and port noise on Cs to the frozen-phase result
     - ``noise`` prints ``nf_rise_frozen_db`` and ``nf_rise_sampled_db``
   * - 6
     - The sampler's lag drifts from the receive path's lag over the corners
     - risks iq_rotation
     - Charge sampling centred on the receive window; the replica port carries 120 fF so that
       its capacitance matches the RF port's
     - ``codemap`` prints ``rotation_deg`` at every corner: 1.89, 2.75 and 0.63 degrees (tt,
       ss_cold, ff_hot) on the drawn canceller's extraction in the CI run of e86e002
   * - 7
     - A full code staircase at every corner costs about 170 CPU-minutes a corner
     - blocks the 30 minute CI
     - Bit vectors, signs and four carries at each corner; the staircase becomes a make target
     - CPU cost recorded in ``doc/ci_time.rst``
   * - 8
     - Comparator and TIA offsets were left out of the cancellation budget
     - risks cancel and yield
     - TIA input pair of 500 um2 a side, comparator pair 30/0.8 um (2.2 mV sigma measured)
     - ``comparator`` (30 samples, 2.21 mV at tt and 2.18 mV at ss_cold); ``tia_offset`` and
       ``weights`` print one sample's offsets and bank weights for the mismatch bench, which is
       not built yet
   * - 9
     - The replica's phase against clk2x drifts by more than a period over the corners
     - blocks cancellation for a radio referred to clk2x
     - lo_gen exports lo_tx, a copy of the lo0 path with a dummy load equal to lo0's switch gates;
       the transmitter is phased against the centre of the loaded lo_tx pulse; the FSM has a
       multi-pass mode
     - ``closed_loop`` prints ``lotx_offset_deg``; ``fsm`` runs one to three passes against axis
       misalignments up to 20 degrees
   * - 10
     - Calibration with the transmitter off saturates both codes
     - minor
     - Both codes saturated is a failed calibration: codes parked at zero, fail raised
     - FSM bench (three transmitter-off cases)
   * - 11
     - An on-chip replica termination returns 8.9 mA at f_LO into vref
     - risks iq_rotation
     - No on-chip termination; the port is biased at vref through 20 kohm, terminated off chip
     - ``closed_loop`` prints ``vref_ripple_mv``
   * - R1
     - Every bench aligned the replica to lo0 at the switches, so no row saw a skew between lo_tx
       and lo0 (100 ps is 14.4 degrees and leaves 14.5 dB)
     - blocks cancellation in the radio
     - The transmitter is phased against the centre of the loaded lo_tx pulse; lo_tx is a copy of
       the lo0 chain with a matched dummy load
     - ``closed_loop`` and ``lo_gen`` print ``lotx_offset_deg`` at every corner; ``codemap`` prints
       ``lo_axis_angle_deg``
   * - R2
     - The summing node offers only Cf and the OTA gates to the bank's charge, so a 0.6 ns dump
       transfers about 1/1.7 of it at code 31 and the canceller is not linear
     - blocks code_step and cancel
     - A 40 pF reservoir MIM on each summing node (more than ten full banks); the OTA's
       gain-bandwidth is budgeted for it (two-stage, about 700 MHz unity gain)
     - ``tia`` bench, which carries the reservoir and a 350 ohm switched-capacitor load; ``codemap``
       at every corner
   * - 12
     - lo_tx's rising edge plus T/8 lay 5.5 degrees (tt) to 13.4 degrees (ss_cold) past lo0's window
       centre, because the drivers' pull-up was weak on purpose; a single pass leaves 16 to 19 dB at
       ss_cold
     - blocks the closed loop at every corner
     - The transmitter is phased against the centre of the lo_tx pulse (mean of the phases at its
       two half-supply crossings); the drivers get matched edges and the non-overlap comes from the
       gating; the FSM has the multi-pass mode
     - ``lo_gen`` prints ``lotx_offset_deg`` at every corner; ``closed_loop`` prints it again from
       the whole run; ``codemap`` prints ``lo_axis_angle_deg``
   * - 13
     - The canceller compresses (7.8% at tt, 11.8% at ss_cold at full code), so the map is not a sum
       of bit vectors
     - blocks codemap as planned
     - Sign switches in each unit, scaled with it; the map and the stand-in use the fitted law
       v(n) = g n / (1 + c n), checked against every measured code
     - ``codemap`` prints ``compression_pct`` and ``fit_error_pct`` at every corner
   * - 14
     - The LO windows were 559 ps (tt) and 444 ps (ss_cold) against 625 ps, which drove the S11 miss
       and left the gain at 20.0 dB
     - blocks s11, risks gain
     - Matched edges in every driver stage; windows of at least 0.9 T/4 at ss_cold
     - ``lo_gen`` prints ``window_min_ratio``; ``rf`` at every corner
   * - 15
     - The offset budget was two to three times too small, and matched devices drawn with ``m=``
       shared one mismatch draw
     - risks cancel and mismatch_yield
     - Matched devices in the TIA and vref_gen set ``mult`` equal to ``m``; the offset budget uses the
       real DC noise gain
     - ``tia_offset`` with 30 samples at ss_cold: 0.98 mV input-referred at code 0 (noise gain
       9.1), 0.90 mV at full code (19.8), over the 0.25 mV budget and listed in
       ``signoff/pending``; the README's offset table gives the budget with the measured gains
   * - 16
     - The tia bench carried the old k = 1/4 network, the ports returned to an ideal copy of vref,
       and the closed loop ran at tt only
     - risks tia_pm_diff, s11 and every cancellation row
     - The tia bench carries Rser, Rsh, Cbb, a held switch and the port path's 4.28 (Rs + Ron); the
       ports are coupled by 100 pF that the operating point leaves at their settled voltage; the
       closed loop runs at every corner
     - ``tia``, ``rf`` and ``closed_loop`` at every corner
   * - 17
     - Whole-circuit runs from a supply ramp did not fit the CI (73 CPU-minutes for one closed loop)
     - blocks the 60-minute CI
     - ``startup`` alone ramps the supply; every other bench starts from an operating point that
       it checks at time zero; clk_cal = f_LO/4 with each trial settled for the size of its own
       step; a smooth clk2x and a held lo_tx phase in the benches; codemap and cancel leave out the
       comparators and the FSM
     - ``doc/ci_time.rst``
   * - 18
     - A replica termination at the pin would pull about 1.5 mA from vref through the samplers'
       resets
     - blocks every bench that runs the LO
     - The termination sits on the source side of the coupling capacitor in every bench
     - ``startup`` and ``closed_loop`` print vref's mean with the LO running
   * - 19
     - The compression cannot be brought under 3%: a full bank dumping into about 42 pF keeps 7.8%
       of its charge
     - risks code_step
     - Compression budget 8% at full code, fitted as a law; no unit reset; full scale inside 0.95 to
       1.08 A_FR
     - ``codemap`` prints ``compression_pct``, ``full_scale_afr`` and ``max_step_pct``
   * - 20
     - A later pass that takes the sign at the code already in place can park both codes at zero
       for leaks at 135 and 315 degrees
     - blocks the closed loop with more than one pass
     - Every axis search in every pass starts from magnitude zero with the half element off
     - ``fsm`` (leaks at 130 to 140 and 310 to 320 degrees, 2 degrees of misalignment, two and
       three passes)
   * - 21
     - With clk_cal = f_LO/16 one pass took 2.92 us and three 7.7 us
     - blocks cal_time with more than one pass
     - clk_cal = f_LO/4, 8 cycles of start wait, and 6, 5, 4, 4 and 4 settling cycles before the
       five magnitude decisions, each taken as the comparator clock falls: 0.725 us for one pass,
       2.125 us for three in the FSM bench, which checks every decision against the closed loop's
       measured step envelope
     - ``fsm`` prints ``cal_time``; ``closed_loop`` prints ``cal_time_us`` and ``step_settle_ns``
   * - 22
     - The CPU budgets summed to 545 to 620 CPU-minutes, 68 to 78 minutes on 8 cores
     - blocks the 60-minute CI
     - Budget of 700 CPU-seconds a microsecond wherever lo_gen and the TIAs run; one replica-on sweep
       in codemap with replica-off runs at code zero and full code only; one pass in closed_loop
     - ``doc/ci_time.rst``
   * - 23
     - The canceller's full scale followed the LO window's length and sat near 0.6 A_FR at ss_cold
       (9.0 dB in the closed loop)
     - blocks the closed loop and cancel at ss_cold
     - LO windows that hold their length over the corners; full scale inside 0.95 to 1.08 A_FR;
       code-zero vectors taken with the transmitter 10 dB low and scaled
     - ``codemap`` prints ``full_scale_afr``; ``closed_loop`` and ``cancel`` at every corner
   * - 24
     - Every channel track of the first drawing ran on met2 0.4 um wide along the 789 um core: 72
       to 111 ps from the LO pins to the sampling switches, 131 to 380 ohm from the summing-node
       pins to the banks, which the capacitance-only extraction that every bench simulates cannot
       show; the code map on the channel's resistance lost half its full scale
     - blocks the rotation row, the full-scale window and every cancellation row on silicon
     - Resistance and delay budgets for each net class; the channel redrawn on met4 buses and
       straps, the sampling switches gathered at Rx, the LO pins at the switches, gate fingers of
       at most 4.5 um (``layout/canceller.py``)
     - ``make wiring`` in CI (``layout/wiring.py``, every budget met, ``doc/wiring.rst``);
       ``make codemap-rc`` at tt, recorded in ``doc/wiring.rst``: on the final drawing it still
       differs from the capacitance-only run by about 2.3 degrees and 5 to 7% of full scale, the
       full scale's share from about 15 ohm in the sampling path that no budget class covers
       (one class at a time, ``doc/failures.rst``, seventh cut); a lumped netlist that would let
       every bench see it (``make lump``) is not used yet, because the closed loop's operating
       point fails on it (``codemap_rc_final`` and ``closed_loop_op`` in ``signoff/pending``)
   * - 25
     - With the transmitter 15 degrees off lo_tx's centre, one pass ended at 11.4 dB; even with no
       error the frame's own 3 to 5 degrees of misalignment leaves one pass near the quantisation
       bound
     - blocks every cancellation row for a radio that does not trim its replica's phase
     - Two passes are the FSM's default (``PASSES = 2``), run by ``closed_loop`` and ``cancel``;
       one pass stays a setting
     - ``closed_loop`` at every corner; ``make closed-loop-phase15`` (recorded in
       ``doc/ci_time.rst``); ``fsm`` keeps the one-pass misses as a printed list. The tolerated
       replica phase error per number of passes waits for the model (``signoff/pending``)
   * - 26
     - The TIA's common-mode pair and vref_gen's error pair sat in triode at ff_hot, and vref left
       its window at three crossed corners
     - minor at the locked corners
     - TIA common-mode diodes and copies widened. vref_gen's error pair widened to 20/1 on 16/2
       diode loads near weak inversion, with cascoded NMOS mirror outputs; the false operating
       point that stopped an earlier redesign was traced to ngspice's bypass, not to the circuit.
       At ss_cold_plow, ss_hot_1v98 and ff_cold_phigh the target itself lies outside the window
       (0.378, 0.508, 0.515 V), which needs a reference that neither supply nor poly moves
       (``crossed_vref``)
     - ``tia`` prints ``headroom_mv`` at every corner (at least 50 mV); ``make crossed-corners``
       for tia and startup (``doc/crossed_corners.rst``)
   * - 27
     - CI's cost left no room for the model and a smaller machine
     - blocks landing on a 2-core machine
     - ``.option klu`` in every transient deck and in the decks that the command benches write,
       each command-bench run taking its operating point with the default solver first;
       ``noise`` keeps the default solver. ``closed_loop`` runs KLU from 5502a89, in about 34
       minutes a corner against 76 to 79 on the default solver
     - ``doc/ci_time.rst`` (KLU against Sparse at tt, and each bench's CPU time in the final CI
       run)
   * - 28
     - The documents named no replica drive and denied a latch that a slow supply ramp reaches at
       ss_cold_plow
     - minor, documents
     - README states the drive; the latch is recorded and listed (``crossed_tia_latch``)
     - scratch codemap and startup runs on 32c25d1 (README, ``doc/crossed_corners.rst``)

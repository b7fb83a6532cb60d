Design review
=============

The plan was reviewed before design work by engineers who had no part in it and
worked only from the requirements and the plan. Each finding below is a concrete
failing case. The table keeps the case, its severity, the fix that the plan took
and the test or run that shows the fix holds. Where no test or run exists yet, the
row says so, and the open item is on the pending list (``signoff/pending``).

A second reading of the plan found four more cases (S1 to S4). They were checked
against the design as built and entered the same way.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With Ki = Kp/32 and the gain table at its top (1.25 MHz crossover) the -3 dB
       point is 1.24 times the crossover, and the TDC code is usable one edge later:
       2.0 MHz, over the 1.6 MHz limit.
     - high
     - Design gain a = 0.09 with Ki = Kp/40 and one reference cycle of latency
       (1.06 MHz, 1.5 dB). No loop run has a latency parameter of its own.
     - The transistor loop bench and the logic's closed-loop test ``tb_loop`` run
       the real logic, so their latency is the logic's: the code is captured on the
       falling reference edge, the filter updates on the next rising edge, and the
       word reaches the DCO 2 to 3 fclk periods later through the crossing into the
       dither's clock. That is 1.65 to 2.5 reference cycles, not the one cycle the
       gain was sized on, so the gain table must be sized again with the model. The
       bandwidth and peaking rows need the model, which is not built yet (pending).
   * - R2
     - At ss with D = 60 ps the loop rests inside one code, so quantisation error is
       near D/sqrt(12), about 17 ps, not 3.6 ps.
     - high
     - One-inverter TDC stages (28 ps at tt, 20 to 45 ps over PVT). The jitter figure
       comes from the model's time-domain run beside the noise budget.
     - Not covered yet: the model and the noise budget are not built (pending).
       The TDC bench prints the step size at each corner.
   * - R3
     - Calibration counted through the prescaler outside its window (ss 125 C first
       probe near 0.65 GHz, ff at N = 24 above it) steers the search wrongly.
     - high
     - A static TSPC divide-by-8 (caldiv) counts the DCO for band search and fine
       FLL. Load select tests the real divider against it.
     - The caldiv bench (row caldiv_counts) from 0.2 GHz to the fastest band at
       both temperature ends of every corner. The model case is pending.
   * - R4
     - At ss and 1.2 GHz, Ki = 3/512 LSB against a 1/64 LSB fraction makes Ki c zero
       for abs(c) <= 1, so the error parks at 2 to 3 D. Gear changes that rescale the
       stored sum make MHz jumps.
     - high
     - The integrator keeps 16 fractional bits and rounds to nearest. Gears scale
       increments only.
     - Logic test ``tb_filter``: c = +1 and c = -1 move the integrator by equal and
       opposite amounts at the smallest Ki, and a gear change leaves no step in the
       output word.
   * - R5
     - A 3 % band step in STEP_CAL moves the divider edge about 600 ps a cycle, past
       the +-8 D range. div_clk is high only 4 ns, so a saturated code reads late for
       most of a slip and the loop runs away.
     - high
     - Fine pre-jump by the counted step, an early/late arbiter for the sign inside
       +-T/2, and a segmented coarse bank.
     - The TDC bench's arbiter sweep (row tdc_arbiter_sign) covers the sign beyond
       +-8 D. The pre-jump and the model case belong to the calibrations (pending).
   * - R6
     - The transistor loop started off lock needs 6 to 10 us, about an hour a corner.
     - high
     - Manual mode starts at LOCK_WAIT with presets and initial conditions, one
       200 ps step, 3 us. Bank bits are single devices with mult. Even started in
       lock, the 3 us run on transistors takes two hours or more a corner, so the
       loop bench uses the specification's two-run form: a 3 us settling run with
       a behavioural DCO and dividers fitted at the corner, and ten reference
       cycles on transistors.
     - The loop bench starts both runs in lock, prints the phase error each
       reference cycle of each run, and its run times (loop.settle_minutes,
       loop.cycles_minutes, loop.run_minutes).
   * - R7
     - The load chosen at -40 C near 1.2 GHz fails at 125 C at ss. Each miscount
       costs 833 ps and loss of lock follows.
     - high
     - Load select tests 0.65 to 1.45 GHz, wider than the 0.7 to 1.35 GHz row, and
       the selected load must count at both temperature ends.
     - The divider bench at both temperature ends, choosing its load by the load
       select rule. The model ramps are pending.
   * - R8
     - Relock and manual mode through STEP_CAL move the band while LOCK is low after
       lock, and add a band switch to the loop deck's step.
     - medium
     - STEP_CAL at cold start only. Relock keeps the band. Manual mode skips reset
       and STEP_CAL.
     - Logic tests ``tb_manual`` (manual start at LOCK_WAIT with the preset band,
       load and fine word) and ``tb_lol`` (band frozen after loss of lock, relock
       keeps the integrator). STEP_CAL itself is not built yet.
   * - R9
     - At ss 125 C and N = 24 a DCO that just reaches 1.2 GHz at fine 127 counts short
       at mid fine and reports error 2 for a reachable target.
     - medium
     - Errors 2 and 3 only after counting the end band at its far fine. End bands
       put 0.8 and 1.2 GHz in the middle three quarters of fine.
     - Not covered yet: band search is not built (pending).
   * - S1
     - Manual mode, N = 24, 1.2 GHz: with div_clk leading by 3.5 ns its falling edge
       is inside the line, popcount reads -6 and the arbiter is ignored, so the loop
       can hang near 3.55 ns.
     - high
     - The decode treats q[0] = 0 with q[15] = 1 as saturated and takes the arbiter's
       sign. The development TDC stand-in models the divider pulse width.
     - Logic test ``tb_decode`` for the pattern, and the TDC bench's arbiter sweep at
       leads of 3.5 and 3.6 ns (row tdc_arbiter_sign).
   * - S2
     - A die whose R_hi loses the first swallow of each count passes load select and
       locks one channel off, because LOCK checks only phase.
     - high
     - LOCK_WAIT also counts fclk over its 64 reference cycles and needs 8N within
       one count, otherwise error 7 and no lock.
     - Logic test ``tb_lock`` with counts of 8N +- 2.
   * - S3
     - When no load passes all three load select tests, the tie rule picks R_hi with
       50 MHz of margin, and the divider bench, looking for the load that covers the
       row's range, chooses the other load.
     - medium
     - Error 4 when no load passes all three tests. The divider bench chooses its
       load by exactly the load select rule.
     - The divider bench's load choice. Load select in the logic is not built yet
       (pending, with this rule in its description).
   * - S4
     - Writing NDIV = 24 while locked at N = 16 keeps the band, whose fine range can't
       reach 1.2 GHz, and error 5 follows after 100 us.
     - medium
     - NDIV writes while the PLL is enabled are refused with error 6. Software
       disables, writes N and enables again, which runs the whole start-up.
     - Logic test ``tb_regs``.

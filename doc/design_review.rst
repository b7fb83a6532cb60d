Design review
=============

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With Ki = Kp/32 and the gain table at its top (1.25 MHz crossover) the -3 dB
       point is 1.24 times the crossover, and the TDC code is usable one edge later:
       2.0 MHz, over the 1.6 MHz limit.
     - high
     - Gains sized on the sampled loop with the logic's own latency (V1): a = 0.085,
       Ki = Kp/40, set by GAIN_CAL.
     - Model bench, ``model.bw_mhz`` and ``model.peaking_db``, worst of N = 16, 20
       and 24 at tt, ss and ff, with the real logic's latency (the model has no
       latency parameter of its own).
   * - R2
     - At ss with D = 60 ps the loop rests inside one code, so the quantisation
       error is near D/sqrt(12), about 17 ps, not 3.6 ps.
     - high
     - One-inverter TDC stages. The jitter figure comes from the model's
       time-domain run with seeded noise, quantisation and dither exact, printed
       beside the noise budget's terms.
     - Model bench, ``model.jitter_ps`` at tt, ss and ff, with
       ``model.jitter_budget_*_ps`` by source.
   * - R3
     - Calibration counted through the prescaler outside its window (ss 125 C, a
       first probe near 0.65 GHz; ff at N = 24, a probe above it) steers band
       search wrongly.
     - high
     - A static TSPC divide-by-8 (caldiv) counts the DCO for band search and the
       fine FLL. Load select tests the real divider against it.
     - Caldiv bench, rows caldiv_counts and caldiv_sweep_top (0.2 GHz to the
       fastest band, both temperature ends, every corner). Logic bench case
       first_probe_outside (the divider's window excludes the first probe).
   * - R4
     - At ss and 1.2 GHz, Ki = 3/512 LSB against a 1/64 LSB fraction makes Ki c zero
       for abs(c) <= 1, so the error parks at 2 to 3 D. Gear changes that rescale
       the stored sum make MHz jumps.
     - high
     - The integrator keeps 16 fractional bits and rounds to nearest. Gears scale
       increments only.
     - Logic test ``tb_filter``.
   * - R5
     - A 3 % band step in STEP_CAL moves the divider edge about 600 ps a cycle, past
       the +-8 D range. div_clk is high only 4 ns, so a saturated code reads late
       for most of a slip and the loop runs away.
     - high
     - Fine pre-jump by the counted step, corrected from the TDC's slip in short
       pulses before the band lands (a hop). An early/late arbiter gives the sign
       inside +-T/2. Segmented coarse bank.
     - Logic tests ``tb_stepcal`` and ``tb_track`` (at most 2 saturated codes a
       switch, counted step 5 and 6 LSB off). Logic bench cases cold_start_tt,
       cold_start_ss, cold_start_ff and temperature_ramp (at most 2 saturated codes
       in a row). TDC bench, row tdc_arbiter_sign.
   * - R6
     - The transistor loop started off lock needs 6 to 10 us, about an hour a
       corner.
     - high
     - The specification's two-run form: a 3 us settling run with a behavioural
       DCO and dividers fitted at the corner, and ten-cycle runs on transistors
       started in lock with presets and the bias settled.
     - Loop bench at tt, ss and ff, printing the phase error each reference cycle
       and each run's CPU minutes (``loop.run_minutes``).
   * - R7
     - The load chosen at -40 C near 1.2 GHz fails at 125 C at ss. Each miscount
       costs 833 ps and loss of lock follows.
     - high
     - Load select tests 0.65, 1.0 and 1.45 GHz, wider than the 0.7 to 1.35 GHz
       row, and the selected load must count at both temperature ends.
     - Divider bench at both temperature ends with the load that the rule picks
       (rows div_counts, div_band_low, div_band_high). Model bench ramps started at
       each temperature end (``model.ramp_phase_ps``, ``model.ramp_lol_events``).
   * - R8
     - Relock and manual mode through STEP_CAL move the band while LOCK is low after
       lock, and add a band switch to the loop deck's step.
     - medium
     - STEP_CAL at cold start only. Relock keeps the band and the learned steps.
       Manual mode skips the divider reset and STEP_CAL.
     - Logic tests ``tb_manual``, ``tb_lol`` and ``tb_track`` (relock at the same
       band). Logic bench case lol_relock, under the model's assertion that the
       band moves after lock only while LOCK is high.
   * - R9
     - At ss 125 C and N = 24 a DCO that just reaches 1.2 GHz at fine 127 counts
       short at mid fine and reports error 2 for a reachable target.
     - medium
     - Errors 2 and 3 only after counting the end band at its far fine. STEP_CAL
       and tracking never visit a band the fine word cannot reach.
     - Logic test ``tb_search`` and ``tb_stepcal`` (targets just inside and just
       outside both end bands). Logic bench cases band_search_top_edge,
       band_search_bottom_edge (lock), band_search_fails (error 2) and
       band_search_below (error 3).
   * - S1
     - Manual mode, N = 24, 1.2 GHz: with div_clk leading by 3.5 ns its falling edge
       is inside the line, popcount reads -6 and the arbiter is ignored, so the loop
       can hang near 3.55 ns.
     - high
     - The decode treats q[0] = 0 with q[15] = 1 as saturated and takes the
       arbiter's sign.
     - Logic test ``tb_decode``. TDC bench arbiter sweep at leads of 3.5 and
       3.6 ns (row tdc_arbiter_sign).
   * - S2
     - A die whose R_hi loses the first swallow of each count passes load select
       and locks one channel off, because LOCK checks only phase.
     - high
     - LOCK_WAIT also counts fclk over its 64 reference cycles and needs 8N within
       one count, otherwise error 7 and no lock.
     - Logic test ``tb_lock`` with counts of 8N +- 1 and 8N +- 2, and ``tb_loop``
       with a divider one channel off.
   * - S3
     - When no load passes all three load-select tests, a tie rule picks R_hi with
       50 MHz of margin, and the divider bench, looking for the load that covers
       the row's range, chooses the other load.
     - medium
     - Error 4 when no load passes all three tests. The divider bench chooses its
       load by the same rule.
     - Logic test ``tb_loadsel`` (each load failing one band, the tie). Logic bench
       case load_select_fails (error 4). The divider bench's load choice.
   * - S4
     - Writing NDIV = 24 while locked at N = 16 keeps the band, whose fine range
       cannot reach 1.2 GHz, and error 5 follows after 100 us.
     - medium
     - NDIV writes while the PLL is enabled are refused with error 6.
     - Logic test ``tb_regs``.
   * - V1
     - The code is captured on the falling reference edge and the filter ran on the
       next rising edge, so the latency was 1.7 to 2.5 cycles against gains sized on
       one. At 1.4 times the gain and a latency of 2 the bandwidth is 1.86 MHz, and
       the acquisition gear (Kp x4, Ki x16) is unstable at 2.5. The measured D alone
       spreads the gain 0.66 to 1.48. A first GAIN_CAL after 16 cycles of ACQUIRE
       read 1.69 times too high with a residual frequency error of 0.6 k, and a
       larger one stalled a leg.
     - high
     - The filter updates on the capturing falling edge (latency 1.1 to 2.0).
       GAIN_CAL after at least 200 cycles of ACQUIRE, legs timed between codes -6
       and +6, harmonic mean, a leg time-out with error 8. a = 0.085, Ki = Kp/40,
       gear Kp x2 and Ki x4.
     - Model bench, ``model.bw_mhz``, ``model.peaking_db`` and
       ``model.gaincal_ratio`` at tt, ss and ff. Logic bench case gain_cal_stalls
       (e >= k, error 8). Logic tests ``tb_loop`` (N = 16, 1.4 times the gain,
       D = 24 ps, locks) and ``tb_gaincal``.
   * - V2
     - While a prescaler latch holds, its hold pair gets the whole tail, so each
       cell is a static CML latch. Both loads divide down to the bottom of the
       bench's glide at every corner and sample, and load select always picks R_hi.
     - high
     - Each latch's hold pair has a tail of its own, 2.5 units against the read
       pair's 4, so a held value decays with the load's gain. With R_lo a switch
       adds 6 read units and takes 1.25 hold units away, so the hold gain falls
       under one and R_lo has a lower band edge. R_hi keeps the low end, and the
       rule still picks R_hi.
     - Divider bench, row ``prescaler_band_move`` (R_lo's lower edge at least 20 %
       above R_hi's at every corner and both temperature ends), with each load's
       edges printed, on the extracted prescaler. Prescaler bench, row
       ``prescaler_counts`` with the load the rule picks.
   * - V3
     - The TDC's charge per reference edge (about 0.5 pC) into 50 pF of decoupling
       droops a shared supply by about 12 mV for 1 ns, which alone is -35 dBc at the
       ring's pushing. The deck's ideal supply hid it.
     - high
     - The ring has its own supply pin VDDO with on-chip MIM decoupling. Both
       supplies come through a package model in every transistor loop run.
     - Loop bench, ``loop.spur_dbc`` from the in-lock transistor run at tt, ss and
       ff.
   * - V4
     - Software writes BAND in the cycle of the fourth saturated code. The write is
       taken, and the bank moves one cycle after LOCK fell.
     - medium
     - BAND and LOAD writes while enabled are refused with error 6, like NDIV.
     - Logic tests ``tb_lol`` (writes in the cycle where LOCK falls) and
       ``tb_regs``.
   * - V5
     - The correction check passed any change of the right sign, while the bench's
       own time-step artefacts moved the ring by up to 1 MHz. The deck ran R_lo,
       which nothing selected. A start offset of 0.25 MHz alone failed the
       agreement row.
     - high
     - The loop bench finds the load that the rule picks at its corner and runs
       with it. Two runs at N = 24, in lock and with the divider 100 ps late, judged
       on their difference: the right sign and within +-30 % of the change that the
       gains predict from both runs' codes.
     - Loop bench at tt, ss and ff: ``loop.load_selected``, the correction against
       Kp c Kf, ``loop.agree_pct``.
   * - V6
     - A /8 output that gives 4 edges in 66 input cycles and then stays low gives
       no miscount, as does a div_clk that stops after 3 edges. A supply current of
       the wrong sign gives -9 mW, which passes a max. A spur can be -inf.
     - high
     - Periods expected from the window, not only those seen. The caldiv sweep must
       reach the fastest band. A power that is not positive and a spur that is not
       finite fail.
     - Measurement tests ``test_meas_divider``, ``test_meas_caldiv``,
       ``test_meas_periods``, ``test_meas_power``, ``test_meas_spur``,
       ``test_meas_correction`` and ``test_meas_loadselect``. Row caldiv_sweep_top.
   * - V7
     - The clean-clone CI took 49 minutes against an aim of 30.
     - medium
     - Lean block benches (one deck stepping codes, the bias started settled), the
       DCO fitted at the corner's own temperature in the loop bench, two transistor
       runs a corner, longer sweeps as make targets. With the model bench, the
       logic bench and the second TDC line the clean-clone CI took 64 minutes.
       Then: TDC mismatch samples that run the threshold search alone, a DCO
       sweep on KLU that stops past its last read rise, the model's DCO sweep
       with resistive code pins and shorter holds, and the loop bench's
       load-select probes beside its fit with bypass, xtrtol and noopiter in
       the whole deck. The clean-clone CI took 44.7 minutes, under the ceiling
       and over the 30-minute aim.
     - The README's table of minutes for each bench and the last clean-clone CI
       time. The aim stays open (``ci_time`` in the pending list).
   * - V8
     - With the fine word crossing into fclk and the band word not, a band switch
       lands 0.7 to 1.5 reference cycles before its fine pre-jump, and 7 to 19
       saturated codes follow at N = 16.
     - high
     - The band word travels in the same slot as the fine word and is registered on
       the same fclk edge.
     - Logic tests ``tb_stepcal`` and ``tb_track`` (each band change with its fine
       change on one fclk edge). The model's assertion on every band change in the
       closed loop.
   * - V9
     - With a = 0.085 the tracking lag is about 40 ps, and a band switch whose step
       is 1 MHz off at 0.8 GHz peaks at 166 to 191 ps at N = 16, which is also a
       loss-of-lock event.
     - high
     - Ki = Kp/40. Steps learned to both neighbours at cold start and measured again
       by the hop at each switch, within 0.5 MHz.
     - Model bench, ``model.ramp_phase_ps`` and ``model.ramp_lol_events`` at N = 16
       and 24 at tt, ss and ff. Logic tests ``tb_stepcal`` and ``tb_track`` (step
       errors).
   * - W1
     - The transistor loop runs started 20 ns after a uic start, while the bias
       settles in about 100 ns.
     - medium
     - Every transistor run starts from a settled state of the same deck.
     - Loop bench at tt, ss and ff.
   * - W2
     - Yosys's own reader stops on ``return`` inside a function in two files.
     - medium
     - The functions assign their name instead.
     - ``make rtl-test`` reads the logic with Yosys's own reader and with
       read_slang.
   * - W3
     - The logic's 1.5 mW in the power figure is the plan's estimate, not a
       measurement.
     - low
     - Stated as the plan's estimate beside the power figure until the OpenROAD
       flow reports the logic's power.
     - Not covered yet (``logic_power`` in the pending list).
   * - W4
     - Several figures in the block notes came from runs of an older netlist that
       were not kept.
     - low
     - Each figure is measured again by a committed bench and names its run, or is
       marked as superseded.
     - The block notes in ``doc/blocks/`` and the README's results table.
   * - W5
     - The stretch row was missing from the README.
     - low
     - The README lists jitter_stretch with the model's figure.
     - The README's results table.
   * - W6
     - Opening docstrings summarised steps and file formats, and the review file
       narrated a meeting before its table.
     - low
     - Opening lines cut to a short line. This file is the table alone.
     - Not covered by a test (style is not checked in CI).
   * - X13
     - Tables gave an earlier revision's figures, the bandwidth shown met. Stale
       prescaler size. Lock criterion given as +-30 % of Kp c Kf.
     - low
     - Figures from one clean-clone run of the current revision. Size and
       criterion as built.
     - None, documents.

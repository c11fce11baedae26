.. ----------------------------------------------------------------------
.. design_review.rst  findings on the plan and what covers them
.. ----------------------------------------------------------------------

==========================
daeclk-ilcm design review
==========================

1. Findings on the plan
=======================

The plan was broken by worked cases before any design work. Each finding
below changed the plan, and each names the bench or run that covers it.
Where that part is not built yet, the finding also stands as a row of
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Injection path and divider delay add in series around the loop. About
       400 ps at tt moves by +150 ps at ss_hot and -110 ps at ff_cold, and a
       fixed sum sits 89 to 208 ps off the half-period grid at N = 14 and 12
       (spur -13 to -24 dBc).
     - serious
     - Replica of the injection path and of the divider delay in the
       detector's reference input. Divider clocked from the injected stage.
       Alignment budget 20 ps.
     - ``align`` bench at each corner, N = 12, 14 and 16.
   * - 2
     - A 5-bit bank of equal units spanning 2.7 has a 5.5% top step, and
       800 MHz falls in one window only at ss_hot.
     - serious
     - Ring's unstarved current from vbring to cut the corner spread to
       1.45 times. Top step at most 4%, gain floor 165 MHz/V, top band
       845 MHz at ss_hot, six search trials.
     - ``osc`` bench: cover_margin_pct, f_mid_mhz (speed spread), gain.
   * - 3
     - The preset shorts vcp to vcn, but C1 sits behind R, so 78% of the
       last trial's offset remains after 0.3 us and a wrong band passes.
     - serious
     - Preset switches across C1's plates too, settling within 100 ns.
     - ``preset`` bench from a rail. The logic-bench case of a trial after
       a rail-driven trial waits for the logic.
   * - 4
     - With injection on, the loop is type I at 5 to 13 kHz and a ramp
       needs a 430 ps standing offset, past what a differential short holds.
     - serious
     - Pump at 200 uA (x8) with injection on. Ring drift held to 6%.
     - Model figure of the peak injection phase error through the ramp
       (model not built). ``drift`` bench for the ring's drift, which
       misses the 6% budget (row ring_drift in ``signoff/pending``).
   * - 5
     - A band step handed to the 0.5 MHz loop as a raw frequency step gives
       a peak PFD error of 8.6 to 14.5 ns and a loss-of-lock flag.
     - serious
     - Injection off, filter preset, resettle, injection back on when pwin
       holds.
     - Model figure of the peak PFD error of a band step (model not built).
       See also case 2.1.
   * - 6
     - fbt sampled 10 ns from the edge declares lock on a ring captured half
       or one output period off.
     - serious
     - Phase-window flag pwin from pfdcp for lock, loss of lock and
       injection enable.
     - ``pwin`` bench at 0, 200, 400 and 700 ps. The logic-bench case of a
       ring captured half a period off waits for the logic.
   * - 7
     - A transistor run started 1 ns off with injection on is captured one
       output period off, and its lock count tops out at 19.
     - serious
     - Start with injection off, enable it inside the window, count lock
       before the step.
     - ``loop`` bench, which prints its seconds per cycle.
   * - 8
     - The spur terms add linearly to 42 ps (-29.5 dBc).
     - minor
     - Alignment budget 20 ps, linear sum 37 ps.
     - ``loop`` bench spur_dbc.
   * - 9
     - During a resettle, fb swings within 1 ns of the falling-edge fbt
       sample, so a 45% duty reference flags a false slip.
     - minor
     - fbt alternation masked during the resettle of a band step.
     - With finding 5 (model and logic not built).

2. Cases from a second reading of the plan
==========================================

These cases were found by reading the plan and the specification. The
table gives each case as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 2.1
     - Every drift band step breaks lock. The window spans at least 82 MHz
       at 600 MHz against a step of at most 24 MHz, so the new lock point is
       at least 17 MHz from centre and the PFD error after the preset peaks
       near 7 ns. Loss of lock is masked during the resettle, so
       ramp_lol_events stays 0 while the clock is out of lock.
     - serious
     - Drift tracking must fade each band change in over tens of
       microseconds with injection on and no preset. The ramp starts near
       a window edge and counts every out-of-window cycle, band steps
       included, in ramp_lol_events.
     - ``model`` bench row temp_ramp (ramp_lol_events) with the logic's
       fade, at every corner. The ring's own band lines have no low-pass
       yet, so the fade is run on the model only (drift-band-fade in
       ``signoff/pending``).
   * - 2.2
     - The ring of four cross-connected pairs has latched states with both
       nodes of each stage equal, and no transistor run starts it from rest.
     - serious
     - Minimum latch-to-inverter strength stated in the ring.
     - ``ringstart`` bench from both common-mode states at each corner.
   * - 2.3
     - In the two-run form the model agreement row compares the model with
       itself, because the ten transistor cycles are too few for the 25
       cycles after the step.
     - serious
     - In the two-run form the 200 ps step is applied early in the
       transistor run, and step_error_pct comes from its remaining cycles
       against the model started from the same state.
     - Model not built (``signoff/pending``). The ``loop`` bench is the
       single-run form at present.
   * - 2.4
     - pwin has no hold time and is read with both polarities, so a pulse
       flag is gone before the 50 MHz sample and lock is declared with
       nanoseconds of error.
     - serious
     - pwin is high for out of window, latched in pfdcp and held through
       the next falling reference edge.
     - ``pwin`` bench reads pwin at the falling reference edge, just above
       the threshold too. ``pwinsync`` bench passes the transistor pwin
       through the logic's own synchroniser in d_cosim, at every corner
       and at ss, 1.71 V, -40 C.

3. Review of the first loop
===========================

The first loop on transistors was reviewed as netlists, benches and run
records, with short runs outside the sign-off at the crossings of the
specification's ranges. Each case below changed a block or a bench, and
each is covered by a row of the sign-off. The figures are in the results
table of the README and name their runs there.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 3.1
     - Band cover fails inside the temperature range. At ss, 1.71 V and
       -40 C no band reaches 385 MHz, and at ff, 1.71 V and 125 C the
       bottom band sits at 763 MHz, because the beta multiplier makes the
       ring 40 to 50% faster hot than cold.
     - serious
     - Threshold-difference bias with a short ring diode, so the footer
       current falls with temperature. The oscillator gain is held to
       165 to 300 MHz/V by the control devices.
     - ``osc`` bench rows band_cover, band_cover_temperature,
       band_cover_slow_cold and band_cover_fast_hot. ``drift`` bench row
       ring_drift.
   * - 3.2
     - The loop's settled figures were taken 10 to 30 cycles after
       injection turned on, against a tracking time constant of about 75
       cycles, and 14 of the 44 lock cycles at tt had injection off.
     - serious
     - Two-run form. The fitted model settles from the presets, a short
       transistor run starts from its state, and lock is counted with
       injection on only.
     - ``loop`` bench at every corner (lock_cycles from the acquisition
       run, phase_error_ps, spur_dbc, power_mw and step_error_pct from
       the settled run).
   * - 3.3
     - The alignment bench tuned the ring in its first 35 ns while the
       loaded ring crept by +0.43 to +0.55% over the next 260 ns, partly
       because the plates of switched-off band capacitors floated.
     - serious
     - Off plates held at a defined potential. Tuning measured over the
       same window as the figure that uses it, with its error printed.
     - ``align`` bench (tuning error per N), ``osc`` bench.
   * - 3.4
     - The inject bench drove stand-in inverters from the rails, so the
       switch saw about 1.3 V of overdrive, against 0.1 to 0.25 V in the
       ring at the slow corners.
     - serious
     - Inject bench on the real ring at 800 MHz, phase pulled by one
       injection from -100 to +100 ps. The model's injection is fitted
       from the same measurement.
     - ``inject`` bench at every corner and at the slow-cold crossing.
       ``model`` bench fit.
   * - 3.5
     - The settled spur followed the replica. The replica's long
       half-width stage and clock inverter slowed by 61 and 23 ps from tt
       to ss_hot against 34 and 6 ps for the stages they copy.
     - serious
     - Every replica stage of the same kind, length and load as the stage
       it copies.
     - ``align`` bench rows alignment_12, alignment_14 and alignment_16.
   * - 3.6
     - The injection pulse itself displaced the injected edge by 60 ps and
       the next by 18 ps in settled lock, a spur floor of -29.9 dBc.
     - serious
     - Pulse width and switch sized against the edge displacement and the
       correction per injection.
     - ``loop`` bench figure edge_disp_ps in settled lock, ``align`` bench
       edge displacement per N.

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
table of the datasheet and name their runs there.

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

4. Review of the drawn detector, the model and the logic
========================================================

The drawn pfdcp, the behavioural model with its jitter estimate, and the
logic were reviewed as layout script, extraction, netlists, decks and RTL,
with short runs outside the sign-off. Findings 4.1 to 4.6, 4.9 and 4.19
are fixed in the present design, and the table below names the runs that
cover them. The other findings are later work, and for each of them the
table names that work and the run that will cover the finding. Findings
4.7, 4.8, 4.16 and 4.17 belong to the ring bias, its filter and the noise
budget. Findings 4.18 and 4.20 to 4.24 belong to the spur budget and the
calibrated injection timing. Findings 4.10 to 4.15 and 4.25 belong to the
band step through a thermometer bank and the repairs of the logic.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 4.1
     - The row-and-channel floorplan put 50 to 70 fF of wiring on each
       logic node (4360 fF in all) against 1 to 6 fF estimated. The logic
       and the replica were widened to swamp it, and the detector still
       missed pd_gain at ss_hot (25.97%) with an offset of -32 to -38 ps.
     - serious
     - Compact cell-based layout of pfdcp. Each gate is a local cell, the
       cells abut in signal order and the halves are mirrored. The logic
       is back at its first widths.
     - Wiring tables of the extraction in ``doc/layout.md``. DRC and LVS
       in the drawn block's sign-off (``signoff/pfdcp.toml``).
       ``detector`` bench at every corner.
   * - 4.2
     - UP and DN were not wired alike. refr carried 45.8 fF against fb's
       16.6 fF, vcp 53.7 fF against vcn's 47.5 fF with a bias riser beside
       vcp, and up and dn drove different devices of the reset stack.
     - serious
     - Reset and window stacks mirrored, each pair's nets routed as mirror
       images, and bias risers kept off the control lines.
     - As 4.1, with the detector offset at every corner.
   * - 4.3
     - The replica sat inside the drawn block while the path it copies
       kept estimated loads, so every layout change moved the alignment
       (+28.6 to +127.3 ps on the extraction).
     - serious
     - Replica as its own schematic block (``replica``) beside injgen,
       built as the stages it copies. pfdcp takes refr. On the extraction
       the detector's switching kicked the bias line that the ring's
       vbring is mirrored from, so pfdcp's vbp is now a diode line of its
       own and the trim was set again (26.55 um).
     - ``align`` bench at every corner: all nine points within 20 ps on
       the extraction (sign-off run of commit 2fa6ace). The crossings of
       the ranges were run on the schematic pfdcp before the bias change
       and are open items.
   * - 4.4
     - The layout script held a router (292 of its 924 lines). Dummies
       were minimum size beside devices 4 to 21.5 um wide, taps and guard
       rings were tied by single contacts (3.7 to 13.4 kOhm), and the MIM
       reservoirs sat 95 um from the pump outside its guard ring.
     - serious
     - Straps given as a table with no search, dummies of the same size
       as their devices, taps contacted along their length, and the
       reservoirs inside the pump's guard ring.
     - As 4.1.
   * - 4.5
     - The model fit placed each fb edge at an assumed 500 ps replica
       delay against about 320 ps, so its zero sat at +181.6 ps. The
       window threshold came from folding two points and the offset from
       one cycle that held the cp_hi edge. On the extraction the fit read
       a 246.5 ps offset and the model found no lock at any corner.
     - serious
     - The fit measures the replica delay at the corner. Offsets are taken
       about the measured zero, the offset cycle is kept clear of the
       cp_hi edge, and the window is found on each side.
     - ``model`` bench at every corner, ``tests/test_model.tcl`` and row
       model_typical.
   * - 4.6
     - The injection correction was fitted as the slope of a sinusoid
       through a pull curve that is not one. It gave 0.528 against 0.680
       from the local slope at tt, so the model's injection was 21% weak.
     - serious
     - Correction per injection taken as the local slope of the pull
       curve at the stable point.
     - As 4.5.
   * - 4.7
     - The jitter budget took the error just before each injection, the
       largest in the period, although the converter samples every edge.
       The two terms driven by vbring were added as powers (about 8% low).
     - serious
     - rms over all N edges of the period, and correlated sources added
       as amplitudes.
     - Later work on the noise budget. Closed-form cases in
       ``tests/test_noise.tcl`` and the jitter row from the ``noise``
       bench.
   * - 4.8
     - vbring is unfiltered (about 15 fF), and 61% of its noise comes from
       the bias core's diode, mostly flicker. A 10 kHz filter alone leaves
       9.4 ps of jitter, and its 16 us time constant delays the cold start past
       40 us without a bypass.
     - serious
     - Quieter bias core, and a filter near 10 kHz on vbring with a bypass
       under bias_fast until tracking starts.
     - Later work on the ring bias and its filter. ``noise`` bench at
       every corner and cold start in the ``model`` bench.
   * - 4.9
     - The step comparison placed the 200 ps step three quarters into a
       reference cycle, compared the model's detector error with the
       transistors' output edges, and started only the model settled. That
       alone gives 10 to 40% of mismatch.
     - serious
     - Step just after a reference edge, both runs compared on output edge
       phase, and the transistor run settled first.
     - ``loop`` bench step_error_pct at every corner.
   * - 4.10
     - A fade masks the four-cycle rule and the fbt check, so with a dead
       divider lock stays declared for up to 1.3 ms.
     - serious
     - fbt check kept active through a fade, and a fade that outlasts its
       length plus a margin is a loss of lock.
     - Later work on the logic. Logic bench case with a dead divider
       during a fade.
   * - 4.11
     - With the band override set, a trip in lock runs a search against
       lines it cannot move and fails after 790 cycles. Releasing the
       override in lock moves the lines by 4 bands in one cycle.
     - serious
     - No search or drift step while the override is set, and a trip is
       a loss of lock. Release restarts from the lines' band.
     - Later work on the logic. Logic bench case of an override and its
       release.
   * - 4.12
     - A write of N in lock changes nsel at once and stays locked with
       injection on, 25% off frequency.
     - serious
     - An N write past idle restarts the sequence.
     - Later work on the logic. Logic bench case of an N change in lock.
   * - 4.13
     - lol_count counts cycles with pwin high rather than losses, so three
       isolated out-of-window cycles read 3 and one fade saturates it.
     - serious
     - Count entries into loss of lock.
     - Later work on the logic. Unit case of the logic.
   * - 4.14
     - Between a band that is too slow and one that is too fast, drift
       tracking steps back and forth without end (18 changes in 40,000
       cycles) with lock held and no flag.
     - serious
     - A trip back within the resettle after a step sets a band-gap flag
       and holds the newer band.
     - Later work on the logic. Logic bench case with a band gap.
   * - 4.15
     - A fade on the binary bank behind filtered band lines overshoots.
       Halfway from code 15 to 16 all five lines sit near 0.9 V, and the
       bank acts as code 28 to 31.
     - serious
     - Band step through a thermometer bank of 31 equal units with
       filtered lines, so a step moves one line. The model's fade follows
       the measured frequency against that line's gate voltage.
     - Later work on the band bank. Ring bench of a faded band step
       under injection.
   * - 4.16
     - The ring moves 0.84% per mV of vbring, so a 16 us filter on vbring
       lags the specified ramp by 13 K (3 to 6% of f). The model's ring
       follows temperature with no lag.
     - serious
     - Lighter starving to cut the ring's pull from vbring, the ramp lag
       held under 1% of f, and the lag carried in the model.
     - Later work on the ring bias. temp_ramp in the ``model`` bench with
       the filter's lag, ``osc`` and ``drift`` benches.
   * - 4.17
     - Filtering alone cannot reach the jitter budget. The present core
       through a filter gives 8.3 ps at tt and 10.0 ps at ss_hot, and a
       20 pF filter leaves 3.3 and 4.5 ps of kT/C noise whatever its
       resistor.
     - serious
     - Ring's pull from vbring cut, every device feeding vbring quietened,
       and kT/C and the ring's own noise carried in the budget with the
       tracking loop's shaping.
     - Later work on the noise budget. ``noise`` bench at every corner.
   * - 4.18
     - The spur budget left out the pulse's own displacement of the
       injected edge (up to 20 ps), which with the 37 ps sawtooth sum gives
       about -26.8 dBc.
     - serious
     - Sawtooth terms cut to 28 ps, and the pulse's term counted by its
       component at the reference.
     - Later work on the spur. ``loop`` bench in settled lock at every
       corner.
   * - 4.19
     - The short transistor run of the two-run form started at the model's
       settled state and measured its own start transient (36.80 ps and
       -24.85 dBc at tt), while the same loop carried on to 225
       injection-on cycles reached 3.35 ps and -29.06 dBc.
     - serious
     - The short run starts from the transistor loop's own settled
       control, and its offset drifts by less than 2 ps over the measured
       cycles.
     - ``loop`` bench at every corner, with the offset drift held under
       2 ps by a project row.
   * - 4.20
     - The alignment rows do not bound the spur. Settled at ss_hot on the
       schematic, the output edges show a 54 ps sawtooth (-24.82 dBc)
       while the ``align`` bench reads -13.9 ps, inside its 20 ps.
     - serious
     - Injection timing calibrated at each acquisition through a 6-bit
       trim of the replica, set by successive approximation, with the spur
       measured at the calibrated code.
     - Later work on the calibrated injection timing. ``loop`` bench in
       settled lock at every corner with the trim code printed, and a
       bench of the latch's zero against a known mistuning.
   * - 4.21
     - A latch clocked by the pulse's leading edge with injection on has
       no zero at zero sawtooth. Its apparent zero sits 40 to 100 ps early.
     - serious
     - Calibration with injection off, the latch clocked at the pull
       curve's zero by a tap of the pulse generator's delay line while
       the tracking loop holds fb on refr.
     - Later work on the calibrated injection timing. Latch bench against
       a known offset and ``loop`` bench at the calibrated code.
   * - 4.22
     - A trim of 3 to 5 bits over +-60 ps steps by 17 to 3.9 ps, and each
       step moves the sawtooth about four times as far, so the code
       dithers between states 16 to 60 ps apart.
     - serious
     - 6 bits, with a step of at most 2 ps.
     - Later work on the calibrated injection timing. Trim sweep on a
       bench of the replica.
   * - 4.23
     - A bang-bang trim loop under 1 kHz takes 160 us or more to converge,
       so either lock is declared on the reset code or the 40 us cold
       start fails.
     - serious
     - Successive approximation in six trials of 1.5 to 2 us during the
       injection-off tracking phase, with the code held in lock.
     - Later work on the calibrated injection timing. Cold start in the
       ``model`` bench with the calibration.
   * - 4.24
     - No transistor run reaches a converged trim, and a model without the
       latch's zero converges to another code.
     - serious
     - The model fits the latch's zero. Its code is run once on
       transistors at each corner, with the latch's sign shown to flip at
       the neighbouring code.
     - Later work on the calibrated injection timing. ``loop`` bench at
       the model's code.
   * - 4.25
     - temp_ramp reads met on the model, whose band input is low-passed.
       The drawn band lines are not, so each dithered cycle is a whole
       band step and trips the phase window.
     - serious
     - Band-line low-pass (4.15).
     - Later work on the band bank.

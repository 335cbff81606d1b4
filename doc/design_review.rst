Design review
=============

The plan was reviewed before design work by working concrete cases through it. The findings below
are kept with the case that fails, its severity, the fix taken into the design, and the test or run
that covers it. Where that test is not built yet, the table says so. Two further cases came from a
second reading of the plan (C1 and C2) and are entered the same way. No limit of the specification
was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - After band search the divider phase against REF is random, so only about 7% of first
       injections land in the select window and most cold starts never lock.
     - high
     - Align state: SEL parked on REF, div8 held statically in its post-injection state, released
       by the next REFT edge with FBEN low for that cycle.
     - div8 bench (``align_hold``, ``reft_release``, ``fben_ok``), met at tt and ss; at ff the
       bench finds no operating point and the rows are on the pending list. The loop bench starts
       both transistor runs through the same release. The model's cold starts from
       eight divider phases are not built yet (pending ``model``).
   * - R2
     - A plain twisted ring keeps an illegal 8-state cycle in which the select window opens three
       times a reference period.
     - high
     - Stage 2 takes Q1 and (Q0 or Q2), so every illegal state returns within five clocks.
     - div8 bench: 16 starting states by ``.ic`` (``states_recovered``, ``max_recovery_clocks``),
       met at tt and ss, pending at ff as for R1. The logic's discard of illegal DIVPH codes is not built yet (pending ``logic``).
   * - R3
     - With the PFD and sampler on taps ahead of mux A, an asymmetry of A's two paths survives trim
       as 3.5 to 11 ps of static error.
     - high
     - Replica muxes R and F with A's driver and load feed the PFD and samplers. EARLY comes from a
       symmetric arbiter.
     - injmux bench (``replica_skew_ps``, ``injection_offset_ps``), the offset within 0.3 ps at
       every corner. Loop run A measures the untrimmed static error at CK0. The trimmed error needs the trim search of the
       logic (pending ``phase_error_trimmed``).
   * - R4
     - A transistor run through acquisition and trim needs 169 to 229 cycles, 60 to 90 minutes a
       corner.
     - high
     - Two transistor runs a corner side by side, each at most 48 reference cycles, 480 devices and
       a 1 ps maximum step. Calibration and cold start belong to the model.
     - The loop bench prints ``devices_a``, ``cycles_a``, ``runtime_a_s`` and the same for run B.
   * - R5
     - Acquire has no exit but success, so a drift to a rail, a wrong band or an untrimmable
       offset leaves the loop in Acquire with CAL_FAIL clear.
     - high
     - vcwin flags VCTRL outside the window. Acquire returns to band search after 64 cycles or on
       VCLO or VCHI. Three failed rounds set CAL_FAIL.
     - vcwin bench (trip points). The logic bench cases are not built yet (pending ``logic``).
   * - R6
     - A lock point near the top of the control range leaves the control pair near threshold and
       the bandwidth at 1.3 MHz.
     - high
     - Operating window between the vcwin thresholds, Kvco within 30% of its mid-window value
       there, bandwidth judged at every lock point in the window.
     - line bench (range and overlap over the window, ``kvco_spread_pct``). Bandwidth per band
       needs the model (pending ``model``).
   * - R7
     - A lock window of 15 ps, narrower than the trim range, holds an untrimmed 15 to 16 ps error
       in Acquire.
     - medium
     - OUTWIN window at least 20 ps at every corner, 25 ps nominal.
     - phsampler bench (``window_ps``): 32 ps at tt and 22 ps at ff; at ss the window lies beyond
       the bench's search and the row is pending. The logic case with a 16 ps offset is not built
       yet (pending ``logic``).
   * - R8
     - Switching to 2x after four flags makes the adaptive lock time 0.53 to 0.56 of the narrow
       one.
     - medium
     - Track goes to 2x on the first OUTWIN flag.
     - Not built yet. It needs the logic and the model's ``lock_ratio`` (pending ``model``).
   * - R9
     - dcell4 alone drives the divider clocks and replica F, so two quadrature intervals are off by
       1.5 ps before mismatch.
     - medium
     - dcell2 carries the same loads as dcell4: a dummy injmux and two dummy divider clock buffers
       (spice/dline.sp).
     - The loads are in the netlist that every line and loop run uses. The loop bench measures the
       quadrature spacing of the loaded line at its lock point without mismatch
       (``quad_spacing_error_ps``, 0.59 ps at tt). The quad bench with mismatch is not built yet
       (pending ``quad``).
   * - C1
     - Keeping the nearer of the last two bands tried can leave the ring almost a full band step
       off, a first error of 112 ps against a select window of about 80 ps.
     - high
     - The band search keeps the band with the smallest measured error of all bands tried. The
       loop bench's own search of the band for 3.2 GHz works this way.
     - The logic is not built yet, so the rule is carried in its description and the sweep of the
       target through every gap between bands is listed (pending ``band_search_nearest``).
   * - C2
     - Trim nulls what the arbiter sees through R and F, not the offset at mux A, and the loop run
       has no mismatch, so the residue that trim cannot see is never measured.
     - high
     - A fixed-seed mismatch bench of mux A, R, F, the PFD and the sampler measures that residue
       at every corner.
     - residue bench (``residue_worst_ps``, 20 seeds at every corner): 27.2 ps at worst at tt
       against 1 ps, most of it present without mismatch. The row is open on the pending list with
       its figure.

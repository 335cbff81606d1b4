Logic
=====

The logic starts the loop, finds the band, trims the pump balance and watches for loss of lock. It
is synthesisable SystemVerilog in rtl/, one module a file, with heimux_logic at the top. It runs on
CKREF (400 MHz) with an active-low reset that is asserted at once and released on the second CKREF
edge after rst_n rises (a two-flop reset synchroniser), so every flop leaves reset on the same edge.
Every output to the analog macro comes from a flip-flop, so no decode glitch reaches the macro. DIVPH, VCLO and VCHI pass two-flop
synchronisers before any state logic. DIVPH is asynchronous, and vcwin resolves slowly when VCTRL
sits at a threshold, so VCLO and VCHI can change at the CKREF edge that samples them. EARLY and
OUTWIN are retimed by the sampler on the falling edge of CKREF and are used as they come, as
half-cycle paths.

.. list-table:: Ports of heimux_logic
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ckref, rst_n
     - in
     - clock and active-low reset
   * - divph[3:0]
     - in
     - Johnson phase of div8, asynchronous
   * - early, outwin
     - in
     - arbiter and lock window, retimed on the falling edge of CKREF
   * - vclo, vchi
     - in
     - VCTRL below VLO and above VHI, asynchronous
   * - band[4:0], trim[5:0]
     - out
     - capacitor band of the line and pump balance code
   * - wide, pump_en, preset, inj_en, align, bias_en
     - out
     - 2x pump current, pump on, VCTRL held at VMID, injection, SEL parked on REF, bias on
   * - addr[2:0], wdata[7:0], we, rdata[7:0]
     - in, out
     - synchronous register port, rdata one cycle after addr

States
------

.. list-table::
   :header-rows: 1

   * - State (code)
     - Outputs
     - Exit
   * - Reset (0)
     - pump off, PRESET, bias on
     - after 48 cycles to Band search
   * - Band search (1)
     - pump off, PRESET, ring free, band under trial
     - search done, or the band overridden, to Align
   * - Align (2)
     - pump off, PRESET and INJ_EN, ALIGN for the first 2 cycles
     - after 4 cycles to Acquire. The REFT edge after ALIGN falls is the first injection, and div8's
       first window comes a cycle later, at the edge that enters Acquire
   * - Acquire (3)
     - pump on at 2x, injection
     - 32 cycles in a row without OUTWIN to Locked. VCLO or VCHI, or 64 cycles without such a
       run, to Band search as a failed round
   * - Locked (4)
     - pump on at 1x, injection
     - after 16 cycles to Trim, or to Track if the trim is overridden or was already found
   * - Trim (5)
     - pump on at 1x, injection, code under trial
     - search done, or the trim overridden, to Track
   * - Track (6)
     - pump on at 1x, 2x from the first OUTWIN flag until 16 clean cycles
     - OUTWIN in 4 of the last 16 cycles to Acquire. VCLO or VCHI for 8 cycles in a row to Band
       search. The trim override released on a loop that was never trimmed, to Trim
   * - Fail (7)
     - pump off, PRESET, no injection, last good band
     - a restart through the mode register, or reset

Locked and Trim leave on loss of lock by the same rules as Track, and a trim that is cut short
keeps the previous code. VCLO and VCHI reach the state logic two cycles after they are sampled,
so Acquire leaves on the third edge after the pin rises and Track on the tenth. Three failed
rounds in a row set CAL_FAIL and go to Fail. The count of failed rounds clears when Locked is
reached. A trim search that saturates sets CAL_FAIL, keeps the previous code and goes on to
Track, since the loop is locked with its untrimmed offset. After a loss of lock the loop relocks
without a new trim search. A restart or reset runs calibration again.

In fixed narrow mode the pump stays at 1x in every state, and in fixed wide mode at 2x.

Band search
-----------

Each trial band runs the ring free at VMID for 4 cycles to settle and then reads DIVPH over 32
reference cycles. The drift is the sum of the phase steps between successive legal codes. A
positive drift means the ring is fast, so the next trial goes to a higher band (more capacitance).
At 3.2 GHz one Johnson state over 32 cycles is 0.39% of frequency, and a 4% band step is about 10
states.

The trials start at band 16 and step by 8, 4, 2 and 1 in the measured direction, clamped at bands
0 and 31. When the step of 1 points to a band not yet tried (this happens only at band 0), that
band is tried as well. The band kept is the one with the smallest measured drift of all those
tried, so both neighbours of the target are compared. A search takes 5 trials (190 cycles), or 6
at the band 0 end.

DIVPH is sampled once a reference cycle, so a step is known only modulo 8 states, and each step is
wrapped into a window of 8 states. The first trial of a search takes the window -4 to +3, which
holds a ring from 50% slow to 37.5% fast. Every later trial takes its window from the trial before
it, because the bands are monotonic. A trial reached from a slow reading runs faster than that
trial, so its window starts at floor((drift - 1)/32). A trial reached from a fast reading runs
slower, so its window ends at ceil((drift + 1)/32). The drift over 32 cycles gives the mean step to
within 1/32 state, so a later trial reads with the right sign and size whenever it lies less than
5.9 states a cycle (74% of 3.2 GHz) from the trial before it. The largest such distance is the
first stride of 8 bands, 3.0 states with the model's bands at tt (4% steps) and 4.1 states with
those fitted at ff with slow passives. The window start is held between -8 (a stopped ring) and +7.

An illegal code is skipped, and the next legal code then spans both cycles and is wrapped into the
same window. That is exact while twice the step lies in the window, which holds near 3.2 GHz, so on
a trial far from it each illegal code can cost 8 states of drift.

The first trial's window misreads band 16 when it runs more than 3 states a cycle fast (37.5%),
which at 4% steps is the target above band 25. Such a search ends on a band that Acquire cannot
lock, and the retry rounds start at band 24 and then at band 8.

tests/test_band_search.py runs the search alone around an ideal ring with four band tables (4% and
6.5% steps, 4% up to band 16 and 12% beyond it, and steps that widen towards band 0 until a stride
of 8 is 60%). Every target a quarter or three quarters into a gap, where the first window reads
band 16, must end on the nearest band.

The sequencer holds the start for as long as the next state is Band search, and the search takes
it whenever it is idle and has not just finished. A start cannot be missed, so Band search never
waits for a search that did not run.

Trim search
-----------

The trim searches the 6-bit balance code for a 50% rate of EARLY, from the most significant bit
down. Each trial code settles for 32 cycles (the error falls by 0.875\ :sup:`32`) and EARLY is then
counted over 32 cycles. More than 16 counts mean the recirculated edge is still late, and the bit
is kept, because a higher code sinks more current from VCTRL. A full search takes 6 trials (384
cycles). If every bit was cleared, code 0 is tried last to tell a balance between codes 0 and 1
from a trim that saturates. The trim saturates when it ends at code 63 with EARLY still above 50%,
or at code 0 with EARLY at or below 50%.

Overrides
---------

A write to BAND_OVR or TRIM_OVR with bit 7 set drives its code to the macro from the clock edge
after the one that takes the write. While the override is set, the code is also stored as the
band or trim code in use, so its release leaves the code where it was.

.. list-table::
   :header-rows: 1

   * - Written in
     - Band override
     - Trim override
   * - Band search
     - the search ends at once, and Align follows at the overridden band
     - the code is driven at once, and Locked goes on to Track without Trim
   * - Trim
     - the band is driven at once. A step of a whole band (about 4%) loses lock, and the loop
       relocks at that band and trims again
     - the search ends into Track without CAL_FAIL, and the loop is not marked trimmed
   * - Track
     - the band is driven at once. The loop relocks at that band and returns to Track without Trim
     - the code is driven at once, and Track is held

A band override also ends every later Band search as it enters, so an Acquire that fails at the
overridden band still counts its rounds and sets CAL_FAIL after three. Releasing the band override
on a loop whose band search never finished (the override ended it, or was written before it)
starts Band search from Acquire, Locked, Trim or Track. On a searched loop the overridden band stays
in use after the release, and a wrong band is found by the loss-of-lock rules. Releasing the trim override
in Track on a loop that was never trimmed starts Trim, which ends near the balance code. On a
trimmed loop the overridden trim code stays in use after the release.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
   * - 0
     - STATUS
     - read
     - [2:0] state, [3] locked (Locked, Trim or Track), [4] CAL_FAIL, [5] WIDE, [7:6] failed
       rounds
   * - 1
     - BAND
     - read
     - [4:0] band driven to the macro
   * - 2
     - TRIM
     - read
     - [5:0] trim code driven to the macro
   * - 3
     - MODE
     - read, write
     - [1:0] mode (0 adaptive, 1 fixed narrow, 2 fixed wide, 3 adaptive), [7] restart on write,
       reads 0
   * - 4
     - BAND_OVR
     - read, write
     - [4:0] band, [7] override enable
   * - 5
     - TRIM_OVR
     - read, write
     - [5:0] trim code, [7] override enable
   * - 6
     - DRIFT
     - read
     - drift of the band kept by the last search, Johnson states over 32 cycles, two's
       complement
   * - 7
     - LOSSES
     - read
     - exits from Locked, Trim or Track on loss of lock, saturating at 255

Writes to read-only addresses are ignored. Every register resets to 0 except the override codes
(band 16, trim 32). The register port takes writes from the second CKREF edge after rst_n rises,
when the reset synchroniser releases the register block; a write before that is lost. A write to MODE takes effect on the next cycle, and a write during Reset
sets the mode before the pump is first enabled.

Synthesis
---------

``tests/test_rtl.py`` reads rtl/ with Yosys read_slang, synthesises it to generic cells and fails
on any latch, logic loop or problem that ``check`` finds. The run on this release gave 1400
generic cells, of which 255 are flip-flops. After flattening, the same test checks that VCLO, VCHI
and each DIVPH bit reach exactly one flip-flop and no other cell. The check is shown to fail on
OUTWIN, which feeds the loss-of-lock logic directly.

Layout
------

The logic is placed and routed by the stock OpenROAD flow scripts of this machine
(``$FLOW_HOME``, platform asap7) from flow/config.mk and flow/constraint.sdc. ``make flow`` runs
flow/flow.py, which empties build/flow, takes ``rtl/*.sv`` through the flow to a routed design
there, times the result and prints the flow bench's figures. Run by signoff, the script works in
its own run folder instead. Synthesis reads the SystemVerilog with read_slang and maps it to the slow
library. Placement, clock tree synthesis and the repairs after them see the slow and fast
libraries together, with a hold margin of 20 ps. The core is sized for 40% utilisation with a
2 µm margin and a placement density of 0.55. Every OpenROAD step runs on 2 threads, and neither
density fill nor the grid drop analysis is run.

.. list-table:: Constraints (flow/constraint.sdc, in ps and fF)
   :header-rows: 1

   * - Ports
     - Constraint
     - Reason
   * - ckref
     - clock of 2500 ps (400 MHz)
     -
   * - early, outwin
     - input delay of 200 (max) and 20 (min) after the falling edge of ckref
     - The sampler retimes them on the falling edge, so they are half-cycle paths. The delay covers
       its flop's clock-to-Q at the slow corner and the wire to the logic.
   * - divph, vclo, vchi
     - false path
     - asynchronous, each passes a two-flop synchroniser
   * - rst_n
     - false path
     - enters only the reset synchroniser, whose output is timed to every flop by recovery and
       removal checks
   * - addr, wdata, we
     - input delay of 1000 (max) and 50 (min)
     - the register master in the PHY runs on CKREF and takes 40% of the cycle for its clock-to-Q
       and route
   * - rdata
     - output delay of 1000 (max) and 0 (min), 5 fF load
     - the master's route and setup
   * - band, trim, wide, pump_en, preset, inj_en, align, bias_en
     - output delay of 500 (max) and 0 (min), 2 fF load
     - a kit inverter and the route to the macro, and INJ_EN and ALIGN must settle before the next
       REFT edge in div8

Every cell and net is derated by 5% (0.95 early, 1.05 late), and every input other than ckref is
driven by a BUFx2.

After the flow, flow/timing.tcl loads 6_final.odb with the flow's final SDC and its extracted
parasitics in one OpenROAD session at three Liberty corners of the platform: slow (0.63 V, 100 C),
fast (0.77 V, 0 C) and typical (0.70 V, 25 C). Clocks are propagated. The setup and hold slack are
the worst of the slow and fast corners. The power is the total at the typical corner at 400 MHz,
with every data input toggling in 10% of the CKREF cycles at 50% duty and that activity propagated
through the logic. The route violations are the detailed router's count after its last pass plus
the antenna violations of its final check. The script fails where the final SDC lacks the 5%
derates, where a flow step fails, or where a report, a section of one or a value in it is missing
or cannot be read.

Note that the platform's Liberty corners are not the project's ss and ff corners (0.665 V at
125 C and 0.735 V at -40 C).

.. list-table:: Flow bench figures (run of ``signoff sim signoff/heimux.toml flow`` on this release)
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - route_violations
     - 0
     - 0
   * - setup_slack_ps
     - 165.114 ps (slow corner, 653.826 ps at fast)
     - at least 0
   * - hold_slack_ps
     - 23.693 ps (fast corner, 26.936 ps at slow)
     - at least 0
   * - power_mw
     - 0.3097 mW
     - reported
   * - cells (fill and tap cells excluded)
     - 2030 (255 flip-flops)
     -
   * - area
     - 258 µm² (45% of a 571 µm² core)
     -

The worst setup path runs from OUTWIN through the count of loss-of-lock flags over the last 16
cycles and the sequencer's next state to the band search's start, inside the half cycle that the
sampler leaves. The worst hold path is the DIVPH synchroniser's second flop.

doc/logic_layout.png is drawn from the run's 6_final.gds by flow/layout_png.py (``make layout``).
It shows the routing layers M2 (blue), M3 (green), M4 (red), M5 (orange), M6 (violet) and M7
(cyan). The wide M5 and M6 stripes are the power grid, and the thin M2 lines along every row are
the cell rails.

.. image:: logic_layout.png
   :alt: routed logic

Loop model
----------

heimux/model.py holds the sampled model of the loop and a per-cycle model of the analog macro.
Injection resets the line phase each reference cycle, so the error of the recirculated edge obeys
e[k+1] = (1 - β)·e[k] with β = N·Kvco·T²·G/C, where G is the slope of the pump's measured charge
per comparison against phase error (Icp for an ideal pump). The closed loop is
T(z) = β·z⁻¹/(1 - (1 - β)·z⁻¹). The reference-to-output jitter transfer of the edge a fraction a
of a reference period after injection is H(z) = 1 + a·β(1 - z⁻¹)/(1 - (1 - β)·z⁻¹), because the
injected edge follows the reference directly. Its peaking, 1 + 2aβ/(2 - β) at the Nyquist
frequency, is reported for the last edge before injection (a = 7/8).

The per-cycle model is stepped once a CKREF cycle with the logic's outputs and returns DIVPH,
EARLY, OUTWIN, VCLO and VCHI, with VCTRL, the phase error at CK0, the line frequency and whether
the cycle injected. It keeps the ring phase in line periods since the last window edge of div8.
Inside the select window the reference edge is injected and the phase restarts from it. Outside the
window the ring runs on uninjected, and the tri-state PFD compares every reference edge with every
window edge. The pump's charge for each PFD pulse is read from its table, with the end slopes
beyond it. Each flop of the PFD falls with its own input, so UP lasts at most REFI's high time
(half a reference period) and DN at most FBI's (half a line period). A window edge that leads the
reference edge by more than FBI's high time gives that short DN and then UP until REFI falls, which
speeds the ring up further, so a ring far too fast runs to VLO rather than back to the target.
Under ALIGN the ring and divider are parked, and the edge after release injects without a
comparison. At those reference edges FBEN is low, and the reference flop holds UP for REFI's whole
high time. That pulse runs on after the edge, so it is charged at the levels the logic sets at that
edge. EARLY carries Gaussian noise from the fixed seed, so its rate is 50% where the arbiter sees
no error.

Every parameter is in the dataclass MacroParameters, whose defaults are the design values.
``save_parameters`` and ``load_parameters`` write and read them as JSON. A file that is missing,
not JSON, lacks a key, has an unknown key or holds a value out of range is refused.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Design value
     - Meaning
   * - ref_hz
     - Hz
     - 400e6
     - reference frequency
   * - ratio
     -
     - 8
     - line cycles a reference cycle
   * - band_hz
     - Hz
     - 3.2e9 × 1.04\ :sup:`16 - b`
     - line frequency of each of the 32 bands at VMID
   * - kvco_hz_per_v
     - Hz/V
     - 2e9
     - line gain of each band where the loop sits (the ring speeds up as VCTRL falls)
   * - cap_f
     - F
     - 1e-12
     - capacitance on VCTRL
   * - pump_error_s
     - s
     - -300 to 300 ps, 15 points
     - phase errors of the pump tables (positive: recirculated edge late)
   * - pump_charge_narrow_c, pump_charge_wide_c
     - C
     - 80 µA and 160 µA times (8 ps - error)
     - charge into VCTRL per comparison at 1x and 2x; its value at zero error sets the untrimmed
       offset
   * - trim_charge_narrow_c, trim_charge_wide_c
     - C
     - 4e-17, 8e-17
     - charge taken from VCTRL per code above trim_mid, at 1x and 2x (0.5 ps a code)
   * - trim_mid
     -
     - 32
     - balance code
   * - residue_s
     - s
     - 1e-12
     - how much later the PFD and arbiter see the feedback than CK0 does
   * - arbiter_offset_s
     - s
     - 0
     - offset of the EARLY arbiter
   * - arbiter_noise_s
     - s
     - 0.3e-12
     - rms phase noise of the arbiter's decision, estimated by the sampler bench from the thermal
       noise of the arbiter's pairs over its race
   * - select_early_s, select_late_s
     - s
     - 90e-12
     - select window for a reference ahead of and behind the recirculated edge
   * - outwin_early_s, outwin_late_s
     - s
     - 25e-12
     - OUTWIN window on the same two sides
   * - vlo_v, vmid_v, vhi_v, vdd_v
     - V
     - 0.25, 0.35, 0.45, 0.70
     - VCTRL window, preset level and rail
   * - preset_tau_s
     - s
     - 2.5e-9
     - time constant of PRESET, the slower of the cpump bench's approaches to VMID from VLO and
       from VHI (time to 1/e of the starting distance)
   * - bias_settle_s
     - s
     - 80e-9
     - time for the pump current to reach 99% after BIAS_EN
   * - seed
     -
     - 1
     - seed of the divider's start phase and the arbiter noise

Logic bench
-----------

``make logic`` runs ``python3 tb/logic_bench.py`` through ``signoff sim``. It builds rtl/ once with
Icarus and runs every case in one cocotb simulation around the per-cycle model at design values.
Each case starts with 4 cycles of reset, and its cycles are counted from the release. A second
simulation leaves the macro inputs undriven, holds reset for 4 cycles and counts the outputs with
an X or Z bit under reset and 40 cycles after it. The bench prints a line per case and the figures
``failures`` (cases with a failed check) and ``unknown_outputs``. A case that fails is counted and
stays in the bench.

The macro inputs are driven on the falling edge of CKREF, except in the cases that change VCLO or
VCHI at a rising edge. There each change is written in the time step of the edge, either before
the flip-flops sample (an immediate write, so the synchroniser takes the new level) or after them
(a scheduled write, so it takes the old one). The level that the pin settles to is set apart from
the level taken. A zero-delay simulation cannot show a metastable or split capture, so these cases
check that the logic recovers from either outcome, and that the level taken reaches the state
logic two cycles later.

.. list-table::
   :header-rows: 1

   * - Case
     - Check
   * - cold_phase_0 to 7
     - cold start with a random divider phase when injection starts and VCTRL from 0.2 to 0.5 V.
       Lock by cycle 800 (2 µs), nearest band, no CAL_FAIL, trimmed error within 0.75 ps of the
       residue
   * - rail_low, rail_high
     - the ring drifts 10% in Track until VCTRL passes VLO or VHI, then Band search, relock on the
       nearest band
   * - wrong_band
     - band overridden 6 bands off. CAL_FAIL after three rounds, Fail, trim kept at 32
   * - band_beyond_range
     - target faster than band 0. CAL_FAIL, Fail
   * - untrimmable_offset
     - 40 ps untrimmed offset, beyond OUTWIN. CAL_FAIL, Fail, never Locked
   * - trim_saturates
     - 20 ps untrimmed offset. Trim saturates, CAL_FAIL, code kept at 32, Track
   * - restart_after_fail
     - after wrong_band, override off and restart. Relock on the nearest band with CAL_FAIL clear
   * - offset_16ps
     - 16 ps untrimmed offset still leaves Acquire and reaches Trim
   * - boost_first_flag
     - a 40 ps reference phase step in Track. 2x on the cycle after the first OUTWIN flag, 1x after
       16 clean cycles, Track held
   * - three_flags_hold, four_flags_acquire
     - three flags in 16 cycles hold Track, four go to Acquire and relock
   * - reset_in_track
     - reset for 3 cycles in Track. Pump off, PRESET, no injection and bias off under reset, then a
       new cold start to the nearest band
   * - registers
     - writes and reads of every register, read-only addresses unchanged, status in Track
   * - vchi_edge_high, vchi_edge_high_taken, vclo_edge_high
     - in Track the input changes at four edges, taken alternately high and low, then stays high
       for 10 edges (vchi_edge_high_taken: taken high at all 10 edges from the first). Band search,
       relock on the nearest band and Track without Trim, never Fail, no CAL_FAIL
   * - vchi_edge_low
     - in Track, 7 runt pulses at the edge, taken high and settling low, then a change at each of
       6 edges, taken one edge late. Never 8 edges high in a row, Track held, no CAL_FAIL
   * - vchi_edge_acquire_high, vchi_edge_acquire_low
     - one change in Acquire, taken high (a failed round, Band search, relock to Track, no
       CAL_FAIL) or taken low with the pin high until the falling edge (Locked, Trim and Track
       with no Band search)
   * - search_without_start
     - in Track the state register is written to Band search with no start, as a split capture of
       a raw input could leave it. The search runs, and the loop relocks on the nearest band and
       returns to Track without Trim
   * - band_override_search
     - target at band position 16.45, band 17 written in Band search and released in Track at
       cycle 600. The search ends at once and the loop locks at band 17 by cycle 160. The search
       never finished, so the release starts Band search, and the loop relocks on the nearest band
       and returns to Track without Trim, with no CAL_FAIL
   * - band_override_trim, band_override_track
     - the same target, band 17 written in Trim or Track and released in Track. Band 17 from the
       write on, Track held across the release, no CAL_FAIL. Written in Trim, the loop relocks and
       trims again. Written in Track, it relocks without Trim
   * - trim_override_search, trim_override_trim
     - trim 40 written in Band search or in Trim, released in Track at cycle 600. Track without
       Trim (from Trim at once, without CAL_FAIL), code 40 until the release, then Trim, ending
       within one code of the balance (48) with the trimmed error
   * - trim_override_track
     - trim 40 written and released in Track on a trimmed loop. Code 40 kept after the release,
       Track held, no CAL_FAIL
   * - band_override, trim_override
     - an overridden band locks, an overridden trim skips Trim and gives the expected error
   * - mode_narrow, mode_wide
     - WIDE stays 0, or 1, through cold start and an OUTWIN flag in Track
   * - illegal_divph
     - illegal codes on every 7th cycle and a burst of the whole illegal cycle during Band search.
       Nearest band kept
   * - gap_B_25, gap_B_75
     - the target a quarter and three quarters of the way from band B to B + 1, for every gap. The
       band kept after lock is the nearest
   * - far_fast_trial
     - bands 6.5% apart and the target at band position 14.3, so band 8, the second trial, runs
       49% fast. The first search ends on the nearest band, and the loop locks by cycle 400
   * - far_slow_trial
     - bands 15% apart and the target at band position 17.3, so band 24, the second trial, runs
       61% slow. The first search ends on the nearest band (the case stops in Align, because a
       15% step leaves that band outside the select window)
   * - step_adaptive, step_narrow
     - a 3% reference frequency step in Track, adaptive and fixed narrow. Settled within 1 ps

The run of ``signoff sim signoff/heimux.toml logic --corner tt`` on this release gave the figures
below. They come from the model at design values.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - failures
     - 0 of 105 cases
   * - unknown_outputs
     - 0
   * - Cold start to the end of Locked, 3.2 GHz at band 16
     - 292 cycles, 0.73 µs (reset 49, band search 191, align 4, acquire 32, locked 16)
   * - Worst cold start over the band gaps
     - 512 cycles, 1.28 µs (target above band 25, second round)
   * - Settling within 1 ps after a 3% step, adaptive and fixed narrow
     - 17 and 34 cycles, ratio 0.50

Cases for other benches
-----------------------

tb/runner.py builds the RTL once (``LogicBench()``) and runs a list of cases with
``run_cases(parameters, cases, trace=False)``, where parameters is a JSON file or a
MacroParameters. It returns a record per case with passed, reasons, lock_cycle, lock_us, the final
state, band, trim and CAL_FAIL, settle_cycles where asked, and the per-cycle trace when trace is
set. A case is data, and tb/cases.py has helpers for cold starts, band positions and frequency
steps.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - name, cycles
     - unique name and the number of cycles after reset
   * - params
     - changes to the parameters for this case
   * - start
     - vctrl, divider_phase, injection_phase (set when INJ_EN or ALIGN first rises, unless ALIGN
       parks the divider) and freq_scale (a factor on every band frequency)
   * - mode
     - value written to MODE at cycle 0
   * - stop_at
     - state code at which the case ends early
   * - events
     - at a cycle: set (ref_hz, freq_scale or leak_a of the macro), ramp with ramp_cycles,
       phase_step_s (a later reference edge), write, read with an expected value and mask,
       reset for a number of cycles, divph (codes that replace the macro's), edge (changes of
       vclo or vchi at the rising edges of successive cycles, each given as the level taken and
       the level settled), upset (a state code written into the state register)
   * - expect
     - state, cal_fail, band, trim, trim_near, nearest_band, lock_by, reaches, never, never_after,
       sequence, state_at, hold_state, holds (a traced signal at one value over a span of cycles),
       error_ps, wide_always, boost, reset_levels, settle_after

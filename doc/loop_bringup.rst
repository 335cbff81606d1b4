Loop bring-up
=============

The loop was first closed on behavioural stand-ins of every block, then on transistors. This page
records the runs that were made on the way, all at tt and all from the schematic.

Behavioural loop
----------------

``make behavioural`` runs the whole loop with every block replaced by its stand-in in
benches/behavioural (B sources and XSPICE gates with explicit delays, the same ports as the
transistor blocks). It needs no transistor models. The deck starts parked on REF, releases on a
REFT edge, applies a 20 ps reference step at cycle 8 at 2x and drops to 1x at cycle 28, over 48
reference cycles.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cycles to stay within 1 ps after the step
     - 8
   * - Static phase error, cycles 32 to 47
     - 0.36 ps
   * - VCTRL at the end, drift over the last 16 cycles
     - 0.349 V, 0.000 mV
   * - β at 2x (fit over cycles 9 to 19, before the stand-ins got output resistors)
     - 0.24, against 0.257 from the stand-in's own gain

The stand-ins need a 0.5 ps maximum step, because the XSPICE bridges only see an edge at a time
point and the PFD then has a dead zone of one step. At 1 ps the loop still locks, with 11 settling
cycles and β read as 0.38. The run took about 6.5 minutes. A step of 0.25 ps was not tried, so the 0.5 ps
figures are not confirmed under halving.

Transistor loop
---------------

The loop bench (``make loop``) runs every block as transistors, 783 devices with the kit inverters
that stand for the logic's outputs. It first runs the block decks at the corner, fits the model,
runs the logic around it in cocotb, and then starts runs A and B from the band, VCTRL and trim
code that the logic reached, with the bias and pump settled by a short run of those blocks. Its
figures at each corner are in the README.

Maximum step
------------

``make step-compare`` runs the loop bench at one corner twice, at a 1 ps and a 2 ps maximum step
(``signoff sim ... loop --at max_step=1e-12,2e-12``), and prints every figure of both. The rule
is that the chosen step gives the static error within 0.2 ps and both β within 3% of the 1 ps run.

On the first-cut netlist (460 devices, band 9) a 2 ps step met the rule: β 0.2148 against 0.2151
at 2x and 0.1317 against 0.1296 at 1x (1.6%), static error 4.672 against 4.634 ps and 6.878
against 6.867 ps. 3 ps did not: β 4.6% and 5.7% low.

On the repaired netlist (783 devices) the comparison was run once at tt, band 12, with the pump
enabled at cycle 3, the step at cycle 6 and 20 and 26 cycles (schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 ps
     - 2 ps
   * - Run A, static error (2x, mid trim)
     - -0.853 ps
     - -1.132 ps
   * - Run A, fitted β
     - 0.4388
     - 0.4821
   * - Run B, static error (1x, code 31)
     - 0.055 ps
     - 0.076 ps
   * - Run B, fitted β
     - 0.4063
     - 0.4952
   * - Accepted time points, A and B
     - 50,380 and 65,454
     - 28,690 and 37,307
   * - Device-points, A and B
     - 39.4 and 51.3 million
     - 22.5 and 29.2 million
   * - Run time, A and B, beside other runs
     - 1094 and 1501 s
     - 795 and 1084 s

The 2 ps step does not meet the rule here: run A's static error is 0.28 ps off and the fitted β
are 10% and 22% off. Neither fit measures the loop gain. Both runs were still relaxing from a kick
of the first comparisons after the pump was enabled (Design failures, Kick of the first
comparisons) when the step came, and at 2 ps each cycle's error carries about ±0.3 ps of step noise
against a relaxation of β × 20 ps, about 3 ps at 1x. The first error after the step, which is
β times the step, gives 0.153 at 1 ps and 0.151 at 2 ps for run B. The 1 ps runs cost 39 and 51
million device-points against the bound of 30 million, so the bench keeps 2 ps, and the choice of
step stays open on the pending list (``step_choice``).

It was run again (``make step-compare``, tt, band 12) once the runs started with their supplies in
the initial conditions and from settling runs in their own modes (Design failures, Kick of the
first comparisons), with the pump enabled at cycle 3, the step at cycle 6 and 18 and 20 cycles,
and with β fitted from the change of VCTRL at each comparison and the static error as the level
of the errors under that β (schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 ps
     - 2 ps
   * - Run A, static error (2x, mid trim)
     - -0.472 ps
     - -0.578 ps
   * - Run A, β
     - 0.2794
     - 0.2692
   * - Run B, static error (1x, code 31)
     - -0.047 ps
     - 0.188 ps
   * - Run B, β
     - 0.1670
     - 0.1652
   * - rms of the errors about the fitted response, A and B
     - 0.033 and 0.013 ps
     - 0.258 and 0.165 ps
   * - Line gain at the lock point, from the free runs
     - 3.293 GHz/V
     - 3.246 GHz/V
   * - Device-points, A and B
     - 35.5 and 39.4 million
     - 20.2 and 22.5 million

2 ps still misses the rule, by less: β at 2x is 3.7% off and at 1x 1.1%, run A's static error
0.11 ps and run B's 0.24 ps. Read over the first 16 cycles, as the bench now runs, run B is 0.37
ps off and β 3.3% and 0.1%. A 2 ps step scatters each cycle's error by about 0.2 ps and puts the
lock point 1.7 mV off (at 1 ps the line runs 0.17% faster at the same VCTRL). 1 ps runs of 16 cycles would still
cost about 31 million device-points a run, over the bound of 30 million, and about twice the time
of the 2 ps runs on the path that sets the length of CI. The bench keeps 2 ps; the choice stays
open on the pending list.

A third attempt ran the loop bench once at tt at a 1.5 ps maximum step (``signoff sim ... loop
--corner tt --at max_step=1.5e-12``, 16 cycles a run, schematic). Against the 1 ps run above it
gives run A's static error -0.466 against -0.472 ps and β 0.2751 against 0.2794 (1.5%), and run
B's static error -0.120 against -0.047 ps and β 0.1657 against 0.1670 (0.8%), so it meets the
rule, but the 1 ps run it is held to was 18 and 20 cycles long, not 16. The runs cost 21.8 million
device-points each, within the bound, and took 647 and 665 s beside the residue seeds. At ff the
2 ps runs of 20.4 million device-points set the length of the whole CI run, and 1.5 ps would
lengthen them by about a fifth, which the 60 minutes of CI did not then leave room for beside the
quad and duty benches.

Once the loop bench ran only the nominal cold start around the model, a clean-clone CI run took
2096 s, so the few minutes that 1.5 ps adds at ff fit with room to spare, and the loop runs now use
a 1.5 ps maximum step. The comparison it rests on is the one above, against the 1 ps run of 18 and
20 cycles on the core before its scaling for matching. A 1 ps run of 16 cycles on the scaled core
has not been run. ``make step-compare`` now runs 1 ps against 1.5 ps.

Run length and run B's start
----------------------------

Run B runs after run A, at the code that nulls run A's balance at the sampler, so the loop bench's
chain at ff holds both runs one after the other. Each run is 15 reference cycles: the pump from
cycle 3, the 20 ps step at cycle 5, and lock judged over the last six cycles, from four cycles after
the step on. At ff a cycle costs about 2,320 accepted time points of 808 devices, so a run takes
about 28 million device-points, within the bound of 30 million (16 cycles took 30.0 million in a
clean-clone CI run). Run B starts from run A's VCTRL moved by the difference between run A's balance
and run B's predicted one and by the offset that the step's overshoot takes back, so that it lands
near its balance at the comparison after the step; its step is scaled down with that offset until
the step's own comparison sees 20 ps (Design failures, Run B's start from run A).

Cold acquisition
----------------

Run C takes the whole macro on transistors through the logic's start of the loop, which runs A and
B, started in lock, leave out. It runs at the band that the logic reached around the model, with the
bias and pump settled by a short run with the pump off and PRESET on and VCTRL starting at VMID. The
ring is parked on REF for the operating point and released with injection off by the first
reference edge, so it runs free for one cycle of Band search. From then on each pin takes the level
that the RTL gave it in the model's nominal cold start, 100 ps after each reference edge, through a
kit inverter: two cycles of ALIGN, two more cycles with the pump off while div8 is released and
opens its first window, and then Acquire, whose levels the RTL holds for as long as it stays there.
The run ends with the read of the fourteenth cycle of Acquire, 19 reference cycles in all.

The bench prints, for every cycle, the state and the pins, VCTRL, VCLO and VCHI as the logic takes
them, OUTWIN, how long UP and DN were high, and the feedback edge that FBEN passed against its
reference edge at the PFD with how long that edge stayed high. ``cold_rail_cycles`` counts the
cycles of Acquire with VCLO or VCHI, on any of which the logic would end Acquire as a failed round,
and ``cold_unwindowed_cycles`` the cycles with the pump on and no window from div8. A run is 808
devices for 34,800 (ss) to 43,900 (ff) accepted time points, 28.1 to 35.5 million device-points, in
the clean-clone CI run of commit 47b5ecc. It runs at nice 0, below runs A and B.

Line memory
-----------

The memory bench (``signoff sim ... memory``) measures γ, the share of a ring edge's lateness at
mux A that the line carries into the next cycle. Its runs hold the macro's ring with every block
that loads T4 and REFP or makes SEL (the reference buffer, replicas R and F with their receivers,
the six qbufs and the divider), 520 devices with the kit inverters on the controls. The pump, pfd,
sampler, window comparator, bias and filter are left out, and VCTRL is held by a source at the line
bench's 3.2 GHz point of its lock band. The ring is parked on REF, released by the first REF edge,
and compared at three more. REF moves by 5 ps from the second comparison on, later in one run and
earlier in the other, and the two runs go side by side.

The skew at mux A is the T4N edge less the REFP edge, positive when the ring's edge is late, so the
step moves it by -10 ps between the runs. γ is minus the change of the skew one comparison later
over that step, and the per-cycle error at CK0 that the loop bench reads gives the same figure
(``gamma_ck0``). The slope of mux A is the move of AP's injected edge over the move of REFP. The
offsets are interpolated to zero skew. ``line_offset_ps`` is the delay from AP to CK0 of the injected
edge less that of the ring's own edges in the same cycle, positive when the injected edge reaches
CK0 late, which lowers the error at CK0 by as much. ``mux_offset_ps`` is REFP to AP of the injected
edge less T4N to AP of the ring's own edges.

A run is 520 devices for 6,050 (ss) to 7,800 (ff) accepted time points, so the bench costs 8.1
million device-points at ff, 7.3 million at tt and 6.3 million at ss (signoff sim memory). Under a
load of about 20 on 8 cores the two runs at ff took 125 and 117 s of analysis time. The loop bench
passes its own pool and runs them side by side, and the bench alone runs them one after the other,
so that three corners or crossings hold three ngspice processes.

Both checks were run once at tt on the divider of this release, with copies of the bench's runs
outside signoff. Halving the maximum step to 0.75 ps moved γ from 0.046 to 0.041, the slope of mux A
from 1.021 to 1.027 and the line offset from -0.164 to -0.159 ps, at 11,470 accepted time points a
run against 7,010. The skew at the step moved by 0.8 ps, which is the ring's period moving by 0.03%
with the step. With REF moved by -10, -5, 0, +5 and +10 ps at 1.5 ps, γ read 0.024 over ±10 ps and
0.046 over ±5 ps, and -0.035, 0.030, 0.061 and 0.040 over each 5 ps between them. The skew one
comparison after the step scatters by about 0.15 ps from run to run, because each run's REF edges
set other time steps in the ring, so γ over ±5 ps is good to about ±0.03.

Blocks swapped one at a time
----------------------------

``make swap`` runs the loop at tt twelve times, from all stand-ins to all transistors, taking the
blocks over in the order lfilt, bias, cpump, vcwin, pfd, phsampler, refbuf, qbuf, injmux, dcell,
div8. Each run is 20 reference cycles at a 1 ps maximum step and 2x throughout, with a 20 ps
reference step at cycle 8, and lock is judged over its last 6 cycles as in the loop bench. The
band and VCTRL are those of the stand-in line (band 16, 0.349 V) until the dcell is swapped, then
those of the transistor line (band 9, 0.365 V).

The run of ``make swap`` on the first-cut netlist gave the table below. It was not repeated on
the repaired netlist, and the swap script has no stand-ins yet for the receiver and tap buffer.

.. list-table::
   :header-rows: 1

   * - Blocks on transistors
     - Result over the last 6 of 20 cycles
     - Mean error (ps)
     - Run time (s)
   * - none
     - held
     - 1.13
     - 139
   * - lfilt
     - held
     - 1.13
     - 153
   * - + bias
     - failed: the log carries "singular matrix" at the logic supply of the BIAS_EN inverter, which
       the runner counts as a failure; the run itself finished, and its error fell from 3.2 to 1.1 ps
     - 
     - 
   * - + cpump
     - held
     - -1.29
     - 246
   * - + vcwin
     - held
     - -1.29
     - 282
   * - + pfd
     - not held: still settling, wander over 3 ps in the last 6 cycles (error rising from 0.9 to
       4.3 ps)
     - 3.18
     - 365
   * - + phsampler
     - not held, as with pfd
     - 3.19
     - 485
   * - + refbuf
     - held
     - 3.17
     - 507
   * - + qbuf
     - held
     - 4.13
     - 628
   * - + injmux
     - failed: no operating point (NaN) with the transistor mux next to the stand-in line and divider
     - 
     - 
   * - + dcell
     - failed: no operating point, as with injmux
     - 
     - 
   * - + div8 (every block on transistors)
     - not held: still settling at 20 cycles (error rising from -1.0 to 3.6 ps); the 48-cycle loop
       bench run of the same circuit holds lock
     - 1.68
     - 916

The stand-ins' outputs first drove the pins from ideal sources, and every mixed run from the
transistor pump on stopped with "timestep too small" on a stand-in's output. A 100 Ω resistor was
put behind each stand-in output, after which those runs finished. The two runs with the
transistor mux or delay cell next to the stand-in divider still find no operating point, so the
swap of those two blocks is shown only by the run with every block on transistors. The 20-cycle
runs are too short for the 1x-like settling that the transistor PFD and sampler bring, so "not
held" there means not yet settled, not a loss of lock.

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

The loop bench (``make loop``) runs every block as transistors, 460 devices with the kit inverters
that stand for the logic's outputs. Its figures are in the README. In the same whole signoff run
the bench at ss found band 3 at 0.349 V and held lock in both runs, with an untrimmed static phase
error of 3.5 ps, β of 0.225 at 2x and 0.132 at 1x, and 0.46 mW. At ff its first free-running run
stops with "timestep too small" at REF_IN.

Blocks swapped one at a time
----------------------------

``make swap`` runs the loop at tt twelve times, from all stand-ins to all transistors, taking the
blocks over in the order lfilt, bias, cpump, vcwin, pfd, phsampler, refbuf, qbuf, injmux, dcell,
div8. Each run is 20 reference cycles at a 1 ps maximum step and 2x throughout, with a 20 ps
reference step at cycle 8, and lock is judged over its last 6 cycles as in the loop bench. The
band and VCTRL are those of the stand-in line (band 16, 0.349 V) until the dcell is swapped, then
those of the transistor line (band 9, 0.365 V).

The run of ``make swap`` on this release gave:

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

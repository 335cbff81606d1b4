Jitter estimate
===============

The random jitter of the 3.2 GHz outputs is estimated at tt in narrow mode from 10 kHz to 200 MHz. It
is an estimate from the schematic and the loop model, never a measurement. ngspice has no periodic
noise analysis and its devices are silent in transient, so the line's sensitivity to charge is taken
from kicked transients, the device noise from .noise at bias points taken from those transients, and
the sum through the loop from heimux/jitter.py. The model bench (``benches/loop.py model``) runs it at
tt only, and benches/noise.py holds the simulations.

Line
----

Injection replaces the line's phase with the reference's once per reference period, so edge i of a
reference cycle (i = 1 to 8) carries the timing noise that the line gathers over i line periods, and
the loop corrects only the mean period. The line is the loaded line of the quad bench (the ring with
replica F, the receiver behind it and the eight buffers on its taps, 314 devices). It free-runs at the
band and VCTRL that its own search finds within 0.1% of 3.2 GHz, at a 1 ps maximum step.

Every stage output of the first half of the ring is kicked in a transient of its own: mux A's feedback
inverter (FPB), its select latch (SP), its output (AP), dcell1 (D1P), dcell2 (D2P), and the tap
buffer's first inverter (XN) and output (T2P). Each run carries 20 kicks of 100 aC, a 2 ps triangular
current pulse, a little over one period apart. Eight kicks are placed over each of the node's two
transitions, from well before the node moves to after it settles, and the other four are spread over
the time between them, where the sensitivity is small. The shift of the four tap crossings, read from
half a period after each kick to the next one, gives the edge shift per unit charge h(τ) in s/C.
Every run carries the pulses of all seven nodes, at zero charge on all but the kicked one, and the
reference run carries them all at zero charge, so every run is stepped at the same forced time points.

The partner of each node (FNB, SN, AN, D1N, D2N, XP, T2N) takes the kicked node's h half a period
later, and its noise is read at its own bias points. The second half of the ring is a copy of the
first, so the line's variance per period is twice the sum over the 14 nodes.

At every kick phase of a node, the ring stage outputs of both halves (28 nodes) are held at the
reference run's levels by DC sources, each through a zero-volt sense source, and every other node
finds its DC level. The short-circuit noise current of the node is read at its sense source through a
noiseless current-controlled voltage source by .noise from 1 kHz to 10 GHz (4 points a decade, SPARSE
solver), and fitted as S(f) = F/f + W. Per line period and node, the white variance is

.. math::

   \sigma_w^2 = \frac{1}{2}\int_0^T h(\tau)^2\, W(\tau)\, d\tau

and the flicker part has the one-sided PSD G²/f with G = ∫ h(τ) √F(τ) dτ.

Driven edges
------------

The noise of the injected edge and of the detector comes from the same cells as the ring, so each
driven stage is counted with the timing noise of one edge through the ring stage of the same cell or
the nearest one, taken from the line's own kicks and noise:

.. list-table::
   :header-rows: 1

   * - Source
     - Enters
     - Counted as
   * - Reference buffer (two static stages)
     - injected edge and the edge R passes
     - one tap-buffer edge
   * - Mux A on REF
     - injected edge
     - one mux edge
   * - Replicas R and F with their receivers
     - detector
     - one mux edge and one delay-cell edge each
   * - PFD, set and reset of UP and DN
     - detector
     - four tap-buffer edges
   * - Pump switch drivers, on and off of both sides
     - detector (pump)
     - four tap-buffer edges

A receiver is a delay cell without its band capacitors, so counting it as a delay cell overstates it.
Held-node .noise of the injection path itself was tried and dropped because the operating point of
the path deck with its clocked blocks (pfd, sampler, pump) did not converge at its bias points.

Pump and bias
-------------

The pump runs on a noiseless 10 µA IBIAS sink with VCTRL held at the line's lock point. The noise
current into VCTRL is read with UP and DN both on (the pfd's reset overlap, measured in a transient
of the injection path, pfd and pump around one comparison in lock) and both off. The white parts
add over the overlap and the rest of the reference period. The flicker parts are taken as fully
correlated, which bounds them from above. The charge per comparison is referred to timing at the
detector by the pump's slope of charge against phase error at 1x from the cpump bench.

IBIAS moves both pump currents together, so it reaches VCTRL only through the net up and down charge
in lock. That charge is taken as the whole of the pump's charge at zero phase error at mid trim code,
which overstates it because the trim legs follow IBIAS too. The relative noise of IBIAS is the bias
output's current noise over its 10 µA, with the servo opened at the gate of the output device, plus
the servo's input noise over VMID, with the servo's correction left out. It is taken as
band-limited to half the reference rate. The sampler only sets the static trim and adds nothing.

Summation
---------

Per reference cycle k the output edges are

.. math::

   y_i[k] = s[k] + \sum_{j \le i} p_j[k] + i\,u[k], \quad i = 1 \ldots 8

with s the injected edge, p the line's period noise and u the loop's period correction. The
detector's error is e[k] = y_8[k] - r[k+1] + n_pd[k], with r the reference edge as R sees it and n_pd
the noise of R, F, the receivers, the pfd, the pump and the bias referred to timing, and
u[k+1] = (1 - β) u[k] - (β/8)(e[k] - 8 u[k]). β is the narrow-mode loop gain of the model at the band
where the logic locks it. The reference and its buffer enter both s and r. The time-averaged PSD of
the 3.2 GHz edge sequence is (1/N²) v^H S_X v, with S_X the cross-spectral matrix of the lifted
block vector and v_i = exp(j2πfiT). The line's period noise lifts over the eight aliases f + m·f_ref.
The spectrum is integrated from 10 kHz to 200 MHz on a log grid of 50 points a decade, and the bench
prints the total at 200 points a decade beside it. The wide-mode figure uses the same sources at the
wide-mode β.

Assumptions
-----------

The estimate rests on these assumptions, and every figure below carries them:

- The ASAP7 model cards have no noise parameters, so BSIM-CMG's default flicker and thermal noise
  parameters apply to every device.
- The reference is the specification's 400 MHz CMOS clock with 30 ps edges through 200 Ω and 5 fF.
  Its noise is the thermal noise of the 200 Ω, kT/C on the 5 fF over the slope of the edge, and the
  generator behind it is noiseless. The figure is the jitter that Heimux adds.
- At each bias point the held nodes sit at their transient levels and every other node at its DC
  level, and the noise currents of different nodes are independent.
- The driven stages are counted as the ring stages above, and IBIAS as described under Pump and bias.

Results
-------

Every figure below comes from the model bench at tt in the clean-clone CI run of commit f1c8267, as
printed by the bench, and is an estimate from the schematic and the loop model; the first clean-clone
run of the scaled core (commit 0c17201) printed the same figures but for the wide mode's β (0.2285).
The line ran at band 13 and VCTRL 0.34378 V, and the model's loop gain at the band where the logic
locks it is β = 0.1161 in narrow mode and 0.2284 in wide mode.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Share of the variance
   * - Random jitter, narrow mode, 10 kHz to 200 MHz (jitter_ps)
     - 0.272 ps
     -
   * - Random jitter, wide mode, same sources (jitter_wide_ps)
     - 0.284 ps
     -
   * - Line (jitter_line_ps), of which thermal and flicker
     - 0.261 ps, 0.261 and 0.009 ps
     - 91.9%
   * - Reference buffer and mux A (jitter_injection_ps)
     - 0.036 ps
     - 1.7%
   * - Reference, 200 Ω thermal noise (jitter_reference_ps)
     - 0.037 ps
     - 1.8%
   * - Replicas, receivers and pfd (jitter_detector_ps)
     - 0.013 ps
     - 0.2%
   * - Pump, drivers and charge noise (jitter_pump_ps)
     - 0.057 ps
     - 4.4%
   * - Bias (jitter_bias_ps)
     - 0.0000 ps
     - 0.0%
   * - Line jitter per period, white (line_period_jitter_fs)
     - 156 fs
     -
   * - PFD reset overlap (pfd_overlap_ps)
     - 25.5 ps
     -

The scaled core halves the line's jitter against the core before it (0.524 ps of 0.533 ps in all, in
the CI run of commit 5ebf2ed), as four times the gate area at the same edge rates predicts. The delay
cells carry most of the line's white variance per period (dcell1 34.7%, dcell2 40.0%), the tap buffer
12.7% and mux A 12.6%. The integral at 200 points a decade equals the one at 50 (0.2722 ps). The
one-sided phase-noise spectrum of the 3.2 GHz outputs by source, in dBc/Hz, is written to
jitter_spectrum.csv in the model bench's run folder for the datasheet. At 10 kHz it is -127.5 dBc/Hz,
set by the pump's flicker noise with both switches off, which the correlated sum of its flicker parts
bounds from above.

The fits of S(f) = F/f + W leave a worst relative residual of 62.6% at the line's bias points and
76.4% for the pump. The line's worst fits are at quiet bias points, where the noise of the free inner
nodes reaches the held node through capacitance and lifts the spectrum above 2 GHz. In the held decks
of .noise the qbufs behind the taps are left out, since every tap is held and their latches left one
bias point without an operating point (Design failures, Singular matrix inside a failed gmin stepping).

Cost
----

The jitter runs cost 29.8 million device-points in the CI run above (noise_devices_points, devices
times accepted time points over every transient), against 27.4 million on the core before it, in 20
runs with 284 .noise analyses: three band-search runs at a 2 ps step, three secant runs, the reference
run and seven kicked runs of about 23 periods each at 1 ps, and the path run around one comparison. In
CI the estimate runs on four workers at normal priority from the start of the model bench at tt. In the
clean-clone CI run of commit 5ebf2ed they took 6.0 minutes; they were not timed apart in the run above.

Check of the kicks
------------------

``make jitter-check`` runs the kicked node dcell2 with charge q and 2q, a run without any kick source
against the zero-charge reference, and the same node at a 0.5 ps step, recorded here at tt on commit
6331048:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - h at 2q against q, rms difference over the 20 kicks against the rms of h (linearity_pct)
     - 8.07%
   * - Shift of one kick, rms over the cycle (kick_shift_rms_fs)
     - 273.7 fs
   * - Largest shift a zero-charge kick leaves against a run without kick sources (zero_charge_shift_fs)
     - 77.9 fs
   * - Integral of h over the cycle at 0.5 ps against 1 ps (step_h_integral_pct)
     - -0.62%
   * - Integral of h² over the cycle at 0.5 ps against 1 ps (step_h2_integral_pct)
     - -2.09%

The zero-charge pulses move the edges by up to 78 fs because their corners force time points, which
is why every run carries every node's pulses and h is read against the zero-charge reference run. The
check costs 25.3 million device-points and does not run in CI.

The same check run earlier with mux A's feedback inverter (FPB), the smallest kicked
node, as the kicked node misses the 10% rule:
h at 2q differs from h at q by 13.5% rms, and at 0.5 ps the integral of h² over the cycle is 134%
larger, because its sensitivity lies in a transition of about 5 ps that a 1 ps step resolves poorly.
That node carries 1.1% of the line's variance, and the three mux nodes together 10.3%.

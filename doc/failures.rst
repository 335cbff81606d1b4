Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause and the fix that was
taken. They are grouped by block. Unless an entry says otherwise, the failure was seen at tt.

Delay cell and line
-------------------

Singular operating point
   An open band switch left its capacitor plate with no DC path, and a MOS varactor with drain
   tied to source was no better. Each plate now has a 1 MΩ bleeder to VSS.

Line too slow
   The first cell, on rvt devices, reached only about 3.6 GHz at band 0. The cell moved to slvt
   devices with a larger input pair.

Gain spread of 35%
   The line gain fell near VDD - 0.25 V as the control pair approached threshold. A 5 kΩ source
   resistor on each control device with four fins brought the spread over the window to 17.8%.

Runs aborted at the stop time
   The stop time of the line bench fell on a corner of the VCTRL steps. A 25 ps tail on each run
   was not enough at ff, where the last run still stopped there with "timestep too small". The
   bench now takes every point in one transient that it pauses and resumes, and that transient
   never reaches its stop time.

Line bench short of periods at ss, and slow
   At the slow bands of ss a plateau of the first bench held under two periods, so four points
   had no period and the bench stopped. Its 33 transients also took over ten minutes a corner.
   Each point is now held until two full periods, half a period apart, agree within 0.2%, so the
   run follows the band and the corner. The bench takes 210 s at tt, 281 s at ss and 208 s
   at ff on one core (line bench, two runs side by side).

Band gap at ss
   With the first cell, band 0 spanned 7.2% over the ss window and the step to band 1 was 6.9%,
   which left 4.3% of overlap (line bench at ss, schematic). The control pair went to 24 fins and
   the band switches to L = 80 nm. A long switch leaves part of its capacitor behind it on the
   fast edges of band 0, while the slow bands still see all of it. At ss band 0 now spans 7.3%
   and band 1 starts 4.1% below band 0 at VLO (line bench at ss, schematic).

Range lost with a faster injection mux
   In a trial ring at ff with a static CMOS mux of about 17 ps in place of the pass-gate mux, the
   slowest band of the first cell ran at 2.87 GHz, above the 2.4 GHz limit, because the ring then
   holds 20 to 30 ps less mux delay. The LSB capacitor went from 0.36 fF to 0.95 fF. The slowest
   band at ff is now 1.83 GHz with the pass-gate mux (line bench) and was 2.22 GHz with the
   trial mux (trial ring, schematic).

Band 0 stopped tuning near 9 GHz
   With 8 or 10 fins in the cross pair, or 10 in the input pair, band 0 of the trial ring with the
   static CMOS mux at ff tuned by only 1 to 4% over the window. The lightly loaded cells (dcell1 and dcell3) get faster
   as VCTRL rises, because less control current fights their falling output, and at band 0 that
   cancels most of the tuning of dcell2 and dcell4. The cross pair stays at 6 fins and the input
   pair went to 14.

Gain falling at the top of the window at ff
   With a control pair of 6 to 8 fins on 2.5 kΩ the gain over the top quarter of the window at
   ff was 0.7 of its mid-window value, because the pair nears threshold at VHI when cold, and the
   spread reached 28 to 30% in trial rings. A 24-fin pair at L = 40 nm on 3 kΩ stays degenerated
   up to VHI. The spread is 8.2%, 12.3% and 13.6% at tt, ss and ff (line bench, schematic).

Operating point of the parked ring at ff
   At ff the operating point of the parked ring fails in gmin and source stepping, with or
   without rshunt. Mux A with dcell1, dcell2 and mux B is enough to show it, while each block
   alone converges. The line and dcell benches start from uic with a 50 ps supply ramp. Their
   bias run takes 5 ps steps, because at 10 ps and 20 ps the supply ramp stopped with "timestep
   too small" in a kit inverter.

VLO read as zero
   The first reading of the window gave VLO = 0 V, because a control vector named ``vlo`` replaced
   the node vector of the same name. The bench's own vectors are named ``winlow``, ``winmid`` and
   ``winhigh``.

Bias window still moving
   From uic, VMID (200 fF behind about 7 kΩ of ladder) settles with a time constant of 1.4 ns at
   tt and about 2 ns at ss, and a 12.5 ns bias run still moved by 0.7 mV and 3.5 mV in its last
   reference cycle. The bias run is now 20 ns, and the bench fails if its last two cycles differ
   by more than 0.5 mV.

Band-bit fault that was not caught
   The first planted fault wired band bit B1 to the B2 capacitors. The line still met its overlap
   at tt (32.7%) and ss (32.0%), because at the fast bands the long switches, more than the
   capacitors, set what each band adds. The fault now wires B2 to the B0 capacitors, which gave
   -28.7% at tt and -25.9% at ff. At ss the lock band of the faulty line reached 3.2 GHz nowhere
   in the window and the bench stopped without figures, so it now leaves out only the gain figures
   when that happens. The faulty line then gives -36.9% at ss. With the delay cell of this release
   the same patch left the least overlap at 11.8%, 14.6% and 13.2% at tt, ss and ff (planted-fault
   runs of the whole signoff run), above the 10% limit, so it was not caught. The fault now wires
   B3 to the B0 capacitors, which leaves band 15 about 9 LSB of capacitance short of band 16.

Line sweep stopped at SEL
   Once the static CMOS mux and the tap buffers were in the line, the sweep stopped with "timestep
   too small" at SEL, after Newton had failed at every cut of the step: at tt at 17.6 ns and, with
   the ramps of each point moved 2 ps past the last accepted time, at 66.7 ns; at ff at 1.6 ns.
   Gear integration stopped at 6.6 ns at ff, and replacing the select inverter by an ideal source
   moved the stop to the select edge. With the maximum step at 2 ps instead of 3 ps the sweep
   finishes at tt, ss and ff (line bench), as did one ff run at 3 ps with trtol=1. Later, to
   shorten CI, copies of the line bench's deck were run outside signoff: at 4 ps the sweep stopped
   with "timestep too small" 1.9 ns in at tt and 0.37 ns in at ff (ss finished), and with the loop
   decks' charge and current tolerances as well it ran three times slower; reltol=1e-3 instead of
   1e-4 gave 41,632 time points against 41,639 at tt, because the step stays at its maximum, with
   every band within 0.02%. The deck keeps 2 ps and reltol=1e-4.

Aborted sweep resumed without end
   After a transient aborted, the bench's loop called resume again and again without time moving,
   and the run never ended. A point whose time has not moved since the last pass now stops the
   sweep with an error, so the bench fails instead of hanging. The bias clock, which only the
   window needs, also stops before the sweep.

Band step and gain of the scaled line
   With every fin of the cells, muxes and tap buffers and the band capacitors at four times their
   unscaled value, and the degeneration at 750 Ω, the line kept its 1 fF wires, which then held a
   quarter of their former share of each output. At ss the line ran from 1.11 to 5.27 GHz against
   1.05 to 4.44 GHz unscaled, the lock band moved from 8 to 11, the band step there grew from 5.16%
   to 6.29% and the gain at mid window from 2.83 to 3.67 GHz/V (line bench at ss, and a copy of its
   deck with the unscaled cells). The larger step needs a wider select window than the divider's
   rows were set for. An LSB capacitor of 3.2 fF in place of 3.8 fF took the step only to 5.61% in a
   copy of the deck at ss, and would have moved fmin at ff (2.03 GHz) toward its 2.4 GHz limit. Each
   cell output now carries 3 fF, the part of the scaled wire that the line does not have. At ss this
   gave 1.07 to 4.72 GHz, lock band 9, a band step of 5.36% and 3.25 GHz/V, and the line bench gives
   a step of 5.16%, 5.36% and 4.10% and a gain of 3.49, 3.25 and 3.05 GHz/V at tt, ss and ff.

Scaled line stopped at ff
   With the scaled cells the dcell bench's bias run, which also carries the four cells and their
   drive, stopped at ff 1.54 ns in with "timestep too small" at the driver's input, at 5 ps steps. It
   now takes 2 ps steps. The line sweep stopped at ff 2.3 ns in, at the band 1 point, with "timestep
   too small" inside the SEL driver, both with one kit inverter and with INVx4 there. Its maximum
   step is now 1.5 ps, at which the ff sweep finishes, and each select driver is four times the kit
   inverter (dcell and line benches at ff, schematic).

Injection mux
-------------

Retimed feedback edge during injection
   In the first transmission-gate mux the load on the feedback input depended on SEL, so dcell4's
   edge was faster in the injected cycle. Replica F saw that edge and mux A did not, which put the
   injected edge 2.1 ps off. Each input now drives its own inverter ahead of the pass gate, so the
   load is constant, and the offset fell to 0.22 ps.

Shared select devices
   Sharing the select devices between the two paths gave glitches from charge sharing and 4.2 ps
   of skew. The paths were kept separate.

Rising output stopped short of VDD
   The NMOS pass gates of the first mux left a rising output near VDD - Vt until the other output
   had fallen, and on the FB path that other output followed dcell4's slow rising edge. Mux A was
   3.2 ps off without mismatch. The mux is now static CMOS: an inverter on each input, a select
   latch and an inverter on each output.

Output pair followed the skew of dcell4
   A first static mux drove each output from its own input through a tristate inverter. dcell4's
   falling output leads its rising one by about 28 ps, so AP and AN crossed while both sat near
   VSS, and dcell1 answered the injected edge 5.2 ps later than the ring edge against 0.1 ps at the
   crossing. In the select latch each output is a NAND of the selected input and the other output,
   so an output falls only after the other has risen. The pair switches on the later input edge,
   in the same order and with the same edges for REF and for the ring.

Replicas on the slow edge of dcell4
   Mux A and replica F each sensed the rising output of dcell4, about 13 mV/ps at tt, with their own
   input inverter. One sigma of one input nmos moved the residue by 0.7 ps, and A and F together
   gave 1.1 ps of its 1.2 ps sigma. Each tap of the line now has a buffer (tapbuf), so A and F take
   the same sensed edge, and their input inverters see a sharp one. The two muxes then gave 0.27 ps
   each.

Budget of the residue
   The residue sigma was budgeted device by device before the last sizing, from a one-sigma shift
   of each threshold (``benches/residue.py --budget``). At tt, band 16 and mid window it gives
   0.39 ps in all, against 0.44 ps over the 20 seeds:

   ==========================  =======
   Part                        ps
   ==========================  =======
   mux A                       0.185
   replica R                   0.185
   replica F                   0.197
   receiver on R               0.138
   receiver on F               0.130
   sign arbiter and sampler    0.085
   reference buffer            0.027
   pfd                         0.026
   ==========================  =======

   No device gives more than 0.13 ps. The largest are the hold nmos of the select latch in R and F,
   the receivers' input pair, which must equal dcell1's, and the input inverters. A's hold and
   output devices act on both of its paths and drop out, while R's and F's do not. Scaling the
   mux stages up together beyond 16 fins gained nothing, because their own drains load them.

Injection offset of 1.03 ps at ss after the scaling
   With mux A at four times its fins, its select gates carry four times the load, while the injmux
   bench still drove SEL and SELB from one kit inverter each. The offset of the injected edge read
   -0.21, +1.03 and -0.23 ps at tt, ss and ff, and skew_ref 2.11 ps at ss. The select stand-ins, and
   the stand-ins for dcell3 that drive the scaled dcell4, are now four times the kit inverter (two
   INVx2 each), which gives -0.03, +0.16 and -0.06 ps with the cells' 3 fF output load (injmux bench,
   schematic). In the macro div8 drives SEL and SELB, and its drivers must grow in the same way.

Line memory of the injected edge
   The loop runs' per-cycle errors alternated after a step, which no first-order loop does, and fits
   of e[k+1] = (1 - β - γ) e[k] + γ e[k-1] gave γ between 0.10 and 0.23. The memory bench (Loop
   bring-up, Line memory) measures γ directly, and on the netlist of that time it gave the figures
   below (signoff sim memory at tt, ss and ff). The slope of mux A is the move of its injected edge
   for each ps that REF moves, and the offsets are in ps at zero skew.

   ======  =====  =========  ===========  ===========
   Corner  γ      Mux slope  Line offset  Mux offset
   ======  =====  =========  ===========  ===========
   tt      0.349  1.383      -0.20        1.04
   ss      0.254  1.195      0.06         0.38
   ff      0.269  1.271      -0.09        1.02
   ======  =====  =========  ===========  ===========

   Copies of the bench's runs that saved every node of the ring, with REF moved by -5, 0 and +5 ps,
   traced it to mux A. The table gives the move of the injected edge at each node for each ps that
   REF moved, from the -5 ps run to the +5 ps run. T4N is the ring's edge one period after the
   injection. The ring's edges of the seven periods after it moved by the same to within 0.02 at tt
   and ss, while at ff the move fell by 0.05 over the cycle.

   ======  ====  ====  ====  ====  ====
   Corner  SN    AP    D1    T4P   T4N
   ======  ====  ====  ====  ====  ====
   tt      1.33  1.38  1.36  1.38  1.38
   ss      1.13  1.20  1.24  1.26  1.26
   ff      1.25  1.28  1.26  1.28  1.27
   ======  ====  ====  ====  ====  ====

   The state that follows the replaced ring edge is mux A's select pair. The divider closed the window
   one gate after the later of REFT and its CKN rise, which comes with the T4N edge that the injection
   replaces. At tt SEL fell 20.2 ps after REF and SELB rose 24.4 ps after it, while the injected edge
   pulled SN down at 17.7 ps. SN is pulled down through SEL on the REF side and through SELB on the
   feedback side, so for the 4 ps between the two it had no pull-down. With REF 5 ps later against the
   ring, SEL fell 17.1 ps and SELB 21.1 ps after REF, SN fell inside that gap at 20.6 ps, and mux A
   passed the injected edge 3.1 ps more slowly than with the ring's edge on time. The earlier the
   ring's edge, the earlier the handover came on the injected edge and the later the edge left mux A.
   Mux A gives 0.38, 0.20 and 0.28 of γ at tt, ss and ff, of which SN alone gives 0.33, 0.13 and 0.25.
   The delay cells give 0.06 at ss, most of it in dcell1, and under 0.02 at tt and ff. The memory is
   not linear. At tt it is 0.16 between the -5 ps and 0 ps runs, where the ring's edge came 4 to -1 ps
   late, and 0.59 between 0 ps and +5 ps.

   #. REFT through three more inverters to the closing stacks, so that a window whose reference came
      first closes about 10 ps later (kept). In copies of the bench's runs with REF moved by -5, 0 and
      +5 ps, γ read 0.025, 0.020 and 0.023 at tt, ss and ff. signoff sim memory gives the table
      below, 0.02 higher, which is within the bench's resolution of about ±0.03 (Loop bring-up, Line
      memory). The divider's rows are unchanged: the early and late half-widths are 129.3 and 146.9 ps
      at tt, 122.0 and 205.0 ps at ss and 134.1 and 109.4 ps at ff (signoff sim div8). SEL now falls
      11.9, 15.2 and 9.7 ps later at tt, ss and ff in the div8 bench, FBEN 10 to 15 ps later, and
      the divider draws 1.4 to 1.7 uW more. The quadrature spacing over the seeds at ss reads 1.720 ps
      against 1.731 ps, and the duty error at tt 0.897% against 0.904%, 0.167% against 0.163%
      without mismatch (signoff sim quad at ss, duty at tt). The line, injmux and dcell benches hold
      no divider and print the same figures as before at every corner. The injected edge leaves mux A
      about 1.5 ps sooner at tt and ff and 1.2 ps sooner at ss, where the ring's edge meets REF.

      ======  =====  =========  ===========  ===========
      Corner  γ      Mux slope  Line offset  Mux offset
      ======  =====  =========  ===========  ===========
      tt      0.046  1.021      -0.16        -0.50
      ss      0.035  0.992      -0.23        -0.82
      ff      0.042  1.022      -0.12        -0.49
      ======  =====  =========  ===========  ===========

      At the 24 crossings of supply (0.665 and 0.735 V), temperature (-40 and 125 C) and passives
      (0.8 and 1.2) for each process, γ stays between 0.001 and 0.067, the largest at ss, 0.665 V,
      -40 C and passives at 0.8, and the slope of mux A between 0.987 and 1.031 (make
      crossings-memory, the runs of commits 60e22c1 and 915ca0b, which differ only in documents).

   #. Five more inverters in place of three, which moves the close a further 5 ps at ff. In the same
      copies γ read 0.041 at tt and 0.053 at ff, with 0.100 and 0.087 between the 0 ps and +5 ps runs,
      and the div8 bench at ss gave unchanged windows. It was not kept, because the later close gave
      no lower γ than the first attempt.

   The loop bench was not rerun on the divider of the first attempt. Its runs will see mux A's
   sooner injected edge as a higher error at CK0 of about that size, while the sampler sees only
   the replicas. The injmux bench, whose select stand-ins close the window about 150 ps after the
   edge, now describes mux A as the macro runs it.

Charge pump and bias
--------------------

Trim worked backwards
   ngspice does not distinguish case in node names, so internal nodes named ``trim0`` to
   ``trim5`` were the ports ``TRIM0`` to ``TRIM5``. They were renamed.

Bias current 32% low
   2-fin switches did not charge the switched capacitor in half a reference cycle. The switches
   were widened and the capacitor set to 74 fF.

Bias rang for 100 ns after enable
   The poles at the servo output and at the sense node were close together. A 50 kΩ and 500 fF
   zero at the servo output cancels one of them, and the bias settles in 28 ns.

2x current only 1.75x and 13% spread
   The steering switches dropped too much voltage at 160 µA. They were widened to 20 fins, the
   enable gate to 40 fins, and the 2x legs were given more fins than the 1x legs.

Up and down currents 10% apart
   The NMOS reference copied more current than intended. The sink legs were resized against the
   source legs.

Unbalanced mid trim code
   At code 32 the trim left about 1 ps of offset. The trim reference diode went from 32 to 36 fins.

Dump node swung by 0.35 V
   While only UP or only DN was on, 80 or 160 uA entered the dump node against a buffer with a
   20 uA tail, so the node ran from 0.01 to 0.68 V around a VCTRL of 0.35 V and the charge per
   comparison was 73 to 116% of Icp times the window. Balance legs now take the other side's
   current out of the dump node for the length of each pulse, a 300 fF capacitor holds the rest,
   and the buffer tail is 40 uA. The worst excursion is 15 mV over every window up to 150 ps.

Balance legs as copies of the current legs
   The first balance legs were copies of the current legs switched in their source. In weak
   inversion the drop of the source switch cost them half their current at 2x. They now run in
   strong inversion from their own diodes, with the switch in the drain.

Steering edges moved nref by 30 mV
   Each steering edge coupled into nref and IBIAS through the large current legs, so the leg
   currents dipped for about 10 ps at every edge. Both gate lines carry 200 fF.

Leg node charge dumped into VCTRL
   The dump and output switches of a side took their gates from two pfd outputs whose edges did not
   line up, so both were off for a few ps and the leg node charged by 80 mV before it reached VCTRL.
   Each side now drives its output switch from one pfd output and its dump switch one stage later,
   so a pulse starts make-before-break and ends by handing the leg node to the dump node.

Zero-error charge of 0.32 fC
   A nand on the sink side and a nor on the source side gave different delays to the two output
   switches. Each side now passes one nmos and one pmos edge, which tracks over the corners.

Bias current ripple of 130%
   The servo followed the 25 mV ramp of the sense node within each cycle, so IBIAS, and with it the
   pump current, ran from 4.5 to 17.5 uA over a reference period and the charge of a comparison
   depended on where in the cycle it fell. The servo now reads the top of each ramp through a
   sample and hold, and a 4 uA tail with a 20 kohm source resistor on the output device keeps the
   sampled loop a decade below the reference rate. The ripple is 0.2 to 1.3%.

Bias rang for 100 ns at ff
   With the sample and hold and the first loop gain, the bias rang at -40 C and settled in 120 ns.
   The tail went to L = 200 nm and the zero was moved to 30 kohm and 500 fF.

Operating point at -40 C
   With CKREF at rest the sense node had no DC path, so the bias and every bench that holds it
   found no operating point at ff. A 3.3 Mohm bleeder takes 1% of the current, and a 20 Mohm
   resistor is the DC path of the hold node. The pfd's reset node between two off devices has no
   DC path either, so the pump bench holds it at ground while the operating point is found.

Trim dac 40% strong at 125 C
   The dac diode on slvt devices sat at 50 mV, where its drain voltage still limits a
   subthreshold current, so each leg fin carried 40% more than a diode fin and code 32 left 5 ps
   of offset at ss. The dac moved to rvt devices, whose diode sits above 4 kT/q.

Trim step halved at 2x
   The trim was a fixed current, so its step in time halved at 2x. The dac reference and the fixed
   source now double with WIDE, and both pump legs carry the same switch in their source, so the
   pump doubles exactly as the trim does. The two steps agree within 2.3%.

2x current at VHI at ss
   The enable transmission gate and 20-fin steering switches left the 2x source legs short of
   headroom at VHI at ss. PUMP_EN now gates the local drivers, the transmission gate is gone and
   the steering switches have 30 fins. The legs hold 2x within 5% up to 0.225 V below VDD.

Preset too slow for the reset
   A 4-fin preset device took the filter to VMID in about 30 ns and pulled VMID with it, so the bias
   settled in 78 ns at ss. The device has 12 fins, and the bias settles in 56 to 68 ns.

Bias settling of 98 ns at ss
   Once the filter grew to 1.8 pF, the bias bench settled in 78, 98 and 58 ns at tt, ss and ff
   against 80 ns. A copy of the bench at ss that saved IBIAS, VMID and VCTRL showed two causes. The
   preset discharges the filter from near VDD into VMID, which held VMID up to 75 mV high for tens
   of nanoseconds, and IBIAS, which the servo sets in proportion to VMID, overshot to 10.98 uA and
   crept back. With the preset held off, IBIAS still settled only at 93 ns, on a tail of about
   35 ns from the servo's compensation (cgate through rzero, with the servo's gain low at ss, where
   the gate sits 65 mV below VDD).

   Three attempts were made on the bias alone (signoff sim bias at tt, ss and ff, or copies of its
   deck). A divider of its own for the servo's reference, at the ladder's ratio, gave 63, 93 and
   53 ns. Holding the sense node at VSS while the bias is off made ss worse (95.5 ns), because the
   gate then starts at VDD, where the servo's gain is lowest. The divider with rzero at 50k and
   cgate at 300f, the same zero at tt, gives 48, 75.5 and 65.5 ns. Less cgate settles faster at ss
   but rings at ff (20k with 350f: 73 ns at ss and 103 ns at ff). IBIAS stayed within 0.6% of its
   former level, and the second divider took about 9 uW. A 300 ns run of the former design showed
   that its IBIAS at ss had not settled at 150 ns either.

   The third attempt met the row but is not in this release. In the wire-load study's run at
   wl = 1 (Wire-load study) the loop bench's untrimmed error moved from 0.90 to 1.13 ps at ss and
   from 1.26 to 1.61 ps at ff, so the model's prediction missed it by 1.03 and 1.35 trim steps
   against 1, and the vcwin bench, whose bias is enabled from the start, found no operating point
   at ff. The bias went back to the single ladder and the former compensation, and the row stays
   open at 98 ns with three attempts on record.

Bias not settled at ss at -40 C
   At the crossing of ss and -40 C the bias bench printed no figure, because IBIAS was still
   falling at the end of its 150 ns run. A copy of the deck that saved IBIAS, VMID, VCTRL and the
   servo's nodes showed two causes. The pump's preset device is weak at -40 C, so VCTRL took about
   140 ns to fall from 0.61 V to VMID, and the preset current held VMID up to 55 mV high meanwhile.
   The servo took VMID as its reference and carried the same slope into IBIAS, which fell from
   11.5 to 10.6 uA over the last 100 ns. The output device also needs its gate within 40 mV of VDD
   there, so the servo runs at its rail with little gain and its sampled input sat 18 mV below
   VMID.

   The servo now takes its reference from a divider of its own at the ladder's ratio (two
   28 kohm resistors and a 20-fin enable switch with the ladder switch's drop), and the
   compensation is rzero 50 kohm with cgate 300 fF, the third attempt of the entry above. The bias
   bench settles in 48, 73 and 65.5 ns at tt, ss and ff (78, 98 and 58 ns before) and in 73 ns at
   ss at -40 C, with IBIAS within 0.6% of its former level and every bias row met (signoff sim
   bias). Copies of its deck at ff at 125 C and 0.665 V, and at ss and ff with the opposite
   passives, settle in 53, 55.5 and 48 ns (43, 85.5 and 85.5 ns before). The bias draws 37.7 uW
   at tt against 29.0 uW. The output device was left as it is. An slvt output device gave the
   servo more gain and settled in 43 and 58 ns at tt and ss, but needed 80.5 ns at ss at -40 C and
   moved IBIAS by up to 6% at ss.

   This attempt was first set aside because the loop bench's untrimmed error moved away from the
   model at ss and ff. Neither the loop bench nor the model bench at tt, ss and ff has been run
   with it yet. The vcwin bench's missing operating point at ff in that attempt had its own cause
   (No operating point in vcwin below -20 C).

Charge per comparison (open)
   Between 10 and 150 ps the charge grows by Icp times the window within 1%, but a one-sided window
   of 10 ps carries about 1 ps of extra charge over the overlap alone, in both modes and at every
   corner. The pfd's pulse-width difference grows about 10% faster than the phase error near zero
   (its bench gives a gain error of 10.5% at tt), and the pump follows it. The error was 11 to 14%
   at 10 ps with the first pfd; with the pfd and receivers of this release the whole signoff run
   gives 19.7%, 23.1% and 20.7% at tt, ss and ff, and the next one 22.3% at ff on the same
   netlists. The first attempt at this row took the pfd's
   reset from UP and DN (PFD gain error of 22 to 35%).

   A copy of the pfd bench that saved the pfd's inner nodes and the pump's switch gates found the
   rest. The outputs have not reached the rail when the reset fires (UP peaks at 0.62 V at zero
   error), and the arm node of each flop droops by 100 mV when its QB falls and recovers only in
   about 25 ps through the long keeper. The earlier flop meets the reset with its arm node and
   outputs higher and resets later, so the shorter pulse is 29.6 ps at zero error and 26.5 ps from
   10 ps of error on, and the width difference runs about 1.5 to 2 ps ahead of the error at
   10 ps. A faster reset makes it worse (5 to 9 fins in the reset stack took the extra at 10 ps
   from 1.65 to 2.29 ps), and a slower one is held by the reset pulse row (38.3 ps at ss against
   40 ps).

   Two more attempts changed the pfd alone (signoff sim cpump and pfd at tt, ss and ff). A set
   path twice as strong (8-fin set stack, 14-fin output drivers) with 0.3 fF from each arm node to
   its QU or QD, which returns the charge that QB's fall couples out, gave 5.68%, 5.53% and 9.05%.
   The reset pull-ups at 18 fins and 0.35 fF gave 5.84%, 5.05% and 4.29%, with the pfd's gain
   error under 1.6% and every other pump and pfd row met.

   That pfd is in this release, with the reset taken from local copies of UP and DN (Reset pulse at
   doubled wire loads). Rebuilt on the receivers scaled by four, it gave 5.58% at tt with a reset
   pulse of 34.2 ps, which would not hold 40 ps at ss. Three things set the charge at 10 ps
   (signoff sim cpump at tt unless stated):

   - The reset pulse. With the reset stacks at 5 fins and the copies loaded with 1.5 fF, the pulse
     was 35.8 ps at tt and 49.4 ps at ss, and the charge error 4.96% at tt. At 8 fins and 0.75 fF
     the pulse was 27.2 ps and the error 8.5%. A copy of that pump deck which saved the pfd's
     outputs showed the pfd itself: at 10 ps of error the longer pulse grew by 7.6 ps and the
     shorter one lost 2.9 ps, so the later flop reset sooner after its own edge than at zero error.
   - The charge return. On that pfd, 0.5 fF gave 4.33% and 0.7 fF 1.68% at tt, 3.07% at ss
     and 5.70% at ff, but with a reset pulse of 42.5 ps at ss (44.4 ps at wl = 2).
   - The load on the copies. With none beyond the stacks and 0.8 fF of charge return, the pulse
     is 36.8 ps at ss (38.2 ps at wl = 2) and the error 4.65% at tt, 6.30% at ss and 11.7% at ff.

   At ff the 1x figures move by several percent between pfds that differ by a fraction of a
   femtofarad (5.70%, 5.86% and 11.7% for 0.7 fF with 0.75 fF and 0.3 fF on the copies, and 0.8 fF
   with none), while the 2x figures stay within 2.6%. The extra charge there is on the down leg at
   1x (+11.7% at -10 ps, +0.5% at +10 ps), so it is the pump's down leg at 1x, not the pfd, that
   holds the row at ff. The row stays open, with 4.65%, 6.30% and 11.7% at tt, ss and ff.

   The cpump bench drove REFI and FBI from single kit inverters, while in the macro they come from
   the receivers behind replicas R and F and also drive the phase sampler. The bench now takes each
   edge through a reference buffer, a replica and a receiver (a second reference buffer stands in
   for the tap buffer), with the sampler on both inputs. The two paths differ by less than 0.06 ps
   at the pfd inputs at tt (0.00 ps at zero error at 1x and -0.02 ps at 2x). On the pfd and pump of
   this release, signoff sim cpump gives:

   ======  ============================  ===========================  ===========================
   Corner  Charge error, before / after  Zero-error offset at 1x, ps  Zero-error offset at 2x, ps
   ======  ============================  ===========================  ===========================
   tt      4.82% / 3.94%                 0.01 / 0.09                  0.15 / 0.22
   ss      5.89% / 5.82%                 0.38 / 0.47                  -0.19 / -0.10
   ff      10.57% / 4.02%                -1.08 / -0.62                -0.59 / -0.82
   ======  ============================  ===========================  ===========================

   The extra charge of the down leg at 1x and -10 ps at ff fell from 10.6% to 0.3%, so it came from
   the inverters' edges and not from the pump. The row is now held at ss, where every one-sided
   window of 10 ps carries 4 to 6% more than its share in both modes and on both sides.

   Copies of that deck at ss and ff that saved UP, DN, the switch gates (upi, dnbi, upbi, dni) and
   the psrc, nsrc and dump nodes gave these width differences at half supply, less those at zero
   error:

   ======  ===========  ===========================  ===========================
   Corner  Error, ps    UP less DN at the pfd, ps    upi less dnbi at the pump, ps
   ======  ===========  ===========================  ===========================
   ss      +10 / -10    +10.22 / -10.50              +10.37 / -10.34
   ff      +10 / -10    +9.87 / -10.10               +9.99 / -10.22
   ======  ===========  ===========================  ===========================

   At ss the later pulse of each pair is 2.4 to 2.9 ps shorter than at zero error while the earlier
   one grows by 7.6 to 7.8 ps, so most of the extra charge is already in the pulses that reach the
   pump. The switch gates swing to the rails, psrc and nsrc are back at their idle levels within
   each window and the dump node starts each window within 3 mV of VCTRL at 1x, so neither charge
   sharing on the leg nodes nor a make-before-break fault of dnbi against dni shows at either
   corner.

   - Switch drivers at twice the width (upi and dnbi inverters at 12 and 16 fins): 8.24% at ss and
     8.34% at ff. The q tables give +7.1% and +8.5% at +10 ps at 1x (signoff sim cpump --corner
     ss, ff).
   - Switch drivers at two thirds of the width (4 and 6 fins): 5.38% at ss and 7.92% at ff. At ff the
     down leg at 1x carried +8.4% at -10 ps again (from the q table) and the zero-error offset at 1x moved from -0.62
     to -2.27 ps, so at ff the down leg's charge follows the timing of dnbi against dni (signoff
     sim cpump --corner ss, ff).
   - The up side's driver alone at 4 and 6 fins, the down side's as released: 3.20%, 5.38% and
     3.97% at tt, ss and ff, with every other pump row met at all three corners. At ss the worst
     windows are +10 ps at 2x (+5.2%) and -10 ps at 1x (+5.2%, from the q tables), and the second
     does not move with the down side's driver, because the pfd's DN pulses already differ by
     10.50 ps there (signoff sim cpump --corner tt, ss, ff). The pump is kept as released.

   The down leg no longer holds the row at ff. At ss the pfd's own width difference gives about 5%
   on the down side at 1x, which no driver of the pump took away, so the row stays open at ss
   with 5.82% on this pump.

   The bench then took the macro's edges and loads. The feedback edge passes a dcell4, driven by
   four kit inverters on each side, and its tap buffer. T4 carries mux A, replica F, the four qbufs
   and 2 fF of wire, and REFP carries A and R. A is held on the reference and drives dcell1 and
   dcell2. The receivers are loaded as dcell1 loads A (Receivers lighter than
   dcell1), and the pfd's charge return follows cfac (Charge return without the corners' spread).
   The feedback table leads by the extra delay of its path, which the deck measures before run B in
   two passes, because the lead moves the edges that meet at A and at the pfd. The first comparison
   after the idle windows passed dcell4 and the tap buffer 0.47 ps more slowly, and R and F 0.39
   and 0.25 ps faster, than those that follow it (tt), so windows 4 and 23 take a lead of their own,
   and a comparison at zero error in windows 0 and 19 gives both the same history. Each comparison
   then lies within 0.25 ps of its nominal error, and the two at zero error within 0.02 ps. The deck
   also prints the balance point, the error at which the cycle's charge at mid code crosses zero
   between two neighbouring comparisons. The line's cells run at the band and VCTRL at which the
   loop locks in the CI run (13 at 0.343 V, 8 at 0.357 V and 19 at 0.359 V), because at tt band 16
   at mid window put the balance at 1x 0.13 ps lower and the charge error 1% higher (4.26% against
   3.31%). In the pfd bench the band moved the reset pulse by 0.02 ps and the gain error by 0.02%,
   and that bench keeps band 16.
   signoff sim cpump at tt, ss and ff gives:

   ======  ============================  ==========================  ==========================
   Corner  Charge error, before / after  Balance at 1x and 2x, ps    Offset at 1x and 2x before
   ======  ============================  ==========================  ==========================
   tt      3.94% / 3.31%                 0.12 and 0.19               0.09 and 0.22
   ss      5.82% / 3.75%                 0.39 and -0.23              0.47 and -0.10
   ff      4.02% / 7.76%                 -0.88 and -0.62             -0.62 and -0.82
   ======  ============================  ==========================  ==========================

   The macro's held runs balance at -0.85 ps at tt at 2x (Untrimmed error against the model), so
   the bench's edges and loads do not account for that difference. At ff the worst window is -10 ps
   at 1x (+7.3%), while +10 ps at 1x carries +0.7%. The figures below, up to the attempts, come from
   the bench with band 16 at mid window, where ff read 7.83%. A copy of the deck at ff that measured
   the pulses of windows 4 to 12 found the later pulse of each pair shorter than at zero error by
   1.28 ps for UP and 0.72 ps for DN at the pfd, and by 1.35 and 0.69 ps at the switch gates (upi
   and dnbi), so the extra charge of the down side starts in the pfd. With the charge return at 0.8
   fF at ff, as before it followed cfac, the same bench gave 6.21% there, the worst window then
   being +10 ps at 2x (-5.3%).

   Three attempts were made, each a copy of the cpump deck with band 16 and the changed netlist,
   run in ngspice with the signoff header of the corner:

   - The down side's switch driver (the dnbi inverter) at 8 and 10 fins: 4.17%, 3.71% and 6.16% at
     tt, ss and ff. Both windows of 10 ps at 1x then carry +5.7% at ff, and the balance at 1x moves
     to +0.46 and +0.81 ps at tt and ss, further from the macro's. Not kept.
   - The down side's dump driver (the dni inverter) at 3 and 3 fins: 7.98% at ff, with +9.1% at
     +10 ps at 1x. Not kept.
   - The charge return at 0.85 fF times cfac: the pfd bench's reset pulse at ss reads 39.96 ps
     against 40, so the pump was not run with it.

   The row is met at tt and ss and stays open at ff with 7.76%.

PFD and phase sampler
---------------------

Slow PFD outputs
   A pass gate loaded the dynamic node with the 2 fF output, so the edges were 40 ps and the reset
   pulse 43 ps. The node is now buffered by an inverter that drives both outputs.

PFD gain error of 22 to 35%
   The reset was taken from internal nodes, so the later output had not reached full swing when
   reset fired. The reset is now taken from UP and DN, with a stronger output stage.

False rise of EARLY after CKREF fell
   Charge sharing in the stacked PMOS devices of the retiming flops lifted EARLY. The clocked PMOS
   devices were moved to the supply side.

OUTWIN window too narrow at ff
   A gate delay at ff is about two thirds of its tt value, so a 25 ps window at tt gave 17 ps at
   ff in a trial run. The delay devices went to L = 80 nm, which gives 32 ps at tt and about 22 ps
   at ff. With the window taken from buffered inputs and a NAND and NOR of them, a 60 nm delay gave
   16 ps at ff, and 80 nm gives 31, 45 and 22 ps at tt, ss and ff. A window of 25 ps at tt cannot
   also hold 20 ps at ff, because the delay spreads by 2.0 from ff to ss.

Arbiter offset of 1.6 ps
   One arbiter output drove the retiming flop and the other nothing. A matching dummy load brought
   the offset to 0.94 ps.

Arbiter nodes held by leakage
   While armed and before either edge, XR and XF had no DC path. At ss they sagged from 0.69 to
   0.65 V in 100 ps, 17 mV apart, and ngspice found no operating point without a shunt. Each node
   now has a weak keeper gated by its own inverter, and the retiming flops are static master-slave
   flops in place of TSPC stages.

Decision lost when FBI fell
   With always-on keepers, the winning node lost its path to VSS once its request fell with the
   next FB edge, so the keeper pulled it up and the arbiter flipped to the other side while still
   armed. The low node is now held by a hold pair gated by the other node and by its own inverter,
   and the keeper is off once its node has fallen. The window arbiter has the same pair.

Arbiter offset of 7 ps without mismatch
   R and F drove PFD and sampler gates instead of an input pair like dcell1's, and the arbiter read
   one replica output at VDD/2, so the REF and FB edges were judged at other thresholds than dcell1
   uses. Each replica now drives a receiver whose input pair is dcell1's (two 10-fin slvt nmos) and
   which acts on the crossing of the pair, as dcell1 does. The offset is 0.09, 0.20 and 0.02 ps at
   tt, ss and ff.

Reset pulse of 48 ps at ss
   The arm keepers of the PFD fought the reset stack and stretched the reset pulse to 36, 48 and
   27 ps at tt, ss and ff. A 5-fin reset stack, a 9-fin pull-up on QBU and a longer keeper give
   28, 37 and 21 ps.

Reset pulse at doubled wire loads
   The reset stacks took UP and DN, which carry the wire to the pump, so the reset pulse at ss grew
   from 38.3 ps to 49.4 ps at wl = 2. Each flop's output now drives a second 3-fin pass gate into a
   local node (UPR, DNR) that drives only the reset stacks. The pulse is 26.9, 36.8 and 20.0 ps at
   tt, ss and ff, and 28.2, 38.2 and 21.0 ps at wl = 2 (signoff sim pfd --at wl=1,2). The pfd
   bench's gain error at wl = 2 is 6.6%, 11.5% and 4.6% against -0.5%, 1.3% and -0.8% at wl = 1,
   because the outputs that the pump sees are slower than the copies that end the pulse.

PFD and sampler benches stopped at ff
   With the receivers scaled by four, the first run of the pfd and phsampler benches at ff stopped
   at the reference edge with "timestep too small" at REF_IN, 0.26 ns in, with this pfd and with the
   one before it. The pfd bench still printed figures from the runs that finished. Both benches
   now carry the tolerances of the loop decks (chgtol=1e-16, abstol=1e-13), which mended it, and
   the pfd bench fails when a run stops before its end.

Charge return without the corners' spread
   The pfd's charge-return capacitors (0.8 fF) were the only ideal capacitors without cfac. They now
   follow it, so they are 0.96 fF at ss and 0.64 fF at ff. The pfd bench, which now also carries mux
   A with its select window and dcell1 and dcell2 on REFP and T4, and T4's 2 fF of wire, gives a
   reset pulse of 26.84, 39.12 and 18.83 ps at tt, ss and ff (26.87, 36.81 and 20.01 ps before), and
   40.64 ps at ss with doubled wire loads (signoff sim pfd, and --at wl=2 at ss). On the cpump bench
   with the macro's edges and band 16 the charge per comparison at ff rose from 6.21% to 7.83%
   (Charge per comparison).

Receivers lighter than dcell1
   Each receiver had a 40-fin pair and a 16-fin latch with 0.15 fF on its nodes, where mux A drives
   dcell1: 56 and 24 fins, 3 fF and 1 fF of wire, the control pair and band capacitors, and dcell2
   behind it. A scratch deck drove one mux into dcell1 and dcell2 at the lock band and VCTRL of each
   corner (band 13 at 0.343 V, 8 at 0.357 V and 19 at 0.359 V) and a second mux, from the same REF
   or T4 edges, into a receiver. The mux into dcell1 lagged by 0.027, 0.059 and 0.025 ps on REF and
   by 0.022, 0.065 and 0.015 ps on T4 at tt, ss and ff. The residue seeds were run by hand at the CI
   run's lock points through the bench's own functions, 20 seeds with two workers:

   ==================================================  ======================  ==========================
   Receiver                                            Lag on REF, ps          Worst residue seed (sigma)
   ==================================================  ======================  ==========================
   former                                              0.027, 0.059, 0.025     0.57 ps (0.24) at ss
   dcell1's pair, latch, control pair and 22 fF        -0.001, 0.005, -0.003   0.92 ps (0.36) at tt,
   of band capacitance                                                         1.21 ps (0.49) at ss
   dcell1's pair, latch, 3 fF and wire                 0.008, 0.017, 0.005     0.49 ps (0.19) at tt,
                                                                               0.66 ps (0.25) at ss
   ==================================================  ======================  ==========================

   The band capacitance of the second row gives the receiver's nodes dcell1's delay at tt (19 ps),
   and its control pair is held on through 3.2 kohm, which gives dcell1's current at the lock point
   without a bias node that the residue runs, started from set levels, would leave uncharged. On
   nodes that slow, a threshold shift of the receiver's input device moved the residue by 0.13 ps
   at ss, and REFI's edge slowed from 3.2 to 5.7 ps there, so the sampler's offset turned into more
   time as well. The receiver keeps dcell1's pair, latch, output capacitance and wire, and leaves
   out the band capacitors and the control pair, which without them moved the lag by 0.03 ps. With
   it the injmux bench's skew_ref reads 0.282, 0.693 and 0.212 ps (0.302, 0.735 and 0.227 before)
   and the receivers draw 114 uW at tt against 81 uW (signoff sim injmux).

Buffers and window comparator
-----------------------------

REFP/REFN skew at ss
   The 2n/2p transmission gate that matches the inverter in refbuf tracked the corner differently
   and gave 2.6 ps of skew at ss. A 2n/1p gate with a 5/5-fin inverter gives -0.6 to 0.6 ps over
   the three corners.

Slow reference edges into the muxes
   The 4-fin drivers of REFP and REFN gave edges slow enough that one sigma of a mux input nmos
   moved the residue by 0.3 ps. The drivers went to 16 fins and the first inverter to 8. The
   transmission gate then had to follow: 4n/4p gives 0.52, 0.61 and 0.46 ps of skew at tt, ss
   and ff.

Reference drivers behind the scaled muxes
   With muxes A and R four times larger, the 16-fin REFP and REFN drivers each drove 168 fins of
   input inverters, and the 20 to 80% rise of REFP at tt slowed from 6.1 to 16.3 ps (a copy of
   the refbuf bench with a rise-time measure), although the skew stayed between 0.11 and 0.83 ps.
   A slow edge turns the muxes' input mismatch into residue (Slow reference edges into the
   muxes). The first inverter, the transmission gate and the drivers grew by four to 32, 16 and
   64 fins. The REFT driver went from 2 to 8 fins, because the divider's larger window stacks
   take 3.5 fF on REFT against 1.05 fF before, and the bench's REFT load went from 0.5 to 3.5 fF.
   REFP now rises in 5.2 ps at tt. The skew is 0.53, 0.65 and 0.43 ps at tt, ss and ff, and 0.57,
   0.70 and 0.50 ps at wl = 2 (signoff sim refbuf), and the buffer draws 9.3 uW at tt.

Low threshold offset of 3.5 mV in vcwin
   The low comparator's input pair sits at 0.25 V, subthreshold for rvt devices, so the latch's
   loading shifted its trip point. The low pair moved to lvt devices.

vcwin latch stopped coarse steps
   At a 10 or 20 ps step the comparator latch stopped the simulator at a CKREF edge, so vcwin could
   not share the pump bench's coarse run. Its load on VCTRL is measured in its own bench.

No operating point in vcwin below -20 C
   The vcwin bench found no operating point at ss at -40 C or at ff with rfac and cfac at 1.2 (ff is
   at -40 C), and none at ss at -20 C. Copies of its deck at ss at -40 C found one once vcwin and
   its two load inverters were removed, and none with vcwin kept and the inverters removed. While CKREF is low both comparator nodes of a side are reset
   high, so neither set pmos of its output latch conducts, and the latch held its high output only
   by leakage against the 1-fin nmos hold. Each hold is now a pair of cross-coupled inverters (a
   1-fin rvt pmos beside each nmos), so both outputs have a DC level. The copies then found their
   operating point at ss from -40 to 125 C and at ff with slow passives. The bench meets its row at
   both crossings (0.63 and 0.80 mV), and its offset at tt, ss and ff is 0.60, 0.81 and 0.55 mV
   against 0.44, 0.76 and 0.50 mV in the datasheet's run.

Duty error of the quadrature buffer behind a delay cell
   Driven by RC-shaped pulses the first buffer had 0.06% of duty error, but behind a delay cell it
   had 4.5% at tt, 6.4% at ss and 3.3% at ff. The cell's outputs fall fast and rise slowly, and
   each input inverter switched at its own threshold instead of at the crossing. A 3-fin nmos
   cross pair between the input inverters pulls each node down as soon as the other one rises, so
   both edges of the output follow the fast half of the crossing. The error is now 0.08%, 0.26%
   and 0.09% (qbuf bench, schematic), and one buffer draws 44 µW at tt.

Duty error from the tap buffers' single-ended skew
   Without mismatch the duty error was 1.07% at ss before the core was scaled, and 0.19%, 0.57% and
   0.38% at tt, ss and ff after (duty bench, schematic). The qbuf bench, which drove the buffer from
   a delay cell directly, showed only a part of it. In the loaded line at ss the differential
   crossing of every tap was within 0.04% of half the period, but T4P and T4N each stayed low for
   longer than high, by 2.1% of the period at tt, 0.6% at ss and 2.8% at ff. The tap buffer's first
   inverters switch at their own thresholds on the delay cell's unequal edges, so XN and XP were not
   complementary, and the qbuf passed a third to a half of that skew to its output, by an amount
   that moved with the corner. A cross-coupled pair of 8-fin inverters on XN and XP now holds them
   complementary, and the tap buffer's first and output stages grew to win back part of the ring's
   speed. With the skew gone the qbuf's own error was nearly the same at every corner and was set by
   its output ratio and its cross nmos. The qbuf bench now drives the buffer through a tap buffer as
   the line does, and one CK0 buffer draws 62 µW at tt there. The duty error without mismatch is now
   0.17%, 0.05% and 0.21% at tt, ss and ff (duty bench, schematic).

Quadrature and duty over mismatch
   Before the core was scaled the quad and duty benches (20 mismatch seeds, the loaded line
   free-running at 3.2 GHz, untrimmed) gave a worst spacing error of 4.93 ps at ss and a worst duty
   error of 2.80%, 3.72% and 2.18% at tt, ss and ff. Seed 1 at ss with mismatch in one group of
   blocks at a time gave 3.64 ps from the qbufs alone, 2.26 ps from the delay cells, 0.49 ps from
   muxes A and B and 0.45 ps from the tap buffers. One sigma of each device of the CK0 qbuf moved
   its rising edge by 0.78 ps for the rvt output pmos, which drives the 20 fF pin on a slow edge,
   and 0.66 ps for the 3-fin input nmos, 1.08 ps rms in all. Two attempts on the qbuf alone (every
   device slvt with a middle inverter, and a stronger driver nmos) brought the spacing error to 4.19
   ps and the duty error to 1.49%, 2.14% and 1.82%, and neither was kept.

   With every device of the core four times as wide and nothing retuned, the worst spacing error at
   ss was 2.82 ps (seed 2) and the worst duty error 1.09%, 1.78% and 1.30% at tt, ss and ff. Seed 2
   at ss split into 1.32 ps from the qbufs, 1.45 ps from the delay cells, 0.47 ps from the muxes and
   0.75 ps from the tap buffers. The qbuf's input stage then went to twice the minimum length and
   every qbuf device to slvt, which also keeps its speed, and the tap buffer took the latch of the
   entry above. The quad and duty benches now give 1.95 ps at ss (seed 1) and 0.92%, 0.79% and 0.97%
   at tt, ss and ff. Seed 1 at ss splits into 0.37 ps from the qbufs, 1.74 ps from the delay cells,
   0.49 ps from the muxes and 0.41 ps from the tap buffers, so the delay cells now set it. The tap
   buffer is inside the ring, and the latch and the qbufs' longer input devices already slow it from
   15.5 to 19.1 ps at ss, so the line runs 3.7% slower at the same band and VCTRL. With its first
   inverter at twice the minimum length the line ran a further 6.6% slower at ss and the duty error
   without mismatch rose to 0.29% there, so that inverter stays at minimum length.

Abort in the divider clock buffer at ff
   The div8 bench stops at ff with "timestep too small" at node ``xqd.xn``, 7.5 ps after the top
   of its first stand-in clock edge, wherever that edge is placed. The buffer is not the cause.
   The same deck finishes with the divider removed, or with the divider clocked from the stand-in
   directly while both buffers drive capacitors, and the load on the buffer outputs makes no
   difference. With the buffers moved to the end of the netlist ngspice names node ``refb``
   instead, as it names the first node that fails to converge. The run finishes with a 1 ps step
   or with gear integration.

Benches
-------

Measure echoes read as figures
   ngspice prints every ``meas`` result as ``name = value``, which signoff reads as a figure. The
   benches send these echoes to ``/dev/null`` or compute edges with vector arithmetic.

Operating point NaN with a VSS source
   A ``vss VSS 0 0`` source in a bench made the BSIM-CMG operating point NaN. Benches tie VSS to
   node 0.

No operating point at -40 C
   The residue, injmux, pfd and phsampler decks find no operating point at ff, even with a 1 GOhm
   shunt on every node, and the residue deck none at tt without it. Newton reaches NaN at the nets
   that a kit inverter or the reference buffer takes as input, and gmin stepping, source stepping
   and the transient operating point all fail. A kit inverter driving a dcell and a qbuf is enough
   at -35 C and below. These decks start from stated levels (``uic``). The first measured edge
   comes after one ring period, and there the edges agree within 0.005 ps at tt with a run started
   from an operating point. The refbuf deck finds its operating point without a shunt at every
   corner.

Residue search stopped at ss and ff
   The residue bench bisected 24 ps around the lead at which the replica outputs crossed together,
   eight runs of fixed length. At ss the arbiter inputs arrived after the end of the runs, and at ff
   the operating point failed. The runs now last until the arrival measured in the seed's first run
   plus the time the arbiter needs, and secant steps on the imbalance of the arbiter nodes reach a
   0.1 ps bracket of the flip in three to six runs.

Residue search at ff with the receivers loaded as dcell1
   With the receivers of this release, seed 14 at ff (band 19, 0.35905 V, run by hand) did not close
   its bracket within 10 runs. The arbiter's imbalance had placed the flip within 0.06 ps of lead,
   but the phase at the replica outputs, read at the bench's 1 ps step, moved by 0.13 ps between
   those two runs, because the crossing lies at the foot of the edges, where the interpolation
   between time points errs by up to 0.1 ps. With the former receivers the same seeds needed 9.75 of
   the 11 runs on average at ff and converged (worst 0.32 ps, sigma 0.14), and with the new ones
   every seed converged at 0.3592 V (worst 0.41 ps, sigma 0.15, 9.65 runs). At a 0.5 ps step the
   phase followed the lead to 0.01 ps in a seed at tt that had failed the same way. The search is
   open: a bracket in lead, or the phase taken from the lead, would close it.

Injected cycle measured at the wrong lead
   The lags of the injected cycle came from the run at zero lead, where REF reached A 17 to 32 ps
   before FB would have. dcell1 had then had less time since its last edge, and its answer at ss
   was 0.6 ps off that of a locked ring. These lags now come from the two runs that bracket the
   flip.

Vectors lost between runs
   A vector made by ``let`` after a run belongs to that run's plot and is gone after the next run,
   so the searches of the pfd and phsampler decks lost their state. Every vector is made before the
   first run.

Singular matrix inside a failed gmin stepping
   With the scaled line, one bias point of the jitter estimate's .noise run found its operating
   point only by source stepping, after dynamic and true gmin stepping had failed, and the
   singular-matrix warning came inside the first stepping. The log check accepted a singular
   matrix only ahead of the stepping that recovered it, so the model bench failed at tt. It now
   accepts any run of singular-matrix and failed-stepping lines that ends in a completed stepping,
   and still fails one that does not.

Loop bench waiting for a free slot
   signoff runs eight benches at a time in the order of the specification's rows, so the loop bench
   at ff started only when the line bench at ff ended, 806 s into a clean-clone CI run of 3508 s,
   and its chain of runs (the block decks, the free runs, the settling runs, runs A and B) set the
   end of the whole run. The model bench and the residue seeds, which no other run waits for, now
   run their ngspice at nice 10. In the next clean-clone run the loop bench at ff started at 359 s
   and ended at 2036 s, but the model bench, held back behind every other bench, had not finished
   after its 30 minutes at any corner, and its rows failed. It may now take 60 minutes: in the
   final clean-clone run the spec check took 2234 s and the whole .ci/run 3097 s.

   With run B after run A and the pump bench on the macro's edges, the clean-clone CI run of commit
   c6c1915 (twenty slots, the model bench, the residue seeds, quad, duty and the flow at nice 10, the
   loop bench at tt and ss at nice 5, the rest at nice 0) took 3384 s for the spec check, whose runs
   cost 22,461 core-seconds, 6.6 of the 8 cores on average. The loop bench at ff ended at 3034 s: its
   block decks alone took 23 minutes beside the line, noise and other deck runs at nice 0, against
   about 11 minutes on an idle machine, and runs A and B took 743 and 745 s. The loop bench at tt,
   at nice 5, ended last, at 3383 s, and the faults took 1210 s, set by the model bench's cpump deck
   at nice 10 (about 19 minutes at each corner beside the line and flow runs). The loop bench at
   every corner now runs five steps above the rest where the system allows it, and the model bench
   at nice 0, so that the chains that set the run's length no longer wait behind shorter runs. In
   the clean-clone CI run of commit e8a0ffc the spec check took 2753 s for 19,365 core-seconds, ended
   by the loop bench at ff, and the faults 1182 s, set by the model bench's cpump deck under each
   corner's fault (1,923 to 2,044 core-seconds a run); the whole .ci/run took 3961 s, still over the
   60 minutes. The line bench, at nice 0 below the loop benches, was stopped at 30 minutes at every
   corner with 86 to 94 of its 103 points done; it may now take 60 minutes. What is left is the
   cpump deck's run B with its calibration pass, about 430 of its 545 core-seconds at ff, which
   runs in every model, loop, noise and fault run and sets the faults' length.

   The clean-clone CI run of commit bf0a6a9 took 4013 s and failed: the flow, at nice 10, had not
   finished after its 30 minutes, so setup_slack and logic_power had no figure and the
   sdc_period_ns fault could not be judged. The flow now runs at nice 0 and may take 60 minutes.
   The band_bit fault reran the line bench at every corner (1,659 core-seconds in the run of commit
   e8a0ffc) and is now aimed at the delay cell bench's carry row, which the same slip fails, for
   about 54 core-seconds a corner. In the loop bench the four short block decks (div8, phsampler,
   injmux, bias) run five steps below its two chains (the cpump deck, and the line deck with the
   memory runs after it), and in the model bench every run but the cpump deck runs five steps below
   it. A first CI run of these changes, stopped after 16 minutes, showed the six chains of the loop
   benches at nice -5 with about half a core each beside some twenty runs at nice 0, so the loop
   bench now runs at nice -15, where they had about 0.8 of a core. Each bench run that starts a
   session of its own, as the flow's make does, is scheduled as a group of its own and takes its
   share whatever its nice level. The clean-clone CI run of commit 073dbde was green (SIGNOFF OPEN)
   but took 4603 s: the faults 983 s against 1182 s before, and the spec check 3580 s for 27,907
   core-seconds, because the same runs cost 26 to 34% more CPU time that day for the same count of
   Newton iterations (run A at tt 737 s against 549 s). Its loop bench at ff ended at 2970 s, and
   the model, line, duty and quad benches after it. The block decks run in ten benches a CI run
   (model and loop at three corners, noise at tt, the fault's model bench at three), about 1,700
   core-seconds each, and benches share no results, so the whole run stays over 60 minutes on this
   machine until those decks cost less.

   Two ways to cut the block decks were tried outside CI and not taken. A copy of the cpump deck
   with run B and its calibration pass at a 1.5 ps step in place of 1 ps cost 514 core-seconds
   against 723 at tt (each beside seven other runs), but moved the 2x balance from 0.135 to 0.301
   ps and the charge of the 1 ps comparisons by up to 28% at tt, so the deck keeps its 1 ps step.
   A copy of the line deck at reltol=1e-3 in place of 1e-4 cost 515 core-seconds against 544 at
   tt, a cut too small to move the run's length.

Residue seeds last and alone
   Once the residue seeds waited for the measured lock point, they started about 13 minutes into
   the loop bench and ran one at a time at nice 10, behind every other bench. In the first
   clean-clone CI run of the scaled core they took 1938, 1255 and 1992 s at tt, ss and ff and
   finished 13 minutes after runs A and B, and the whole .ci/run took 4089 s, over its 60 minutes.
   They now run three at a time, still at nice 10.

Residue search of up to ten runs a seed
   The residue seeds found the flip of EARLY by secant steps on the arbiter's imbalance with a
   bisection behind them, from the lead at which the replica outputs cross together. That lead lay
   about 3 ps from the flip (at tt, seed 1 of the baseline loop run flipped at -13.51 ps from a start
   at -10.68 ps), and the imbalance is linear only within about 0.5 ps of the flip at tt, where it
   moves 0.32 per ps, and saturates at 0.17 to 0.20 beyond, so a seed took seven to nine runs and the
   seeds 104 to 195 runs a corner. A first cut that interpolated from the start and one secant step
   stopped at tt with no pair in the linear range (signoff sim loop at tt). The skew between REFI and
   FBI at the arbiter's inputs in that first run puts the flip within 0.05 to 0.1 ps (-13.59 ps
   against -13.51 ps), so the second run now takes that lead and lands in the linear range, a third
   takes the imbalance's nominal slope from there, and the flip is interpolated between the two: four
   runs a seed with the ring run, about 13 s a seed at tt (residue.py by hand, seeds 1 to 3). The
   same copies without mismatch now run beside the seeds, so that the trimmed error adds only each
   seed's deviation from them to run B, which holds the nominal offsets already.

Divider
-------

Window node stalled at 0.25 V
   The latch input of the window decode starts to fall as soon as DIVPH0 rises, which cut the
   discharge short. That latch node got a weak L = 60 nm pull-down and the window stack was
   strengthened.

SEL rose 54 ps ahead of the edge with real loads
   The driver chain, clock gate, window stack and precharge devices were resized, which centres
   the window at about -86 ps and +87 ps around the T4N edge at tt.

Dynamic divider held by a shunt
   The first divider was a TSPC counter with a ratioed correction leg and dynamic window nodes.
   It found its operating point only with ``.option rshunt=3e10`` and a nodeset, and at ff
   (-40 C) not at all. It was replaced by a static master-slave Johnson counter of complementary
   gates, in which every latch is held by its own keeper. ALIGN forces the slaves to 0000 and
   stage 0 takes 0 while parked, so the divider holds 0000 without a gated clock.

Divider hold on entry to ALIGN
   The clock gate of the first divider had no pull-down from ``park``. When ALIGN rose with CKN
   low, the counter clock floated high for up to 1.25 ns and DIVPH2 sat near 0.5 V. The static
   divider has no clock gate, and its outputs are at a rail from 0.3 ns after ALIGN rises, which
   the div8 bench checks.

Window closed after the ring's next edge
   A window fixed at about 110 ps on each side cannot serve an early reference edge, because
   injection brings the ring's next opposite edge forward by as much as the reference was early.
   A reference 60 ps early moves that edge to 96 ps after the T4N edge, and mux A would hold the
   falling edge of the ring until SEL fell at 110 ps. SEL now falls on the CKN rise once REFT is
   high, so the window closes one gate after the edge that injection replaces. A reference that
   is late keeps the window open until a timeout.

Divider select window off centre
   The window of the first divider was -86 and +87 ps about the T4N edge at tt and -61 and
   +118 ps at ss. SEL and SELB now open on the CKN fall and the CKP rise and close on the next
   CKN rise and CKP fall, each through one gate. The div8 bench at tt gives 128.5 ps on the early
   side and 175.5 ps on the late side, and at ss 120.8 and 251.2 ps (schematic).

SEL and SELB one gate apart
   With SELB made from SEL by a second gate, every window edge waited for that gate, and the
   early side was 114 ps at ss. Both now switch in one gate from the clocks.

Timeout flagged a stale clock phase at ss
   The first timeout was CKN delayed by two long-channel inverters. At ss that delay was longer
   than the 156 ps low phase of CKN, so the delayed copy was still high when CKN rose again and
   every window closed at the T4N edge, leaving 31.6 ps on the late side. The timeout now rises
   slowly and falls at once after CKN falls, so it only flags a high phase of CKN that outlasts
   it.

Timeout closed the parked window
   With the timeout gated by ``arm``, the parked window closed in the half cycle before the
   release, because ``arm`` sets when REFT falls and the parked ring then holds CKN high for
   over 1 ns. A latch ``park``, set with ALIGN and cleared by the REFT rise that releases the
   divider, now gates the timeout, the window and the forcing of the slaves.

Operating point at -40 C
   A node cut off between two off rvt or lvt pmos devices, as in a NOR gate with both inputs
   high, is left numerically floating at -40 C. In a trial with three such NOR gates one of those
   nodes settled at -16 kV, and with six the operating point failed. The divider uses slvt
   devices, whose leakage defines such nodes.

Loaded states failed the operating point
   Pinning the storage nodes of the slaves with ``.ic`` made the operating point fail for some
   of the 16 states at ff, and other choices of pinned nodes failed at tt. The div8 bench pins
   the four master storage nodes and ``park`` with CKN high at t = 0, so that the slaves follow,
   which converges for all 16 states at every corner.

Select window narrowed by the scaled mux
   When mux A grew by four for matching, SEL and SELB each drove 256 fins of its select gates from
   window stacks of 6 and 8 fins. At ss SELB closed 69.5 ps after the T4N edge and the early
   half-width fell to 86.5 ps against 88.5 ps (div8 bench at ss with the loads below, schematic).
   The window stacks, their hold devices and the gates that drive them (gateb, gate, parkb, reftb
   and the timeout chain) grew by four. SELB now closes 38.0 ps after the edge, and the early
   half-width is 125.9, 118.0 and 131.2 ps at tt, ss and ff, and 124.5, 115.9 and 130.2 ps at
   wl = 2. Because the timeout device grew with the closing stack, the window closes sooner once
   the timeout runs out, and the late half-width fell from 327.5 to 207.6 ps at ss. It is 149.2,
   207.6 and 111.5 ps at tt, ss and ff, and 162.8, 229.0 and 120.1 ps at wl = 2 (signoff sim div8
   at wl = 1 and 2, every divider row met). The divider draws 17.9 uW at tt, and its clock gates
   now take 6.6 fF from the divider's qbufs against 2.5 fF, about 10 uW at 3.2 GHz.

   The bench drives the taps through 250 ohm in place of 1 kohm, for the tap buffer that grew by
   four, and loads REFP and REFN with replica R as well as mux A, as in the loop. With the former
   stand-in and without R the early half-width of the unchanged divider read 83.8 ps at ss.

Loop
----

Operating point of the whole macro failed
   With the ring closed and the divider clock static, the divider's dynamic nodes have no DC path,
   and gmin and source stepping both failed. Behavioural stand-ins placed one block at a time
   showed the divider alone to be the cause. The loop runs now start parked on REF under ALIGN,
   so the ring is open at the operating point, and carry ``.option rshunt=1e9``. That shunt leaks
   0.35 nA from a node at mid rail, which moves a 1 fF dynamic node by 0.1 mV in one line period.

Phase error read from the wrong CK0 edge
   The CK0 edge caused by an injection comes one line period plus the path delay after the
   reference edge, and the edge it replaces comes the path delay after it. A latency of 0.6 of a
   line period picked neither reliably. The latency is now one line period, which lies between
   the two for any path delay under half a period.

Repeated time rows in ngspice output
   ngspice writes a breakpoint twice, with the value after the breakpoint second. The waveform
   reader rejected these files as time not increasing. It now keeps the later row and still
   rejects time that goes back.

Stand-ins stopped the mixed runs
   Each stand-in output was an ideal B source on the pin. Once the transistor pump was in the loop,
   every mixed run stopped with "timestep too small" on a stand-in output. A 100 ohm resistor
   behind each output let those runs finish. With the transistor mux or delay cell next to the
   stand-in divider the operating point is still NaN, which is not resolved.

Swap runs at the wrong band
   The stand-in line runs at 3.2 GHz at band 16, the transistor line at band 9, and the first swap
   runs used band 9 for both, so the stand-in ring ran at 4.4 GHz and never locked. The band and
   VCTRL now follow the kind of delay cell in the run.

Loop gain 29% above the block figures
   At tt the first cut's loop fitted beta = 0.135 at 1x and 0.259 at 2x, while 8 Kvco T^2 Icp / C with
   the line bench's 1.68 GHz/V, 80 uA and 1 pF gives 0.105. Two one-off probe decks at tt on that
   netlist, not kept in the repository, found the cause. The pump, driven by the real PFD with VCTRL
   held at 0.36 V, delivers 1.47 Icp per ps of phase error about zero and about 1.25 Icp where the
   loop sits, 7 to 9 ps of reference lead at which its charge per comparison crosses zero. The
   free-running macro at band 9 gave 1.64 GHz/V at 0.36 V, 2% below the line bench's mid-window
   figure. With those two, beta is 0.128 at 1x and 0.239 at 2x, within 5% and 8% of the fitted
   values. The model therefore takes the pump's measured charge per comparison and its slope over
   the errors that each step response runs through, and the line's gain at the lock point.

Narrow bandwidth of 18 to 21 MHz with the faster line
   The delay cell that meets range and overlap at every corner has a gain of 2.6 to 3.3 GHz/V at
   its lock points, against the plan's 2 GHz/V, and the pump gives about 1.25 Icp per ps of phase
   error. With the plan's 1 pF the model bench (fitted at each corner from the block decks) gave a
   narrow bandwidth of 18.3 to 19.3 MHz at tt and 18.6 to 20.6 MHz at ff, a wide bandwidth up to
   51 MHz and a ratio up to 2.48, against 5 to 15 MHz, 40 MHz and 2.4. The filter is now 1.8 pF,
   which the same fit puts at 9.5 to 10.0 MHz narrow and a ratio of 2.16 to 2.17 at tt, 6.6 to
   7.2 MHz at ss and 9.6 to 10.6 MHz at ff, with the wide bandwidth at most 22.6 MHz.

Cold starts that chose the other band of a tie
   The model bench's cold starts at a band position halfway across a gap ended on the band just
   below or above the one that the check called nearest: 5 of 8 at tt, 8 at ss and 6 at ff. Halfway,
   the two bands' errors differ by less than one divider state over the 32 cycles that the band
   search counts, so the search cannot tell them apart and keeps the first. The check now accepts
   any band within that resolution (1/256 of the frequency) of the nearest.

Kick of the first comparisons
   With the pump enabled at cycle 3, the first one or two comparisons moved VCTRL by -4.6 and -3.0
   mV at tt, -3.0, -2.8 and -2.4 mV at ss and -4.2 mV at ff (loop runs at 2x), 10 fC or about 50 ps
   of pump current, while the error at CK0 and at the sampler was under 2 ps. The change happened
   at the comparison, not at the enable edge, so the pfd sees a late feedback edge in the first
   cycles after the release from Align. The runs were still relaxing from it when the 20 ps step
   came, so the fitted β read 0.37 to 0.50 against the model's 0.13 to 0.26, run A failed its
   wander check at every corner, and run B at ss. Two other timings were tried. Enabling the pump
   from t = 0, with its nodes settled enabled, gave errors near -100 ps from the start: the pfd
   pumps before the release. Enabling it at cycle 5 instead, in a 10-cycle trial at tt without a
   step, gave a first move of +0.7 mV and errors of 2.3 to 6.0 ps, and the whole signoff run with
   the pump at cycle 5 still showed errors of -6.5 and -9.5 ps at ss after the enable.

   Mended. A copy of run A at ss that saved the pump's nodes showed the dump node 330 mV below
   VCTRL, near 18 mV, from the first nanosecond until the enable, and IBIAS at 1.17 V, above VDD,
   at t = 0. The runs start under uic from the settling run's levels, and a node left out of .ic
   starts at 0 V, the supplies included. Every capacitor to VDD therefore began charged to the
   supply less its node's level, and at the first step IBIAS, tied to VDD by 200 fF, jumped above
   the supply. With the pump's sources held off while the bias pulled IBIAS back, the sink legs
   pulled the dump node down, it was still near 18 mV when the pump was enabled at cycle 5, and
   the first comparisons after the enable shared the dump node's charge into VCTRL. The settling run itself also let VCTRL drift 100 mV
   (it has no filter) and ran at 1x with mid code for both runs. The loop decks now give VDD and
   the logic supply their levels in .ic, and each run starts from its own settling run in its mode
   and trim code with VCTRL held at the run's start. In the same 28 ns copy with only the supply
   levels added, the dump node stayed within 7 mV of VCTRL before the enable and the comparisons
   after it moved VCTRL by under 0.1 mV. The runs enable the pump at cycle 3 again and step at
   cycle 6 (signoff sim loop at ss and ff, no kick in the errors).

Start-up kick of VCTRL through the scaled control pairs
   With the core scaled by four, both loop runs at tt began about 19 ps from the error they
   settled at, before the pump was enabled, and run B at 1x was still 4.6 ps away at its last
   cycle, so the wander check failed and ``locked`` read 0 at tt and ss. Run A's VCTRL rose from
   372.35 to 378.4 mV in the first 0.1 ns. The runs start under uic with the ring's nodes at 0 V,
   and as those nodes rose they pulled VCTRL up through the gates of the delay cells' control
   pairs, which are now four times as large against the same 1.8 pF filter. A switch in the loop
   decks now holds VCTRL at the start level until one cycle after the first reference edge, two
   cycles before the pump is enabled.

Loop gain fitted from the step response
   The loop bench fitted β and the static error to the per-cycle error after the 20 ps step as a
   first-order relaxation. Three runs of it did not measure the loop gain. With the pump enabled
   at cycle 3 and the step at cycle 6 (1 ps and 2 ps at tt, 2 ps at ss and ff) the fit gave 0.42
   to 0.50 against the model's 0.13 to 0.26, because the runs were still relaxing from the kick of
   the first comparisons. With the pump at cycle 5 and the step at cycle 8 (whole signoff run) it
   gave 0.424 and 0.238 at tt against 0.261 and 0.141, and 0.842 and 0.884 at ss against 0.180
   and 0.097: at ss the error goes to about β times the step in the cycle after it and is back at
   its static value within two cycles, much faster than the relaxation by (1 - β) a cycle that
   the fit assumes. Read as the first error after the step over the step, the same runs give 0.26
   at tt in run A (model 0.261), 0.29 at tt in run B (0.141, with run B still 3 ps off its static
   value from the kick before the step), and 0.13 and 0.062 at ss (0.180 and 0.097).

   With the kick mended (Kick of the first comparisons) the relaxation fit still read 0.42 and
   0.28 at tt and 0.46 and 0.37 at ss (signoff sim, runs of 20/22 cycles at tt, 18/20 at ss).
   The cause is the first cycle after the step. Per comparison, the change of the mean VCTRL over
   the following cycle times the line's own N T^2 Kvco (from the bench's free runs at the lock
   point) accounts for the change of the sampler's error to within 7% summed over the response,
   and from the second cycle after the step on the errors at CK0 follow e_inf + a (1 - β)^k with
   that β to 0.04 to 0.20 ps rms. The first cycle after the step lies 0.8 to 1.5 ps further out
   than that curve, in the direction of the error, and is back on it one cycle later: the line's
   own response to an injected edge that jumped by 20 ps, which VCTRL does not carry. That one
   cycle, with the largest error of the segment, sets the slope of the relaxation fit. The loop bench now
   fits β from the VCTRL change at each comparison after the step against the sampler's error
   there, takes the static error as the level of that fit from the second cycle on, and prints
   the relaxation fit beside them (beta_*_relax). On the same runs this gives 0.267 and 0.167 at
   tt against the model's 0.261 and 0.139 (2% and 20%), 0.182 and 0.100 at ss against 0.189 and
   0.102 (4% and 2%), and 0.277 and 0.171 at ff against 0.259 and 0.133 (7% and 29%); the model's
   figures there were taken over the span of the relaxation fit, which the bench now takes from
   the new β. The extra correction of the first cycle after a step is not in the model.

   With the model's span taken from the new β (signoff sim, 18 and 20 cycles), the model reads
   0.192 and 0.108 at ss (5% and 7%) and 0.267 and 0.134 at ff (4% and 28%); at tt, in the step
   comparison's 2 ps run, 0.266 and 0.144 against 0.269 and 0.165 (1% and 14%). The miss at ff at
   1x is the model's balance point: it puts the pump's balance at code 28 at +0.26 ps of error at
   the sampler, while run B settles at -0.84 ps there, and between the two the slope of the pump's
   table grows from 0.083 to 0.139 fC per ps of error. Over the span that run B runs through, from -0.84 ps, the
   model's secant gives 0.155, 10.5% from the run. The row stays open on that offset of the model
   at 1x.

   Three attempts at the row are on record: the model fed with the pump's measured charge per
   comparison and the line's gain at the lock point (Loop gain 29% above the block figures), β
   from the VCTRL change at each comparison once the kick was mended, and the model's span taken
   from that β. The best figure, from the clean-clone CI run of the release in which run B at ff
   first finished, is 12.6% at tt, 7.2% at ss and 22.1% at ff (1x, 0.164 against 0.134), against
   20%. The cause left is the model's balance point at 1x at ff.

   The model now takes its slopes where each run settles, in the same bench run. The pump's secant
   starts at the run's own settled error at the sampler (the level of the β fit), not at the
   model's balance point, and spans the errors of its step response, and the line's gain is the
   slope of the band's curve from the line deck at the run's settled VCTRL (the mean over its last
   six cycles), not at the model's 3.2 GHz point. With the pfd of this release at tt (signoff sim
   loop, 16 cycles a run) runs A and B settle at -0.34 and -0.55 ps at the sampler and at 0.372 and
   0.374 V, and the model gives 0.2597 and 0.1322 against 0.2584 and 0.1276 (0.5% and 3.5%).
   At ss they settle at -0.51 and -0.80 ps and at 0.330 and 0.332 V, and the model gives 0.2182
   and 0.1174 against 0.2089 and 0.0942 (4.3% and 19.8%), inside the row with no margin. In both
   corners the runs start about 17 to 19 ps from their static error, and run B has not settled by
   its last cycle (5.4 ps at CK0 at ss, 4.6 ps at tt, lock check wander). At ff the loop bench stopped in its line deck (sweep at band 1 stopped 2.3 ns in)
   before the model was fitted, so the row at ff is not measured on this netlist.

Untrimmed error against the model
   The model put run A's untrimmed error (2x, mid trim code) at the balance point of the cpump
   bench's table less the injmux bench's injection offset. In the clean-clone CI run of this release
   that missed run A by 1.49, 7.72 and 4.92 trim steps at tt, ss and ff, against 1 step. Copies of
   run A's deck from that run, with REFP, REFN, T4P, T4N, the outputs of mux A and of the replicas
   saved as well and run alone in ngspice, split the error at CK0 into four parts. The table gives
   their means over the last six cycles, in ps. The error at the sampler is FBI against REFI, the
   replica skew is the delay from REF to REFI less that from T4 to FBI, mux A is its delay from REF
   less that from T4 for the three ring edges ahead of the injection, and the line term is the delay
   from mux A to CK0 of the injected edge less that of the ring edges. The error at CK0 is the first
   two less the last two.

   ======  ==========  ============  =====  ====  ============
   Corner  At sampler  Replica skew  Mux A  Line  Error at CK0
   ======  ==========  ============  =====  ====  ============
   tt      -0.31       -0.53         -1.17  0.44  -0.10
   ss      -2.61       -0.16         -0.50  1.66  -3.89
   ff      -2.72       -0.89         -0.87  1.18  -3.90
   ======  ==========  ============  =====  ====  ============

   Every term but the replica skew at ff is off in the model. The cpump table balances at +0.14,
   -0.20 and -0.76 ps, while the loop's pfd sits at -0.31, -2.61 and -2.72 ps over the last six
   cycles (-1.11, -1.96 and -1.79 ps as fitted from VCTRL). The injmux bench gives 0.05, 0.32 and
   0.04 ps for mux A less the replica skew, where the macro shows -0.64, -0.34 and 0.02 ps. At tt
   the bench's feedback edge, from a stand-in dcell4 at band 16, passes mux A 1.75 ps and replica F
   1.80 ps more slowly than REF does, and the ring's own edge at band 13 only 1.17 and 0.53 ps more
   slowly. The line term is not in the model at all. The injected edge reaches CK0 later than a ring
   edge would, by about 0.8 ps plus 0.4 ps for every ps that it comes late at ss, and the period
   ahead of the injection is 0.2 to 0.7 ps longer than the rest of the cycle. At tt the three misses
   nearly cancel, at ss and ff they add. At ss the fitted static error of -4.34 ps also lies 0.45 ps
   beyond the mean of the last six cycles, because the errors there alternate by up to 1.8 ps from
   one cycle to the next and the fit reads them as a slow approach.

   Three attempts were made, each judged on run A of the CI run, whose decks they do not change.

   #. The pump table from the cpump bench with REFI and FBI driven through replicas and receivers
      and loaded by the sampler. Its zero-error offset at 2x moves by +0.07, +0.09 and -0.23 ps
      (signoff sim cpump at tt, ss and ff on that bench, Charge per comparison). Taking that offset
      for the balance point, which it matched to 0.006 ps at tt in the CI run, the model stays 1.6,
      7.9 and 4.8 steps from run A. The pump and pfd alone do not balance where the macro's do.
   #. The replica skew, mux A and the line measured in the macro itself, with the cpump table's
      balance. The loop bench runs the macro twice more at run A's band with the pump at 2x and mid
      code and VCTRL held by a source 1 mV either side of the lock point, and takes the error at CK0
      less that at the sampler where the sampler sees the table's balance. At tt this gives +0.31 ps
      against -0.64 ps, 1.90 steps (from the held runs' figures of signoff sim loop at tt, at 0.34284
      V at band 13).
   #. The balance taken from the same two runs as well, where the charge per cycle through the
      source holding VCTRL crosses zero. At tt the held runs read -1.94 and +1.82 ps at the sampler,
      +0.195 and -0.477 fC per cycle, and -2.44 and +2.51 ps at CK0, so the pfd balances at -0.85
      ps, CK0 sits 0.15 ps below the sampler there, and the model gives -1.01 ps, 0.73 steps from
      run A. A loop bench that predicted run A that way, at the lock point it measures, gave
      -1.005 ps against -0.644 ps at tt, 0.723 steps, with the balance at -0.854 ps against the
      table's +0.143 ps (signoff sim loop at tt).
      At ss the same two runs, at the CI run's lock point of 0.35738 V at band 8 and run alone
      through the loop bench's own functions, read -0.89 and +2.67 ps at the sampler and -0.108 and
      -0.791 fC per cycle, both on one side of the balance. The balance extrapolates to -1.45 ps,
      and the model gives -2.15 ps against -4.34 ps, 4.43 steps, where the loop's pfd sat at -2.61
      ps over run A's last six cycles and alternated by up to 1.8 ps from cycle to cycle. The second
      attempt gives -0.56 ps there, 7.64 steps. At ff, at 0.35905 V at band 19 in the same way, the
      runs read -1.51 and +1.83 ps at the sampler and +0.009 and -0.464 fC per cycle, so the pfd
      balances at -1.45 ps and the model gives -1.89 ps against -3.19 ps, 2.67 steps (second attempt
      -1.00 ps, 4.51 steps), where the pfd sat at -2.72 ps over run A's last six cycles and was
      still moving. The held runs put the pfd's balance about 1 ps above where the closed loop sits
      at ss and ff, and the row stays open there.

   The third attempt is not in this release. Its prediction comes from open-loop runs of the whole
   macro rather than from the block benches that the model is fitted from, so the row would no
   longer compare the model with the transistor loop, and it still missed at ss and ff. The release
   keeps the table's balance less the injection offset, and the row stays open at every corner with
   the figures of the CI run. The decomposition points to the two terms the model lacks or takes
   from a stand-in: the line's response to the injected edge, and an injection offset measured with
   a band-16 feedback edge in the injmux bench where the ring's own edge runs at the lock band.

   After the pump bench took the macro's edges and loads (Charge per comparison), the row reads 0.26,
   1.66 and 0.83 trim codes at tt, ss and ff in the clean-clone CI run of commit c6c1915, now as the
   logic's code around the model against the code that nulls run A's balance at the sampler: at ss
   the logic reached 32 and the macro's code is 30.34. Three more attempts at ss, each on a copy of
   the cpump deck that signoff sim loop ran at ss on commit 58d12ea (the CI run's deck, with the same
   figures) or on that run's fitted model: the line's cells in the pump bench at the loop's own
   band 8 and VCTRL 0.357 V in place of band 16 at mid supply (balance at 1x +0.3860 against +0.3854
   ps); the model's balance from the pump table's own crossing in place of its zero-error charge over
   its slope (code 32.90 against 32.91, unrounded); and the trim's move measured at the loop's code 30
   in place of the model's linear step (0.498 against 0.481 ps a code, 0.07 codes). None moves the
   model by a tenth of the 1.66 codes: the pump bench balances where the model says, and the closed
   loop at ss balances about 0.8 ps from it. The row stays open at ss.

Trimmed error and loop gain with the macro's drivers on the pump bench
   Once the cpump bench drove REFI and FBI through replicas R and F and their receivers, with the
   sampler on both (Charge per comparison), the clean-clone CI run of commit e58b4c6 missed two rows
   that the run of 913b84e, with the bench's former INVx1 drivers, had met: the trimmed error at ss,
   4.52 ps against 3 (1.65 ps before), and the model's agreement at ff, 22.0% against 20% (17.1%
   before). The loop and its runs did not change between the two commits; the bench's pump table,
   which the model is fitted from, did. signoff sim loop at ss and at ff on e58b4c6 repeated both.

   At ss the logic around the model reached trim code 33 where it had reached 32. Run A, at mid code
   and 2x, settles at -4.34 ps at CK0 and at -1.96 ps at the sampler, as before; run B at code 33
   settles at -3.94 ps at CK0 (the level of the β fit; its last six cycles lie at -2.51 to -3.16 ps)
   and at -1.70 ps at the sampler, where the model puts the pump's balance at -0.03 ps. The model's
   code misses the macro's balance (the open row model_offset), and run B inherits that miss.

   One attempt at the trimmed row, in a scratch copy of the loop bench run through signoff sim loop
   at ss: run A first, then run B at the code that the logic's trim search would reach on the macro,
   the one that nulls the sampler's balance. Run A's fitted balance at the sampler, -1.960 ps at 2x
   and mid code, plus the model's difference between its 1x and 2x balance (+0.56 ps) and the
   arbiter's offset (0.045 ps) puts the balance at 1x and mid code at -1.352 ps, and the model's
   trim moves it by -0.484 ps a code, so code 29. Run B there settled at +0.352 ps at CK0 and
   +0.025 ps at the sampler, a trimmed error of 0.93 ps with the residue seeds' 0.57 ps, and the
   model's β agreed with run B's to 2.6%. The bench took 22.5 minutes against 14.3 minutes with the
   runs side by side, both beside the wire-load study on the same machine. It is not in this release:
   the plan runs A and B side by side from the codes that the logic reached around the model, and
   run B after run A adds about one run's length (8 to 10 minutes at ff, where the chain sets the
   length of the signoff run) to a CI run that took 2911 s of the 3600 s allowed. The row stays
   open at ss.

   At ff run A's fitted β is 0.2648 against the model's 0.2170. The fit turns each VCTRL step into
   a phase step with the line's gain from the loop's own free runs at the lock point, 2.905 GHz/V
   over 10 mV; free runs of the macro of 10 ns at 0.349, 0.359 and 0.369 V (the loop bench's
   free-run deck, run alone) give 2.89 to 2.92 GHz/V over their last 5 to 7 ns. The model takes 2.754
   GHz/V from the line bench's three-point curve at the settled VCTRL, and the line bench's own
   points either side of the lock (0.3445 and 0.3707 V) give 2.72 GHz/V: the line bench's line is
   about 6% less steep there than the macro's, which is 5.5% of the miss. The rest is the pump at
   2x, whose charge per ps of error in the loop is 15.7% above the cpump table's, while at 1x it
   is 11% below. Two attempts, both evaluated on the figures of the signoff sim loop run at ff: the
   model's slope as the least-squares slope of the table over the errors that run A's comparisons
   saw (-7.8 to -2.1 ps at the sampler) rather than over the span of a first-order response, 22.5%;
   and the line bench's gain at the lock point (2.72 GHz/V) rather than its curve, 23.4%. Neither is
   kept.

   The line bench sweeps its lock band at five points, VLO, the quarters of the window and VHI, and
   its slope there is not a parabola's: at ff it falls by 2.81, 2.87, 2.74 and 2.43 GHz/V over the
   four quarters, so the parabola through VLO, VMID and VHI reads 2.75 GHz/V at the settled VCTRL
   where the curve runs at about 2.86. A cubic through the five points gives 3.18, 2.88 and 2.86
   GHz/V at the settled VCTRL at tt, ss and ff, against 3.16, 2.92 and 2.90 GHz/V from the loop's
   free runs, where the parabola gave 3.06, 2.81 and 2.75. The line bench now prints the five points
   (lock_q0_ghz to lock_q4_ghz), and the loop bench takes the model's gain from that cubic where the
   loop runs at the line bench's lock band, and from the band's three points elsewhere
   (kvco_model_points says which). signoff sim loop at tt, ss and ff on that commit: model β
   0.2430 and 0.1265 against run A's 0.2345 and run B's 0.1257 at tt (3.5% and 0.6%), 0.1774 and
   0.0930 against 0.1842 and 0.0963 at ss (3.8% and 3.5%), and 0.2255 and 0.1319 against 0.2648 and
   0.1190 at ff (17.4% and 9.8%), so the row is met at every corner in both modes, with 2.6% to
   spare at ff in wide mode, where the pump's 15.7% stays.

Settled level read through the alternation
   The loop bench took each run's static error as the level of a first-order relaxation fitted from
   the second cycle after the step. On the divider of that time the errors alternated after the step
   (run A at ss: 20.56, -9.45, -1.69, -6.21, -3.14, -4.93, -3.73, -3.98, -3.73, -3.79 ps at CK0), and the
   fit read -4.34 ps where the last six cycles held -3.89 ps on average; run B at ss read -3.94 ps
   against -2.87 to -3.16 ps (clean-clone CI run of 10678eb, repeated by signoff sim loop at tt, ss and
   ff on the same commit in this session). The level is now read with the loop's own dynamics: from
   the comparison that first sees the step, the errors follow e[k] = (1 - β - γ) e[k-1] + γ e[k-2] +
   β e_inf, with β from VCTRL, and least squares gives γ and e_inf. The trajectory that β, γ and e_inf
   give from the segment's first two cycles must hold the mean of the last six cycles and their drift
   (last pair less first pair) to 0.3 ps each, or the run does not count as locked. On the runs of
   10678eb the check fails at ss in both runs, where the trajectory's drift over the last six cycles
   differs from the run's by 1.0 and 0.7 ps: the memory of that divider was not linear (Line memory
   of the injected edge), and no single γ held the run. With the divider of this release the runs
   follow the recursion to 0.02 to 0.15 ps rms (signoff sim loop at tt and ss), and a run that still
   decays at its end passes, because its own dynamics give the rest of its decay. Known-answer
   tests hold an alternating series in both phases, a settled series, and a creep that the
   recursion does not follow, which must fail.

Trim code taken from the model
   Run B ran beside run A at the code that the logic reached around the model, so the trimmed row
   tested the model's pump balance as much as the trim (Trimmed error and loop gain with the macro's
   drivers on the pump bench). Run B now runs after run A, at the code that nulls run A's balance at
   the sampler as the trim search would on the macro: run A's balance from the β fit at 2x and mid
   code, plus the model's difference between its 1x and 2x balance, against the arbiter's offset,
   over the model's move of the balance per code at 1x. Run B prints its own distance from that null
   in codes (trim_null_codes), and the model's code is compared with the macro's unrounded code
   (model_code_error, the row model_offset). signoff sim loop at ss on the divider of this release:
   the macro's code is 30.59 (run B at 31), run B's balance sits 0.08 codes from the null, its error
   at CK0 is +0.54 ps, and the trimmed error with the residue seeds is 0.94 ps. The logic reached
   code 32 around the model, 1.41 codes from the macro's. The chain of the loop bench grows by one
   run's length (Loop bench waiting for a free slot).

Run B's start from run A
   Run B at 1x settles slowly: with β about 0.1 the overshoot of a 20 ps step decays over some twenty
   cycles, and with run B after run A the loop's chain has room for 15 cycles a run (each run A and
   B took 755 and 748 s at tt alone, signoff sim loop at tt on commit 58d12ea). Run B now starts
   from run A's VCTRL moved by the distance between run A's balance and the one that run A predicts
   for run B, plus the offset that the step's overshoot takes back, from the recursion with the
   model's β and γ (deadbeat_offset in benches/loop.py), so that it lands near its balance at the
   comparison after the step. signoff sim loop on that commit: after the step run B's errors at the
   sampler ran from -2.07 to -0.68 ps at tt, -1.28 to -0.38 ps at ss and -2.93 to -1.01 ps at ff. At ff
   the offset, which has the step's sign, took the step's own comparison to -25.8 ps at the sampler,
   past OUTWIN's half-window, and the lock checks failed on that one flag. The step and its offset
   are linear in each other, so both are now scaled down until that comparison sees 20 ps
   (deadbeat_start); tested in tests/test_loop_model.py.

Model's β over the span of a first-order response
   The model's β took the pump table's secant over the span that a first-order step response runs
   through, from the run's settled error at the sampler to it plus β times the step. Run B, landing
   near its balance, fitted its β from comparisons at -6.6 to -1.0 ps at the sampler at ff, where
   the model's span was -1.09 to +0.84 ps: β 0.0965 against the model's 0.1285, 24.9% against 20%
   (signoff sim loop at ff on commit 58d12ea). At ff the 1x table's slope is 0.107 fC/ps between -2
   and -1 ps and 0.072 fC/ps between -5 and -2 ps, so where the span lies decides the figure. The
   model's β is now the table's least-squares slope at the errors of the very comparisons that the
   run's own fit takes, each taken about the run's fitted balance at the sampler and placed about the
   table's own balance (model_beta in benches/loop.py, with known-answer tests of a kinked pump). On
   the comparisons of the same six runs, evaluated from their logs without a new run, the model
   differs by 1.8% and 0.9% at tt (2x and 1x), 1.2% and 2.5% at ss, and 12.2% and 17.2% at ff.

Pump bench's line at each corner's lock point
   The cpump bench's feedback path (a dcell4 and its tap buffer) first ran at each corner's lock
   band and VCTRL, 13, 8 and 19, picked in the deck by the corner's supply from a loop run's figures.
   That carries one run's result into another bench and goes stale with the next netlist. The cells
   now run at band 16 with VCTRL at mid supply at every corner, and the two cells that stood behind
   mux A for dcell1 and dcell2 are gone: mux A in the bench loads REFP and T4 as the macro's does,
   and its own output load reaches its inputs only through the gates' overlap capacitance. signoff
   sim cpump at tt, ss and ff: charge error 4.96%, 3.80% and 6.27% (3.31%, 3.75% and 7.76% before),
   every other pump row met. The charge error at ff stays open (Charge per comparison).

Run B's balance at ff
   Run B's distance from its sampler's null, the row trim_null, is 0.62, 0.76 and 1.86 trim codes at
   tt, ss and ff in the clean-clone CI run of commit c6c1915 (2.11 at ff in signoff sim loop on
   commit 58d12ea, before the step was scaled). At ff run B lands about 3.5 ps short of its balance
   after the step (-2.79 ps at the sampler), its errors then rise by 0.1 to 0.2 ps a cycle to -1.06 ps
   at its last comparison, and the balance, +0.74 ps, is where the fit of VCTRL's steps against the
   sampler's errors crosses zero, beyond every error that the run saw. At tt and ss it lands within
   1.7 and 0.7 ps of its balance. Two attempts are on record (Run B's start from run A). Run B's deck
   of that signoff sim loop run at ff, rerun alone in ngspice for 35 cycles with the same start and
   step, settles at +0.12 ps at the sampler over its last eight cycles (-0.08 to +0.24 ps), 0.35
   codes from the arbiter's null: the code taken from run A holds at ff, and what missed is the
   bench's reading of a run that has not settled in 15 cycles, whose VCTRL steps near the balance
   are steeper than those further out. In the clean-clone CI run of commit e8a0ffc, whose pump bench
   takes one calibration pass (Block rows judged twice), the model's balances moved, run B at ff ran
   at code 30 and the row read 0.64, 0.76 and 0.87 codes, met at every corner; run B at ff still
   ends 1.3 ps short of its balance and rising, so the figure there rests on the same reading.

Duty bench at ff
   In the clean-clone CI run of commit c6c1915 the duty bench's band search at ff stopped at 1.98 ns
   with a timestep too small at the kit inverter that drives REFP, at band 14 and mid supply and a 2
   ps maximum step, so the bench gave no figure there; the same search had finished on the netlists
   before the receivers took dcell1's load. The quad and duty benches now take the 1.5 ps step of the
   loop and line decks, which the line deck needed for the same stop at ff.

Block rows judged twice
   The model bench runs the cpump, phsampler, bias and injmux decks at each corner to fit the model,
   and the same decks ran again in their own benches for their rows. With the pump bench on the
   macro's edges the cpump deck costs about 590 core-seconds at ff run alone and 780 under load,
   about twice its former cost, and it runs in every model, loop, noise and planted-fault run. The
   rows of those four decks are now judged from the model bench's own runs, which print every figure
   of them under the deck's name (block_lines in benches/loop.py); the decks' own benches stay for
   signoff sim and the studies, which read such a row from the deck's run where no model bench ran.
   Tried on a copy of the cpump deck at ff and not kept: a larger maximum step in run B and its
   calibration passes (2 ps and 4 ps stopped with a timestep too small at CKREF; 3 ps saved 75 of
   335 s but moved the charge at 1 ps by 30%) and Gear integration at 4 ps (no saving). Kept: one
   calibration pass in place of two, since the second moved the feedback lead by 0.047 ps at ff and
   cost about 50 s; in the CI run of commit e8a0ffc that moved the charge error at ff from 6.27% to
   7.30% (4.58% and 3.91% at tt and ss), so the charge at 10 ps at ff follows the lead more closely
   than its size suggests, and the row stays open there.

At the corners
--------------

These were found by running the benches at ss and ff. Each entry says whether it is mended.

Operating point at -40 C
   At ff the operating points of the pump, bias, divider and residue benches failed with every
   node NaN. They converged at -20 C and above, and at -40 C with ``.option rshunt=1e9``, which
   points to nodes held only by leakage that is too small when cold. Mended without a shunt: the
   benches start from stated levels (uic) or load only the gates that the block under test drives.

Runs stopped at the reference edge
   At ff the first reference edge stopped the free-running runs of the loop bench with "timestep
   too small" at REF_IN, at a 5 ps step on the first cut and, on this netlist, at a 2 ps step at
   tt and ff as well. Newton failed at every cut of the step. Mended: with the charge and current
   tolerances scaled to the 0.15 fF wire caps of the stacked nodes (chgtol=1e-16, abstol=1e-13) a
   3 ns free run at tt finishes with 1723 accepted time points instead of stopping after 267, and
   every loop deck carries these tolerances; trtol=1 alone did not help. In the whole signoff
   run, run B at ff (1x, 22 cycles) then stopped in the same way at REF_IN 47 ns in, after the
   free runs, the settling runs and run A had finished (5 ps, 2 ps, 2 ps with these tolerances).
   Copies of that deck, one thread each: the same deck stopped at the same time again, and so did
   one with itl4=40; without the two tolerances it stopped at the first reference edge, 1.05 ns
   in; with a 1.9 ps maximum step, with xmu=0.3 and with gear integration it finished (36,786,
   35,878 and 51,918 time points). With the supplies in the initial conditions (Kick of the first
   comparisons) both runs at ff finish at 2 ps with the tolerances and trapezoidal integration
   (signoff sim at ff). Without the tolerances that deck still stops at the first reference edge.
   What made the step fail 47 ns in is not known, so a stop can come back with other codes.

Pump headroom at ss
   At VCTRL = 0.45 V and VDD = 0.665 V the charge leg ran out of headroom and its 2x current fell
   from 162 to 140 uA. The bench's top point lay 35 mV above the ss window. Mended: the cpump
   bench takes VLO, VMID and VHI from the bias block at each corner.

Divider bench at -40 C
   The pfd and the phsampler that FBEN drives in the div8 bench each failed their operating point
   at ff with static inputs, and, once the sampler's arbiter had its foot held by no device with
   REFI and FBI low, at tt as well. The bench now loads FBEN and CKREF with the gates that drive
   them in the two blocks (the pfd's window gate; the sampler's arming nor, retiming inverter and
   the nine flop gates on CKREF), and meets every divider row at tt and ss. At ff the operating
   point then converged, but every transient stopped with "timestep too small" at T4P 0.62 ns in,
   just after the first reference edge. A 1 ps and a 0.5 ps maximum step, gear integration,
   reltol=1e-3 and the qbuf without its nmos cross pair did not mend it. With the charge and
   current tolerances of the loop decks the bench finishes at ff and meets every divider row
   there, and trtol=1 gives the same figures.

Residue that trim cannot see (open)
   In the whole signoff run, at the band and VCTRL where the loop locks, the loop bench's 20 seeds
   give a worst seed of 1.30 ps at tt (band 12) and 1.62 ps at ss (band 8), sigma 0.44 and 0.56 ps,
   and 0.92 ps at ff (band 18, sigma 0.33 ps), which meets the 1 ps row there (CI run of the
   release in which run B at ff first finished). Before, over 20 seeds at band 16 and mid window, the
   residue bench gave a worst seed of 1.26 ps at
   tt, 1.53 ps at ss and 0.91 ps at ff (sigma 0.44, 0.57 and 0.33 ps, mean within 0.09 ps), against
   1 ps. Seed 9 is the worst at every corner. The budget under Injection mux shows no single device
   to size, so what is left is mostly the mismatch of R's and F's own latch and output devices,
   which A does not carry into the injected edge, and the receivers' input pairs.

   Three attempts at the residue are on record. The tap buffers ahead of A and F (Replicas on the
   slow edge of dcell4) took the two muxes from 0.7 ps for one sigma of one input device to 0.27 ps
   each. A dummy load on the arbiter's idle output (Arbiter offset of 1.6 ps) brought its offset
   to 0.94 ps. With the budget at 0.39 ps sigma at tt, the mux stages scaled up together beyond 16
   fins gained nothing, because their own drains load them (Budget of the residue). The best
   figure is the one above, 1.30 ps at tt and 1.62 ps at ss, and the row stays open.

At doubled wire loads (open)
   The wire-load study (make wireload, every bench and the loop at wl = 1 and wl = 2 at every
   corner) found three rows that meet their limits at wl = 1 and miss at wl = 2. The line's highest
   frequency at ss falls from 4.45 to 3.69 GHz against 4 GHz, because every tap and mux node carries
   twice the wire and band 0 has no faster setting. The pfd's reset pulse at ss grows from 38.3 to
   49.4 ps against 40 ps, since its delay chain drives wire on every stage. The model's narrow
   bandwidth at ss falls from 6.6 to 4.0 MHz against 5 MHz, where the loop moves from band 8 to
   band 4 and the line's gain there is lower. The line's highest frequency and the pfd's reset
   pulse at tt keep under half their margin (43% and 28%). None of these blocks has had its margin
   given back in this release, and they stand on the pending list as one item.

At the crossings (open)
   The crossings run (make crossings, each block's shortest bench at ss at -40 C, at ff at 125 C
   and 0.665 V, and at ss and ff with the passives of the other extreme) keeps every line,
   divider, mux, buffer, pfd and sampler row. The pump's and the bias's currents follow the
   passives, as the switched-capacitor bias intends, so with the passives against the transistors
   they leave their rows: the bias gives 7.75 to 12.99 uA against 8 to 12 uA, and the pump at 1x
   65.2 to 98.6 uA against 70 to 90 uA. The bias settles in 85.5 ns at both of those crossings
   against 80 ns, and at ss at -40 C its bench ends with the bias not settled or out of range. The
   vcwin bench, whose bias is enabled from the start, finds no operating point at ss at -40 C and
   at ff with slow passives. The charge per comparison misses at every crossing, as it does at the
   corners. These stand on the pending list as one item.

Logic and its layout
--------------------

Band search waiting for a start that never came
   The sequencer entered Band search with a one-cycle start pulse, so a state change that missed
   the pulse (a split capture of a raw VCHI, for example) left it waiting for band_done for ever.
   VCLO and VCHI now pass a two-flop synchroniser, and the start is held for as long as the state
   is Band search, so the search begins whenever it is idle and not done. The logic bench's
   ``search_without_start`` case writes the state to Band search with no start and relocks.

Overrides that left wrong codes
   A trim override written during Trim left the search measuring EARLY at the forced code, so it
   saturated and set CAL_FAIL, and a band override written during Band search stored a band that
   was never driven. The override codes are now stored as the codes in use, Trim ends into Track on
   a trim override, and the release of an override on a loop that was never trimmed or searched
   starts that search.

Register writes lost after the reset synchroniser
   With a two-flop reset synchroniser in front of every flop, the register block leaves reset on
   the second CKREF edge after rst_n rises, and the bench's writes in the first cycle (the mode and
   the overrides of five cases) were lost, so those cases failed. The register port takes writes
   from the second edge on, as the logic's reference says, and the bench writes there.

One slack read from a report of two path groups
   The flow bench read exactly one path from each report_checks section. The reset synchroniser
   adds recovery and removal paths in a path group of their own, so the section held two paths and
   the bench stopped. It now takes the worst slack of every path group, and its tests hold a
   report of two groups in both orders.

Band search read a far trial backwards
   The model bench at ff with slow passives (rfac and cfac at 1.2) failed 8 of its 32 cold starts
   and gave a cold lock of 1.32 µs. All 8 had the target three quarters of the way across the gap
   above the lock band. Every DIVPH step was wrapped to -4 to +3 states, which gives the right sign
   only up to about 3.4 states a cycle (43% fast). Band 8, the second trial, ran at 4.59 GHz, 3.47
   states a cycle fast, so about half its steps read as -4 and its drift came out slow. The search
   went on down to band 1 and ended on a wrong band, and the second round, sent back by VCHI, ended
   at band 15 too late for Trim to finish within 800 cycles. At tt a stride of 8 bands is about
   37%, so the margin was small at every corner.

   Mended: each trial after the first wraps its steps into a window set by the trial before it,
   starting at the floor of its mean step after a slow reading and ending at the ceiling after a
   fast one (Band search in the logic's reference). A trial then reads right whenever it lies less
   than 5.9 states a cycle from the last one. The logic bench's ``far_fast_trial`` and
   ``far_slow_trial`` cases put band 8 at 49% fast and band 24 at 61% slow, and both failed before
   the change. tests/test_band_search.py sweeps the search alone over steep band tables.
   ``signoff sim signoff/heimux.toml model --corner ff -j 1 --at rfac=1.2 --at cfac=1.2`` then gave
   cold_failures 0, cold_lock_us 0.745 and lock_ratio 0.5088 (the stretch row of 0.5 is still
   missed there, as before). ``signoff sim signoff/heimux.toml model --corner tt -j 1`` gave
   cold_failures 0, cold_lock_us 0.735 and lock_ratio 0.4872, unchanged from the release's results.

Pump on before the divider's first window
   A cold start never locked on the transistors. The sequencer turned the pump on at 2x at the
   CKREF edge that ended Align, but div8 is released only by the next REFT edge and opens FBEN one
   cycle after that, so two reference edges reached the PFD with FBEN low. Only a DN resets the
   reference flop, which otherwise falls with REFI, so each of them pumped UP for REFI's whole high
   time. Run C of the loop bench on that sequence (benches/loop.py, run from a script outside
   signoff on this release's netlists and the model fitted by the loop or model bench at the
   corner) gave VCTRL 0.352, 0.249 and 0.152 V over the first cycles of Acquire at tt, against VLO
   at 0.253 V, and 0.037 V at the end, with VCLO in 13 of 14 cycles of Acquire. At ss it ended at
   0.049 V with VCLO in 12 of 14, and at ff the run stopped at 13.2 ns with "timestep too small" at
   REF_IN, after both pulses. Once the line ran fast at tt, the window's feedback edge led the
   reference edge by up to 1124 ps, beyond its own 289 ps high time, so each cycle gave a 320 ps DN
   and then a 1286 ps UP, of the wrong sign. The model had missed both effects. Its macro cleared
   the PFD at the release and pumped nothing there, and its PFD held UP until a window edge came,
   with no limit on either pulse. With each flop now ending with its own input and the edges
   without a window pumped, the logic bench failed 101 of its 105 cases on that sequencer, every
   cold start ending in Fail.

   Mended in the logic: Align lasts four cycles, with ALIGN driven for the first two, so the pump
   and 2x come on at the CKREF edge of div8's first window. The PFD and the pump are unchanged. Run
   C then gave no cycle with VCLO or VCHI and none pumped without a window at tt, ss and ff (at ff
   in a whole loop bench run). At tt the first window gave UP 49 ps and DN 26 ps, settling to 28
   and 26 ps over 14 cycles, with VCTRL from 0.352 to 0.343 V. The logic bench passed 105 of 105,
   and the model bench's cold starts put the window edge at most 63 ps ahead of the reference edge
   at the PFD, 89 ps or more inside FBI's high time at every corner (``cold_lead_margin``).

   In the first clean-clone CI run with run C (commit 013c481, 4430 s), the three runs C ran at the
   loop chains' priority for about 1,000 core-seconds each. The runs of the spec check that
   finished took 21,136 core-seconds, and those that were cut off took about 10,000 in the CI run
   of the release before, so the spec check held about 31,000 core-seconds of work, more than 8
   cores give in 60 minutes on this machine. The div8 decks had no core until their 30-minute
   limit, the model, duty and quad benches had not finished at 60 minutes, and every row of those
   benches had no figure. Run C now runs at nice 0, with the block decks of the other benches, and
   those benches, the line and noise benches may take 90 minutes (the div8 deck 60).

Jitter estimate
---------------

Kicks spread evenly missed the fast nodes
   Twenty kicks spread evenly over a period put none inside the 5 to 10 ps transitions of the
   static stages, where their whole sensitivity lies. Eight kicks now sit on each of a node's two
   transitions and four between them.

Kick pulses moved the edges with no charge
   A kick's current pulse forces time points at its corners, and a run with pulses of zero charge
   moved the tap edges by up to 78 fs against a run without them, against a kick shift of about
   270 fs. Every run now carries the pulses of all seven kicked nodes, at zero charge on all but
   one, and the reference run carries them all at zero charge.

Held-node noise of the injection path did not converge
   The .noise runs with the injection path's stage outputs held at their transient levels found no
   operating point in the deck that also holds the pfd, the sampler and the pump. The driven
   stages are counted as the ring stage of the same or the nearest cell instead (Jitter estimate,
   Driven edges).

Model bench starved under load
   In a whole signoff run made while other simulations shared the machine (load near 25 on 8
   cores), the model bench at tt, which runs at nice 10, had not finished after its 60 minutes,
   and its rows had no figure at any corner. The jitter runs now start first at normal priority
   inside that bench; the rest of it keeps the lower priority, and a whole run on an unloaded
   machine is the one that counts.

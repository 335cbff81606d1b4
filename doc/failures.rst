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
   The stop time of the line bench fell on a corner of the VCTRL steps. Each run now has a 25 ps
   tail.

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
   at ff.

Arbiter offset of 1.6 ps
   One arbiter output drove the retiming flop and the other nothing. A matching dummy load brought
   the offset to 0.94 ps.

Buffers and window comparator
-----------------------------

REFP/REFN skew at ss
   The 2n/2p transmission gate that matches the inverter in refbuf tracked the corner differently
   and gave 2.6 ps of skew at ss. A 2n/1p gate with a 5/5-fin inverter gives -0.6 to 0.6 ps over
   the three corners.

Low threshold offset of 3.5 mV in vcwin
   The low comparator's input pair sits at 0.25 V, subthreshold for rvt devices, so the latch's
   loading shifted its trip point. The low pair moved to lvt devices.

Benches
-------

Measure echoes read as figures
   ngspice prints every ``meas`` result as ``name = value``, which signoff reads as a figure. The
   benches send these echoes to ``/dev/null`` or compute edges with vector arithmetic.

Operating point NaN with a VSS source
   A ``vss VSS 0 0`` source in a bench made the BSIM-CMG operating point NaN. Benches tie VSS to
   node 0.

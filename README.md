# Heimux

Heimux is a multiplying delay-locked loop (MDLL) that clocks the write path and read-strobe timing
of a DRAM PHY. It takes a 400 MHz reference, multiplies it by 8 to 3.2 GHz and delivers four
quadrature phases, on ASAP7 FinFETs at 0.7 V. A reference edge is injected into a recirculating
differential delay line once every eight line cycles, so the line's phase is reset every reference
period and the loop is nearly first order: the line carries a few percent of an injected edge's
lateness into the next cycle (its memory γ, at most 0.1), which the loop model holds. A charge pump on one capacitor trims the line delay until the
recirculated edge arrives together with the reference edge. The pump runs at twice its tracking
current while the loop acquires (adaptive bandwidth by current steering), and a 6-bit trim of its
up/down balance removes the static offset of the injected edge.

```
               REFP/REFN                      SEL, SELB (div8)
REF_IN -> refbuf ---------+--> [injmux A] -> dcell1 -> dcell2 -+-> [injmux B] -> dcell3 -> dcell4 -+-> FB (crossed) to A
            |             |                                     |   select held on FB              |
            | CKREF, REFT |                                     +-> qbuf: CK90, CK270, dummy loads  +-> qbuf: CK0, CK180, div8 clocks
            v             +--> [injmux R, held on REF] --+                                          |
  bias, vcwin, logic                                     v                                          |
                               pfd + phsampler <-- REFI, FBI <-- [injmux F, held on FB] <-- FB -----+
                                | UP, DN    | EARLY, OUTWIN
                                v           v
              VCTRL <-- cpump (1x/2x, trim)    logic (clocked by CKREF)
                |
              lfilt (one capacitor), vcwin (VCLO, VCHI to the logic)
```

This release holds the analog macro as a transistor design with the repairs of the design review,
the SystemVerilog logic (rtl/) that calibrates it, and the sampled loop model (heimux/model.py)
fitted at each corner from the block benches. The logic runs in cocotb around the model for cold
start, band search and trim; the transistor loop runs start in lock from the codes the logic
reached, with the logic's outputs driven by the testbench through kit inverters, and show from
their own OUTWIN, EARLY, VCLO and VCHI that the logic would hold those codes.

## Results

Every figure below comes from one whole `signoff run signoff/heimux.toml` of this release's CI on a
clean clone (commit f1c8267, `.ci/run` with an empty HOME on 8 cores, 3520 s in all (spec check 2810 s, four planted faults 684 s),
SIGNOFF OPEN with every failing row on signoff/pending and all four planted faults caught), and
names the bench that made it. doc/datasheet.rst is generated from the same run. "Schematic" is a
transistor simulation of the pre-layout netlists of spice/ with stated wire loads (no layout is
extracted); "model" is the sampled loop model fitted at that corner from the block benches' own runs
(`benches/loop.py model`). Corners: tt 0.70 V 25 C, ss 0.665 V 125 C, ff 0.735 V -40 C.

| Figure | tt | ss | ff | Source, run |
|---|---|---|---|---|
| Lock held in both transistor runs | yes | yes | yes | schematic, loop bench runs A and B |
| Band and trim code the logic reached around the model | 13, 32 | 8, 33 | 19, 30 | model with the RTL, loop bench |
| Static phase error, untrimmed (run A, 2x, mid code) | 0.64 ps | 4.34 ps | 3.19 ps | schematic, loop bench run A |
| Static phase error after trim (run B at the logic's code, plus the worst of 20 residue seeds) | 1.17 ps (0.66 + 0.51) | 4.52 ps (3.94 + 0.57), open | 1.09 ps (0.77 + 0.32) | schematic, loop bench run B and residue seeds |
| Cold start to the end of Locked, worst of 32 starts (8 divider phases, 3 VCTRL starts, 4 band positions) | 0.735 µs | 0.7325 µs | 0.7375 µs | model with the RTL, model bench |
| The same starts at fixed narrow bandwidth | 0.7425 µs | 0.740 µs | 0.745 µs | model with the RTL, model bench |
| Cold starts and 3% step cases that fail a check of their own | 0 of 32, 0 of 2 | 0 of 32, 0 of 2 | 0 of 32, 0 of 2 | model with the RTL, model bench |
| Narrow bandwidth, over every band with a 3.2 GHz point | 7.8 to 7.9 MHz | 6.0 to 6.3 MHz | 7.2 to 7.8 MHz | model, model bench |
| Wide bandwidth | 16.5 to 16.7 MHz | 12.2 to 12.9 MHz | 15.6 to 17.0 MHz | model, model bench |
| Bandwidth ratio | 2.11 | 2.03 to 2.04 | 2.16 to 2.17 | model, model bench |
| Closed-loop peaking, both modes | 0.00 dB | 0.00 dB | 0.00 dB | model, model bench |
| Reference-to-output jitter transfer peaking | 0.89 to 0.90 dB | 0.68 to 0.72 dB | 0.82 to 0.89 dB | model, model bench |
| Lock time after a 3% step (settled within 1 ps), adaptive and fixed narrow, and their ratio | 0.048 and 0.095 µs, 0.50 | 0.055 and 0.120 µs, 0.46 | 0.045 and 0.095 µs, 0.47 | model with the RTL, model bench |
| Random jitter, 10 kHz to 200 MHz, narrow mode (wide mode) | 0.27 ps (0.28 ps) | | | estimate from the schematic's kicked transients and .noise through the model, model bench |
| Model agreement: β fitted from VCTRL in the runs against the model's β, 2x and 1x | 0.235 / 0.243 and 0.126 / 0.127: 3.5% | 0.184 / 0.177 and 0.096 / 0.093: 3.8% | 0.265 / 0.226 and 0.119 / 0.132: 17.4% | schematic against model, loop bench |
| Model's untrimmed error against run A's | 0.16 against -0.64 ps, 1.61 trim steps | -0.43 against -4.34 ps, 7.90 steps | -0.66 against -3.19 ps, 5.15 steps | model against schematic, loop bench |
| Power of the analog macro in lock at 3.2 GHz | 2.99 mW | 2.36 mW | 3.99 mW | schematic, loop bench run B, last 6 cycles |
| Power of the logic at 400 MHz, and the whole IP | 0.31 mW, 3.29 mW | | | layout of the logic (flow bench, typical library), with the loop bench's figure |
| Quadrature spacing error without mismatch | 0.50 ps | 0.53 ps | 0.41 ps | schematic, loop bench free run at the lock point |
| Quadrature spacing error over 20 mismatch seeds, untrimmed, free-running at 3.2 GHz (without mismatch) | | 1.73 ps, seed 1 (0.40 ps) | | schematic, quad bench |
| Output duty-cycle error, worst output over the same 20 seeds (without mismatch) | 0.90% (0.16%) | 0.72% (0.05%) | 0.95% (0.21%) | schematic, duty bench |
| Residue that trim cannot see, worst of 20 seeds (sigma) | 0.51 ps (0.19) | 0.57 ps (0.24) | 0.32 ps (0.14) | schematic, loop bench residue seeds |
| Devices, time points and their product, runs A and B | 800; 33,031 and 33,028; 26.4 and 26.4 million | 800; 28,842 and 28,821; 23.1 and 23.1 million | 800; 37,105 and 36,955; 29.7 and 29.6 million | schematic, loop bench, 16 cycles a run at a 1.5 ps step |
| Lowest and highest frequency over the bands and the window | 1.47 and 5.76 GHz | 1.07 and 4.60 GHz | 2.01 and 7.01 GHz | schematic, line bench |
| Least overlap of adjacent bands | 64.2% | 68.1% | 58.3% | schematic, line bench |
| Line gain spread over the window at the lock band | 10.8% | 11.3% | 10.7% | schematic, line bench |
| Logic bench failures and unknown outputs (105 cases) | 0 and 0 | | | model at design values with the RTL, logic bench |
| Logic routed: detailed-route violations, worst setup and hold slack over the slow and fast libraries with a 5% derate | 0, 165.1 ps (slow), 23.7 ps (fast) | | | layout of the logic, flow bench |

The static errors are the levels that each run's per-cycle errors settle to after its 20 ps
reference step, under the loop gain fitted from the run's own VCTRL. Run A's figure is untrimmed; run B runs at the code that the logic's trim search reached around
the model, so its figure tests the model's offsets as well as the trim (see the model's untrimmed
error). The model's β takes the line's gain at each run's settled VCTRL from a cubic through the
line bench's five points of its lock band. The residue seeds are mismatch samples of mux A, its replicas, the receivers, the PFD and
the sampler at the loop's band and at the lock point that the loop bench measures. The quad and duty benches run the line with its loads
of the loop (replica F, the six output and divider buffers, the divider, the 20 fF pins) free-running at
3.2 GHz at the band and VCTRL that their own search finds, with a threshold offset drawn for every
device (sigma 1.2 mV·µm over the gate area), and hold each seed's intervals to its own period.
Random jitter is estimated by the model bench at tt from kicked transients of the line, .noise at
the line's bias points and the loop model (Jitter estimate). It is an estimate from the schematic with
BSIM-CMG's default noise parameters and a noiseless reference generator, not a measurement. The logic's figures come from the stock OpenROAD flow on asap7, whose
slow and fast libraries (0.63 V at 100 C, 0.77 V at 0 C) are the kit's own and not the analog
corners. The figures that miss their limits, and every row not
built yet, are on signoff/pending.

## Release state

`signoff run signoff/heimux.toml --release` was run once on commit f1c8267, in a clean clone with an
empty HOME on 8 cores after its CI run: SIGNOFF FAIL, exit 1, 3244 s (spec check 2611 s, four
planted faults 633 s, all caught). The spec check failed on the three rows on signoff/pending and
passed every other row: pump_charge (5.82% at ss against 5%), phase_error_trimmed (4.52 ps at ss
against 3) and model_offset (the model's untrimmed error, 1.61 to 7.90 trim steps against 1). No
release can be cut until they are met or recorded out of reach.

## Wire loads and crossings

ASAP7 has no analog layout here, so the wire-load study stands in for extraction: `make wireload`
runs every bench and the closed loop at wl = 1 and wl = 2 at every corner and writes
doc/wireload.rst, and `make crossings` runs each block's shortest bench at ss at -40 C, at ff at
125 C and 0.665 V, and at each process extreme with the opposite passives, and the model bench at
the two passive crossings, and writes doc/crossings.rst. Both documents name the run and commit that
made them. doc/wireload.rst is from a run on the scaled core (commit e58b4c6, before the loop
bench took the line's gain from five points). The line's top at ss, the PFD's reset pulse and the
narrow bandwidth at ss now meet at wl = 2; the charge per comparison at tt and ff and the cold
starts at ss meet at wl = 1 and miss at wl = 2, and the transistor loop stopped at wl = 2 at ss and
ff, all open on signoff/pending (wire_load_margin). doc/crossings.rst is from a run on the same commit: every block runs at
the crossings, the pump and bias currents leave their rows at the passive crossings by design, the
charge per comparison misses at ff at 125 C and 0.665 V and at ss with fast passives, and the model
at both passive crossings meets every loop row, with no failed cold start (signoff/pending,
crossing_misses).

## Tools

The project needs, on the PATH:

- `signoff`, the sign-off command of this machine. It runs every bench at every corner and holds
  each figure to the specification. Only a run that ends in `SIGNOFF PASS` is signed off; the
  current verdict is `SIGNOFF OPEN`, with every unmet row on the list in signoff/pending.
- ngspice 45 with OSDI (BSIM-CMG from the ASAP7 kit under `$PDK_ROOT`).
- Python 3 with the packages of requirements.txt, which the make targets install.
- Icarus Verilog, which cocotb runs for the logic bench and for the logic around the model.
- The stock OpenROAD flow scripts under `$FLOW_HOME` (platform asap7), with Yosys, OpenROAD and
  KLayout, for the logic's layout.

## Use

| Command | Action |
|---|---|
| `make test` | installs the Python packages and runs the tests of the measurement code, the model and the logic |
| `make model` | runs the block decks and the memory bench's runs at tt, fits the model, runs the logic's cold starts around it, and prints the model's figures with those of the cpump, phsampler, bias and injmux decks, whose rows it carries (about 15 min) |
| `make loop` | the same, then transistor run A, run B at the code that nulls run A's balance at the sampler, and the 20 residue seeds beside them at tt (about 30 min) |
| `make logic` | runs the logic bench (cocotb and Icarus around the model at design values) |
| `make flow` | runs the logic through the stock OpenROAD flow into build/flow and prints the flow bench's figures (about 6 min on 2 threads) |
| `make layout` | the same, then redraws doc/logic_layout.png from the routed logic |
| `make line` | runs the delay-line tuning bench at tt |
| `make bench-noise` | runs the jitter estimate at tt: the kick and .noise runs of the line beside the model's fit (about 10 min) |
| `make bench-memory` | runs the line bench and then the memory bench, the line's memory of the injected edge, at tt |
| `make costs` | prints the cost table of the signoff run in build/signoff/heimux, or of the run folder that `RUN=` names |
| `make bench-NAME` | runs one block bench at tt, for example `make bench-div8` |
| `make step-compare` | runs the loop bench at 1 ps and 1.5 ps maximum step and prints both (about 40 min) |
| `make behavioural` | runs the closed loop on behavioural stand-ins, no transistor models needed |
| `make swap` | runs the loop with the blocks taken from stand-ins to transistors one at a time (first-cut netlist; no stand-ins yet for the receiver and tap buffer) |
| `make wireload` | runs every bench and the loop at wl = 1 and wl = 2 at every corner and writes doc/wireload.rst (about 100 min on 8 cores) |
| `make crossings` | runs each block's shortest bench at the four crossings and writes doc/crossings.rst (about 15 min) |
| `make crossings-memory` | runs the memory bench at every end of supply, temperature and passives for each process, 24 runs three at a time, and writes a table of γ beside the line's gain into build/crossings_memory (about 60 min); `make crossings` runs the same after the block benches |
| `make datasheet` | writes doc/datasheet.rst and its plots from the signoff run in build/signoff/heimux, or from the run folder that `RUN=` names |
| `make jitter-check` | the recorded check of the jitter estimate's kicks (charge q against 2q, zero charge, half the step) in the folder of a noise bench run at tt (about 10 min) |
| `make signoff` | runs `signoff run signoff/heimux.toml`, every bench at every corner |
| `CORNER=ss make loop` | any bench target at another corner |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and the parents dline and heimux_analog |
| rtl/ | the logic, one SystemVerilog module a file |
| benches/ | ngspice decks of the blocks, the model and loop command bench (loop.py) with its residue seeds (residue.py), the jitter estimate's command bench (noise.py), the quad and duty command bench (quad.py), the line's memory of the injected edge (memory.py), the cost script that the decks call (cost.sh), behavioural stand-ins |
| heimux/ | the sampled loop model and its jitter summation (jitter.py), its fit from the block decks, the measurement code of the benches and of the flow's reports, the generator of the wire-load and crossings documents (studies.py), the datasheet's generator and plots (datasheet.py, plots.py), and the generator of the bench cost table (costs.py) |
| tb/ | the cocotb logic bench and the runner that closes the logic around the model |
| flow/ | the logic's configuration and SDC for the stock OpenROAD flow, the flow bench (flow.py) with its own timing and power run, and the generator of the layout picture |
| tests/ | pytest tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |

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
start, band search and trim. Two transistor loop runs start in lock from the codes the logic
reached, with the logic's outputs driven by the testbench through kit inverters, and show from
their own OUTWIN, EARLY, VCLO and VCHI that the logic would hold those codes. A third takes the
macro from a free-running ring through Align into Acquire, its pins driven as the RTL drives them.

## Results

Every figure below comes from one whole `signoff run signoff/heimux.toml` of this release's CI on a
clean clone, and names the bench that made it: commit 47b5ecc, `.ci/run` with an empty HOME on 8
cores, 4046 s in all (spec check 3311 s, four planted faults 707 s, every fault caught), SIGNOFF
OPEN, with the two failing rows (pump_charge at ff, model_offset at ss) on signoff/pending. Every
figure that the run of commit 073dbde also printed is the same in both runs, but for the cold
start, two cycles longer, and the logic's layout. doc/datasheet.rst and its plots are generated from
this run. "Schematic" is a transistor simulation of the pre-layout netlists of
spice/ with stated wire loads (no layout is extracted); "model" is the sampled loop model fitted at
that corner from the block decks' own runs inside the bench that prints it (`benches/loop.py`).
Corners: tt 0.70 V 25 C, ss 0.665 V 125 C, ff 0.735 V -40 C.

| Figure | tt | ss | ff | Source, run |
|---|---|---|---|---|
| Lock held in both transistor runs | yes | yes | yes | schematic, loop bench runs A and B |
| Band and trim code the logic reached around the model | 13, 31 | 8, 32 | 19, 30 | model with the RTL, loop bench |
| Trim code that nulls run A's balance at the sampler (run B's code), and run B's distance from its null | 31.19 (31), 0.64 codes | 30.33 (30), 0.76 codes | 29.65 (30), 0.87 codes | schematic, loop bench runs A and B |
| Static phase error, untrimmed (run A, 2x, mid code) | 0.49 ps | 0.94 ps | 0.02 ps | schematic, loop bench run A |
| Static phase error after trim (worst over 20 seeds of run B plus the seed's residue less the nominal one; run B alone) | 1.30 ps (0.94) | 1.07 ps (0.66) | 1.57 ps (1.31) | schematic, loop bench run B and residue seeds |
| Line memory γ | 0.041 | 0.021 | 0.042 | schematic, memory runs in the model bench |
| Cold start to the end of Locked, worst of 32 starts | 0.7375 µs | 0.735 µs | 0.74 µs | model with the RTL, model bench |
| Cold acquisition from a free ring through Align into 14 cycles of Acquire: cycles of Acquire with VCLO or VCHI, cycles pumped without a window | 0, 0 | 0, 0 | 0, 0 | schematic, loop bench run C |
| VCTRL at the first window and after the 14th cycle of Acquire | 0.3515 and 0.3432 V | 0.3346 and 0.3543 V | 0.3689 and 0.3592 V | schematic, loop bench run C |
| Largest lead of the window's feedback edge over the reference edge at the PFD, and the edge's high time less that lead | -0.52 ps, 164.4 ps | 49.8 ps, 166.3 ps | 0.09 ps, 162.5 ps | schematic, loop bench run C |
| The same over the 32 cold starts, FBI's high time taken as half a line period | 59.9 ps, 92.6 ps | 62.9 ps, 89.4 ps | 47.5 ps, 105.8 ps | model with the RTL, model bench |
| Narrow bandwidth | 7.58 MHz | 5.73 MHz | 8.05 MHz | model, model bench |
| Wide bandwidth | 15.89 MHz | 11.61 MHz | 16.37 MHz | model, model bench |
| Bandwidth ratio | 2.10 | 2.03 | 2.03 | model, model bench |
| Closed-loop peaking, both modes | 0.00 dB | 0.00 dB | 0.00 dB | model, model bench |
| Reference-to-output jitter transfer peaking | 1.61 dB | 1.04 dB | 1.70 dB | model, model bench |
| Lock-time ratio after a 3% step, adaptive against fixed narrow (stretch row, at most 0.5) | 0.50 | 0.44 | 0.50 | model with the RTL, model bench |
| Random jitter, 10 kHz to 200 MHz, narrow mode | 0.266 ps |  |  | estimate from the schematic's kicks and .noise through the model, noise bench |
| Model agreement, the worse of β and the per-cycle response, both modes | 0.2457/0.2404 and 0.1156/0.1187: 2.6% | 0.1703/0.1745 and 0.0934/0.0915: 2.4% | 0.2342/0.2232 and 0.0961/0.1087: 11.6% | schematic against model, loop bench |
| Logic's code against the macro's | 0.19 codes | 1.67 codes | 0.35 codes | model against schematic, loop bench |
| Power of the analog macro in lock | 3.02 mW | 2.39 mW | 4.03 mW | schematic, loop bench run B |
| Quadrature spacing error without mismatch | 0.49 ps | 0.53 ps | 0.40 ps | schematic, loop bench free run |
| Quadrature spacing error, worst of 20 seeds |  | 1.74 ps |  | schematic, quad bench |
| Duty-cycle error, worst of 20 seeds (without mismatch) | 0.90% (0.16%) | 0.72% (0.04%) | 0.95% (0.21%) | schematic, duty bench |
| Residue that trim cannot see, worst of 20 seeds | 0.47 ps | 0.56 ps | 0.34 ps | schematic, loop bench residue seeds |
| Devices × accepted time points, runs A and B | 25.0 and 25.0 million | 21.9 and 21.8 million | 28.1 and 28.0 million | schematic, loop bench, 15 cycles a run at a 1.5 ps step |
| Devices × accepted time points, run C | 31.9 million | 28.1 million | 35.5 million | schematic, loop bench, 19 cycles at a 1.5 ps step |
| Charge per comparison against Icp times the error | 4.58% | 3.91% | 7.30% | schematic, cpump deck in the model bench |
| Logic routed: violations, setup and hold slack | 0, 118.2 ps, 28.1 ps |  |  | layout of the logic, flow bench |
| Power of the logic | 0.51 mW |  |  | layout of the logic, flow bench |
| Lowest and highest frequency | 1.47 and 5.76 GHz | 1.07 and 4.60 GHz | 2.01 and 7.01 GHz | schematic, line bench |
| Least overlap of adjacent bands | 64.2% | 68.1% | 58.3% | schematic, line bench |
| Line gain spread at the lock band | 10.8% | 11.3% | 10.7% | schematic, line bench |
| Worst carry step of the band code less one mean step | 0.58 LSB | 0.83 LSB | 0.51 LSB | schematic, dcell bench |

Run A runs at mid code and 2x; run B runs after it at 1x, at the code that nulls run A's balance at
the sampler as the logic's trim search would on the macro, and starts near its own balance. Run C
starts with the ring running free in the last cycle of Band search, at the band the logic reached,
with the bias settled and VCTRL at VMID, and drives every pin as the RTL does in the model's nominal
cold start: two cycles of ALIGN, two more with the pump off while div8 is released and opens its
first window, and then Acquire at 2x (Loop bring-up, Cold acquisition). The static
errors are the levels that each run's per-cycle errors settle to after its reference step, read with
the loop's own dynamics (β from the run's VCTRL and the line's memory γ). The trimmed error is the worst
over 20 residue seeds of run B's error plus the seed's residue less that of the same copies without
mismatch; the seeds draw mismatch in mux A, replicas R and F, their receivers, the reference buffer,
the PFD and the sampler, and the line's own share of the injected edge is in run B. The model's β is
the pump table's slope at the errors of the comparisons that each run's own β fit takes, with the
line's gain at the run's settled VCTRL from a cubic through the line bench's five points of its lock
band. The quad and duty benches run the line with its loads free-running at 3.2 GHz at the band and
VCTRL that their own search finds, with a threshold offset drawn for every device (sigma 1.2 mV·µm
over the gate area). Random jitter is estimated by the noise bench at tt from kicked transients of
the line, .noise at the line's bias points and its own fit of the loop model (Jitter estimate); it
is an estimate from the schematic with BSIM-CMG's default noise parameters and a noiseless reference
generator, not a measurement. The logic's figures come from the stock OpenROAD flow on asap7, whose
slow and fast libraries (0.63 V at 100 C, 0.77 V at 0 C) are the kit's own and not the analog
corners. Its power is the flow's vectorless estimate: the sequencer's longer Align took the logic
from 2,030 to 2,086 cells and the estimate from 0.31 to 0.51 mW, nearly all of it in the switching of
combinational cells (flow bench runs of commits 3a92478 and 47b5ecc). The figures that miss their limits, and every row not built yet, are on signoff/pending.

## Bench costs

Every bench run of the clean-clone CI run of commit 47b5ecc, in the order they started, with its cost
from the run's own log (the `cost_core_s` line that each deck, command bench and the logic bench
prints). That run took 4046 s in all, over the 60 minutes that CI allows: the spec check 3311 s and
the planted faults 707 s. Run C, the cold acquisition, adds about 1,000 core-seconds to the loop
bench at each corner and runs at nice 0 beside the loop's chains. The spec check's 26,184
core-seconds fill 8 cores for 55 minutes, so the benches that wait for cores (model, duty, quad,
line and noise) may take 90 minutes. In the first CI run with run C, at the chains' priority on a
slower day, the div8 decks and the model, duty and quad benches ran past their time limits (Design
failures, Pump on before the divider's first window). The loop bench's chain at ff ended at 3198 s,
and the duty bench at ff ended last. `make costs` prints the same table for any recorded run.

<!-- cost table: begin -->
Written by `python3 -m heimux.costs` from the clean-clone CI run of commit 47b5ecc (4046 s). Start and end are seconds from the first bench run's start; the cost is the CPU time of the run's simulators and scripts, in core-seconds.

| Part | Bench | Corner | Start, s | End, s | Cost, core-s |
|---|---|---|---|---|---|
| spec | logic | tt | 0 | 719 | 37 |
| spec | line | ff | 0 | 2562 | 463 |
| spec | line | tt | 0 | 2551 | 456 |
| spec | dcell | tt | 0 | 787 | 51 |
| spec | duty | ff | 0 | 3310 | 626 |
| spec | refbuf | tt | 0 | 123 | 6 |
| spec | duty | tt | 0 | 3274 | 550 |
| spec | quad | ss | 0 | 3239 | 473 |
| spec | dcell | ff | 0 | 788 | 50 |
| spec | duty | ss | 0 | 3241 | 472 |
| spec | flow | tt | 0 | 401 | 634 |
| spec | line | ss | 0 | 2701 | 554 |
| spec | dcell | ss | 0 | 831 | 53 |
| spec | loop | ff | 0 | 3198 | 4877 |
| spec | model | ff | 0 | 3253 | 1719 |
| spec | loop | tt | 0 | 3047 | 4306 |
| spec | model | tt | 0 | 3221 | 1630 |
| spec | noise | tt | 0 | 2895 | 2630 |
| spec | model | ss | 0 | 3281 | 1633 |
| spec | loop | ss | 0 | 2915 | 3909 |
| spec | refbuf | ss | 123 | 336 | 5 |
| spec | refbuf | ff | 336 | 503 | 5 |
| spec | qbuf | tt | 402 | 652 | 10 |
| spec | qbuf | ss | 503 | 677 | 10 |
| spec | qbuf | ff | 652 | 706 | 10 |
| spec | div8 | tt | 677 | 2104 | 233 |
| spec | div8 | ss | 706 | 2076 | 222 |
| spec | div8 | ff | 721 | 2134 | 234 |
| spec | pfd | tt | 787 | 1264 | 50 |
| spec | pfd | ss | 788 | 1225 | 47 |
| spec | pfd | ff | 831 | 1370 | 56 |
| spec | vcwin | tt | 1225 | 1621 | 57 |
| spec | vcwin | ss | 1264 | 1649 | 58 |
| spec | vcwin | ff | 1370 | 1697 | 56 |
| fault sdc_period_ns | flow | tt | 3311 | 3816 | 824 |
| fault band_search_direction | logic | tt | 3311 | 3371 | 39 |
| fault band_bit | dcell | tt | 3311 | 3373 | 42 |
| fault band_bit | dcell | ff | 3311 | 3373 | 41 |
| fault band_bit | dcell | ss | 3311 | 3374 | 42 |
| fault wide_leg_tied_off | model | ss | 3311 | 4017 | 1349 |
| fault wide_leg_tied_off | model | tt | 3311 | 3978 | 1340 |
| fault wide_leg_tied_off | model | ff | 3311 | 3994 | 1408 |

Total 31269 core-seconds (26184 in the spec check), over 4017 s.
<!-- cost table: end -->

## Release state

`signoff run signoff/heimux.toml --release` has not been run on this release. It was last run on
commit f1c8267 of an earlier release (SIGNOFF FAIL on the rows then on signoff/pending). No release
can be cut while signoff/pending holds a row of the specification.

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
| `make loop` | the same, then transistor run A, run B at the code that nulls run A's balance at the sampler, and beside them the 20 residue seeds and run C, the cold acquisition, at tt (about 40 min) |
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
| `make crossings-memory` | runs the memory bench at every end of supply, temperature and passives for each process, 24 runs three at a time, and writes a table of γ beside the line's gain into build/crossings_memory (73 min on this release); `make crossings` runs the same after the block benches. doc/crossings_memory.rst is that table from a run on this release's netlists (γ -0.003 to 0.073, at most 0.1 at every crossing) |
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

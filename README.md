# Heimux

Heimux is a multiplying delay-locked loop (MDLL) that clocks the write path and read-strobe timing
of a DRAM PHY. It takes a 400 MHz reference, multiplies it by 8 to 3.2 GHz and delivers four
quadrature phases, on ASAP7 FinFETs at 0.7 V. A reference edge is injected into a recirculating
differential delay line once every eight line cycles, so the line's phase is reset every reference
period and the loop is first order. A charge pump on one capacitor trims the line delay until the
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

This release holds the analog macro as a first-cut transistor design that works at the typical
corner. The SystemVerilog logic, the loop model and the slow and fast corners are not built yet;
in the loop run the testbench drives the logic's outputs itself, each through a kit inverter.

## Results

Every figure below comes from the schematic (pre-layout netlists of spice/ with stated wire loads,
no extraction), at tt (0.70 V, 25 C), and names the bench that made it.

Loop figures are from the loop bench at tt in one whole `signoff run` (as `.ci/run` makes it): two
transistor runs side by side from the band and VCTRL that the bench found for 3.2 GHz (band 9,
0.365 V). Run A starts at mid trim code with a 20 ps reference phase step at 2x and drops to 1x
at cycle 24; run B has the same step at 1x. An earlier run of the loop bench alone
(`make loop`) gave the same figures to the last printed digit; its power window was mended after
that run, and its power was read again from its waveforms. Line figures are from the line bench at tt in the same signoff run.

| Figure | Value | Run |
|---|---|---|
| Lock held (frequency within 0.1%, phase within 20 ps, wander under 3 ps over the last 16 cycles, VCTRL in the window) | yes, in both runs | loop, runs A and B |
| Static phase error before trim, 1x, mid trim code | 6.5 ps | loop, run A, last 16 cycles |
| Loop gain β at 2x (design 0.25) | 0.259 | loop, run A, fit over cycles 13 to 23 |
| Loop gain β at 1x (design 0.125) | 0.135 | loop, run B, fit over cycles 13 to 47 |
| Ratio of β, 2x over 1x | 1.92 | loop, runs A and B |
| Power of the analog macro in lock at 3.2 GHz | 0.56 mW | loop, run B, last 16 cycles |
| Quadrature spacing error without mismatch | 0.59 ps | loop, free-running line at the lock point |
| Transistors in each run | 460 | loop |
| Reference cycles in each run | 48 | loop |
| Run time of each run at a 1 ps maximum step | 2602 s (A), 2538 s (B) beside the other benches; 2436 s and 2407 s alone; about 120,600 time points | loop |
| Lowest frequency over the bands and the window | 1.62 GHz | line |
| Highest frequency over the bands and the window | 5.11 GHz | line |
| Least overlap of adjacent bands | 20.2% | line |
| Line gain at the 3.2 GHz point (band 9, 0.354 V) | 1.68 GHz/V, within 17.8% over the window | line |

The phase step is absorbed by injection at once, so each run shows one cycle of about -20 ps and
then a relaxation of β times the step, which is the segment fitted. The static phase error after
trim is not measured yet, because the trim search belongs to the logic. Random jitter is not
estimated yet. A fixed-seed mismatch run of mux A, its replicas, the PFD and the sampler (the
residue bench) finds 27 ps at worst of static error that the trim cannot see, against a budget of
1 ps. It is the largest open item of the analog design (Design failures, Residue that trim cannot
see).

## Tools

The project needs, on the PATH:

- `signoff`, the sign-off command of this machine. It runs every bench at every corner and holds
  each figure to the specification. Only a run that ends in `SIGNOFF PASS` is signed off; the
  current verdict is `SIGNOFF OPEN`, with every unmet row on the list in signoff/pending.
- ngspice 45 with OSDI (BSIM-CMG from the ASAP7 kit under `$PDK_ROOT`).
- Python 3 with the packages of requirements.txt, which the make targets install.

## Use

| Command | Action |
|---|---|
| `make test` | installs the Python packages and runs the tests of the measurement code |
| `make loop` | runs the closed-loop transistor bench at tt and prints its figures (about 30 min) |
| `make line` | runs the delay-line tuning bench at tt |
| `make bench-NAME` | runs one block bench at tt, for example `make bench-div8` |
| `make behavioural` | runs the closed loop on behavioural stand-ins, no transistor models needed |
| `make swap` | runs the loop with the blocks taken from stand-ins to transistors one at a time |
| `make signoff` | runs `signoff run signoff/heimux.toml`, every bench at every corner (about 47 min on 8 cores, set by the two loop runs) |
| `CORNER=ss make loop` | any bench target at another corner |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and the parents dline and heimux_analog |
| benches/ | ngspice decks of the blocks, the loop and residue command benches, behavioural stand-ins |
| heimux/ | Python measurement code used by the benches |
| tests/ | pytest tests of the measurement code, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, design failures and the record of the loop bring-up |

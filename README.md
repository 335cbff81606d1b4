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

RESULTS_TABLE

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
| `make signoff` | runs `signoff run signoff/heimux.toml`, every bench at every corner |
| `CORNER=ss make loop` | any bench target at another corner |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and the parents dline and heimux_analog |
| benches/ | ngspice decks of the blocks, the loop and residue command benches, behavioural stand-ins |
| heimux/ | Python measurement code used by the benches |
| tests/ | pytest tests of the measurement code, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design failures |

#!/usr/bin/env python3
"""Closed loop at tt with the blocks swapped from behavioural to transistors one at a time."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from heimux import measure, ngspice  # noqa: E402

# slow analog parts first, the ring and divider last
ORDER = ["lfilt", "bias", "cpump", "vcwin", "pfd", "phsampler", "refbuf", "qbuf", "injmux",
         "dcell", "div8"]
KIT_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
KIT = KIT_ROOT / "netlist/asap7sc7p5t_28_R.sp"
CYCLES = 20
HELD = 6


def kit_inverter():
    """The kit inverter and the parasitic subcircuits it calls, with device names for OSDI."""
    text = KIT.read_text()
    found = [match.group(0) for match in re.finditer(
        r"^\.subckt (\S*INVx1_ASAP7_75t_R\S*)\s.*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL)]
    if not any(block.startswith(".subckt INVx1_ASAP7_75t_R ") for block in found):
        raise RuntimeError(f"INVx1_ASAP7_75t_R not found in {KIT}")
    netlist = "\n".join(found)
    # BSIM-CMG devices from OSDI need names starting with N and take no W
    netlist = re.sub(r"^M(\S+)", r"NM\1", netlist, flags=re.MULTILINE)
    return re.sub(r"\sW=\S+", "", netlist)


def header(folder):
    path = folder / "header.spice"
    path.write_text("\n".join([
        "* tt", f".include {KIT_ROOT / 'models/ngspice/7nm_TT.pm'}",
        ".temp 25", ".param vdd=0.7", ".param rfac=1.0", ".param cfac=1.0", ".param wl=1.0", ""]))
    (folder / ".spiceinit").write_text("\n".join([
        "set num_threads=1", "set ng_nomodcheck", "set norefvalue",
        f"osdi {KIT_ROOT / 'models/osdi/bsimcmg.osdi'}", ""]))
    return path


def cells(folder, swapped, inverter):
    parts = [inverter]
    for block in ORDER:
        source = ROOT / "spice" if block in swapped else ROOT / "benches" / "behavioural"
        parts.append((source / f"{block}.sp").read_text())
    path = folder / "cells.spice"
    path.write_text("\n".join(parts))
    return path


def swap_run(step, inverter, top, line_point):
    swapped = ORDER[:step]
    # the behavioural line is tuned to 3.2 GHz at band 16 and 0.349 V
    band, vctrl = line_point if "dcell" in swapped else (16, 0.349)
    folder = top / f"swap_{step:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    env = {"header": header(folder), "netlist": cells(folder, swapped, inverter), "dir": folder,
           "vdd": 0.7, "max_step": loop.MAX_STEP}
    # 2x throughout, so a 20-cycle run settles from the step; the bias starts from its operating point
    wide = [(0.0, 1)]
    deck, rises = loop.loop_deck(env, f"swap {step}", band, vctrl, loop.TRIM_MID, wide, {}, loop.STEP,
                                 cycles=CYCLES)
    try:
        data, elapsed, _ = loop.run_ngspice(folder / "run", deck, CYCLES * loop.T_REF)
        edges, cycles, errors = loop.analyse(env, data, rises)
        held = errors[-HELD:]
        late = edges[edges > (CYCLES - HELD) * loop.T_REF]
        checks, _ = measure.lock_checks(held, late, loop.F_TARGET, data["v(vctrl)"][-1],
                                        (0.25, 0.45))
        verdict = "held" if all(checks.values()) else \
            "not held (" + ", ".join(k for k, ok in checks.items() if not ok) + ")"
        trace = " ".join(f"{e * 1e12:.1f}" for e in errors)
        return step, swapped, verdict, np.mean(held) * 1e12, elapsed, trace
    except (loop.BenchError, ngspice.SimulationError, ValueError, FileNotFoundError) as error:
        return step, swapped, f"failed: {error}", float("nan"), float("nan"), ""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=str(ROOT / "build" / "swap"))
    parser.add_argument("--band", type=int, required=True, help="band of the transistor line for 3.2 GHz")
    parser.add_argument("--vctrl", type=float, required=True, help="its VCTRL")
    args = parser.parse_args()

    top = pathlib.Path(args.out)
    inverter = kit_inverter()
    steps = range(len(ORDER) + 1)
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(swap_run, steps, [inverter] * len(steps), [top] * len(steps),
                                [(args.band, args.vctrl)] * len(steps)))

    print("| Transistor blocks | Lock over the last 6 cycles | Mean error (ps) | Run time (s) |")
    print("|---|---|---|---|")
    for step, swapped, verdict, error, elapsed, _ in results:
        blocks = ", ".join(swapped) if swapped else "none"
        print(f"| {blocks} | {verdict} | {error:.2f} | {elapsed:.0f} |")
    print()
    for step, _, _, _, _, trace in results:
        print(f"# step {step} errors_ps: {trace}")
    return 0 if all(r[2] == "held" for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())

import json
import math
import os
import pathlib

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge


async def search(dut, ratios, start_phase, limit=400):
    """One search from band 16 with the ring at ratios[band] times 3.2 GHz; the band kept, or None."""
    dut.start.value = 1
    phase = start_phase
    for _ in range(limit):
        await FallingEdge(dut.clk)
        dut.start.value = 0
        if int(dut.done.value):
            return int(dut.result.value)
        phase += 8 * ratios[int(dut.trial.value)]
        dut.phase.value = math.floor(phase) % 8
    return None


@cocotb.test()
async def sweep(dut):
    rings = json.loads(pathlib.Path(os.environ["BAND_SEARCH_RINGS"]).read_text())
    Clock(dut.clk, 2500, unit="ps").start()
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.abort.value = 0
    dut.center.value = 16
    dut.phase.value = 0
    dut.phase_valid.value = 1
    for _ in range(3):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1

    kept = []
    for ring in rings:
        kept.append(await search(dut, ring["ratios"], ring["start_phase"]))
        await FallingEdge(dut.clk)
    pathlib.Path(os.environ["BAND_SEARCH_RESULTS"]).write_text(json.dumps(kept))

import dataclasses
import json
import os
import pathlib

import cocotb
from cocotb.clock import Clock
from cocotb.handle import Immediate
from cocotb.triggers import FallingEdge, RisingEdge

from heimux import model
from tb import checks

CKREF_PS = 2500
LOGIC_OUTPUTS = ("band", "trim", "wide", "pump_en", "preset", "inj_en", "align", "bias_en")
ALL_OUTPUTS = LOGIC_OUTPUTS + ("rdata",)
MACRO_INPUTS = ("divph", "early", "outwin", "vclo", "vchi")
EDGE_INPUTS = ("vclo", "vchi")
RECORDED = LOGIC_OUTPUTS + MACRO_INPUTS + ("state", "cal_fail", "vclo_seen", "vchi_seen", "vctrl", "error_ps",
                                          "line_hz", "injected", "rst_n", "freq_scale")


def level(signal):
    value = signal.value
    return int(value) if value.is_resolvable else None


def unknown_bits(signal):
    return sum(bit in "xXzZuUwW-" for bit in str(signal.value))


def idle_inputs(dut):
    for name in ("divph", "early", "outwin", "vclo", "vchi", "addr", "wdata", "we"):
        getattr(dut, name).value = 0


def apply_event(event, macro, bus, held):
    """Changes of the macro's conditions, bus cycles and reset pulses."""
    for name, value in event.get("set", {}).items():
        if not hasattr(macro, name):
            raise ValueError(f"event sets unknown macro state {name!r}")
        setattr(macro, name, value)
    for name, rate in event.get("ramp", {}).items():
        held["ramps"][name] = (rate, event.get("ramp_cycles", 0))
    if "phase_step_s" in event:
        macro.reference_delay_s = event["phase_step_s"]
    if "write" in event:
        bus.append(("write", event["write"]["addr"], event["write"]["data"]))
    if "read" in event:
        bus.append(("read", event["read"]["addr"], None))
    if "reset" in event:
        held["reset"] = event["reset"]
    if "divph" in event:
        held["divph"] = list(event["divph"]["codes"])
    if "upset" in event:
        held["upset"] = event["upset"]
    for name, entries in event.get("edge", {}).items():
        if name not in EDGE_INPUTS:
            raise ValueError(f"event changes {name!r} at the clock edge, only {EDGE_INPUTS} can")
        previous = held["edge"].get(name)
        held["edge"][name] = {"entries": [tuple(entry) for entry in entries], "first": True,
                              "level": previous["level"] if previous else None}


def change_at_edge(dut, name, run):
    """One change of a window output in the time step of a rising CKREF edge.

    An immediate write lands before the flops sample, a scheduled one after, so captured sets the level
    the capturing flop takes and settled the level the pin holds until the next change.
    """
    captured, settled = run["entries"].pop(0)
    level = run["level"]
    if level is None:
        raise ValueError(f"{name} has no level before its first change at the edge")
    if run["first"] and captured == level == settled:
        raise ValueError(f"the first change of {name} at the edge leaves it at {level}")
    run["first"] = False
    signal = getattr(dut, name)
    if captured != level:
        signal.value = Immediate(captured)
    if settled != captured:
        signal.value = settled
    run["level"] = settled


async def run_case(dut, base, case):
    params = dataclasses.replace(base, **case.get("params", {}))
    start = case.get("start", {})
    macro = model.Macro(params, vctrl=start.get("vctrl"), divider_phase=start.get("divider_phase"))
    macro.freq_scale = start.get("freq_scale", 1.0)
    injection_phase = start.get("injection_phase")
    mode = case.get("mode", 0)
    stop_at = case.get("stop_at")

    events = {}
    for event in case.get("events", []):
        events.setdefault(event["cycle"], []).append(event)

    # reset, then the mode register before the sequencer leaves Reset
    dut.rst_n.value = 0
    idle_inputs(dut)
    for _ in range(4):
        await FallingEdge(dut.ckref)
    dut.rst_n.value = 1
    if mode:
        write = {"cycle": checks.FIRST_WRITE, "write": {"addr": 3, "data": mode}}
        events.setdefault(checks.FIRST_WRITE, []).insert(0, write)

    trace = {name: [] for name in RECORDED}
    reads = []
    unknown = []
    held = {"ramps": {}, "reset": 0, "divph": [], "edge": {}, "upset": None}
    bus = []
    pending_read = None
    first_injection = True
    stopped = None

    for cycle in range(case["cycles"]):
        await FallingEdge(dut.ckref)

        # read back a register addressed on the cycle before
        if pending_read is not None:
            reads.append({"cycle": cycle, "addr": pending_read, "data": level(dut.rdata)})
            pending_read = None

        # a run of changes at the edge ends at the falling edge after its last one
        for name in [name for name, run in held["edge"].items() if not run["entries"]]:
            del held["edge"][name]

        for event in events.get(cycle, []):
            apply_event(event, macro, bus, held)
        for name, (rate, cycles_left) in list(held["ramps"].items()):
            setattr(macro, name, getattr(macro, name) + rate)
            if cycles_left == 1:
                del held["ramps"][name]
            elif cycles_left > 1:
                held["ramps"][name] = (rate, cycles_left - 1)

        reset = 0 if held["reset"] > 0 else 1
        held["reset"] = max(held["reset"] - 1, 0)
        dut.rst_n.value = reset

        # bus: one access a cycle
        dut.we.value = 0
        if bus:
            kind, addr, data = bus.pop(0)
            dut.addr.value = addr
            if kind == "write":
                dut.wdata.value = data
                dut.we.value = 1
            else:
                pending_read = addr

        outputs = {name: level(getattr(dut, name)) for name in LOGIC_OUTPUTS}
        state = level(dut.sequencer.state)
        missing = [name for name, value in outputs.items() if value is None]
        if missing or state is None:
            unknown.append({"cycle": cycle, "outputs": missing})
            break

        # the divider starts from a random phase unless Align parks it
        if first_injection and (outputs["inj_en"] or outputs["align"]):
            first_injection = False
            if injection_phase is not None and not outputs["align"]:
                macro.phase = injection_phase % 8

        result = macro.step(**outputs)

        inputs = {"divph": result.divph, "early": result.early, "outwin": result.outwin,
                  "vclo": result.vclo, "vchi": result.vchi}
        if held["divph"]:
            inputs["divph"] = held["divph"].pop(0)
        for name, run in held["edge"].items():
            if run["level"] is not None:
                inputs[name] = run["level"]
        for name, value in inputs.items():
            getattr(dut, name).value = value

        # a state code written into the register, as a split capture would leave it
        if held["upset"] is not None:
            dut.sequencer.state.value = held["upset"]
            held["upset"] = None

        for name, value in {**outputs, **inputs}.items():
            trace[name].append(value)
        trace["state"].append(state)
        trace["cal_fail"].append(level(dut.sequencer.cal_fail))
        trace["vclo_seen"].append(level(dut.sequencer.vclo))
        trace["vchi_seen"].append(level(dut.sequencer.vchi))
        trace["vctrl"].append(result.vctrl)
        trace["error_ps"].append(result.phase_error_s * 1e12)
        trace["line_hz"].append(result.line_hz)
        trace["injected"].append(int(result.injected))
        trace["rst_n"].append(reset)
        trace["freq_scale"].append(macro.freq_scale)

        if stop_at is not None and state == stop_at and stopped is None:
            stopped = cycle
            break

        if held["edge"]:
            await RisingEdge(dut.ckref)
            for name, run in held["edge"].items():
                if run["level"] is None:
                    run["level"] = inputs[name]
                change_at_edge(dut, name, run)

    return {"name": case["name"], "trace": trace, "reads": reads, "unknown": unknown,
            "stopped": stopped}


@cocotb.test()
async def cases(dut):
    params = model.load_parameters(os.environ["HEIMUX_PARAMETERS"])
    cases = json.loads(pathlib.Path(os.environ["HEIMUX_CASES"]).read_text())
    Clock(dut.ckref, CKREF_PS, unit="ps").start()
    results = []
    for case in cases:
        results.append(await run_case(dut, params, case))
    pathlib.Path(os.environ["HEIMUX_RESULTS"]).write_text(json.dumps(results))


@cocotb.test()
async def reset_outputs(dut):
    # inputs from the macro are left undriven through reset
    dut.rst_n.value = 0
    Clock(dut.ckref, CKREF_PS, unit="ps").start()
    for _ in range(4):
        await RisingEdge(dut.ckref)
    await FallingEdge(dut.ckref)
    during = {name: unknown_bits(getattr(dut, name)) for name in ALL_OUTPUTS}

    idle_inputs(dut)
    dut.rst_n.value = 1
    for _ in range(40):
        await FallingEdge(dut.ckref)
    after = {name: unknown_bits(getattr(dut, name)) for name in ALL_OUTPUTS}

    pathlib.Path(os.environ["HEIMUX_RESULTS"]).write_text(json.dumps({
        "bits": sum(len(getattr(dut, name).value) for name in ALL_OUTPUTS),
        "during_reset": during,
        "after_release": after,
    }))

#!/usr/bin/env python3
import os
import pathlib
import shutil
import signal
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from heimux import flow_reports as reports  # noqa: E402
from heimux.bench import fail, run_main  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
STAGE = pathlib.Path("asap7") / "heimux_logic" / "base"
TOOLS = ("make", "yosys", "openroad", "klayout")
# the whole flow took about 6 minutes on 2 threads beside a full CI run
FLOW_TIMEOUT = 3600
TIMING_TIMEOUT = 600
DERATE = 0.05
CORNERS = ("slow", "fast")


def work_folder():
    """The flow's own folder: inside signoff's run folder, or build/flow when run by hand."""
    if os.environ.get("SIGNOFF_DIR"):
        return pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    return ROOT / "build" / "flow"


def flow_environment():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        fail("not on the PATH: " + ", ".join(missing))
    env = dict(os.environ)
    # yosys's abc hangs where TMPDIR is long
    env["TMPDIR"] = "/tmp"
    return pathlib.Path(flow_home), env


def make(flow_home, work, env, targets, log, timeout):
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *targets]
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=out, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            fail(f"make {' '.join(targets)} ran over {timeout} s (log {log})")
    if code != 0:
        fail(f"make {' '.join(targets)} exited with {code} (log {log})")


def main():
    flow_home, env = flow_environment()
    work = work_folder()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # rtl to a routed design
    make(flow_home, work, env, ["finish"], work / "flow.log", FLOW_TIMEOUT)

    # own timing and power run on the final design
    timing_report = work / "reports" / STAGE / "heimux_timing.rpt"
    env["HEIMUX_TIMING_REPORT"] = str(timing_report)
    make(flow_home, work, env, ["run", f"RUN_SCRIPT={TIMING_SCRIPT}", "RUN_LOG_NAME_STEM=heimux_timing"],
         work / "timing.log", TIMING_TIMEOUT)

    logs = work / "logs" / STAGE
    drc, antenna = reports.route_violations(reports.read(logs / "5_2_route.log"))
    final_sdc = reports.read(work / "results" / STAGE / "6_final.sdc")
    early, late = reports.derates(final_sdc)
    period = reports.clock_period(final_sdc, "ckref")
    if abs(early - (1 - DERATE)) > 1e-6 or abs(late - (1 + DERATE)) > 1e-6:
        fail(f"the final SDC derates by early {early} and late {late}, not by {DERATE:.0%}")

    found = reports.sections(reports.read(timing_report))
    setup = {corner: reports.path_slack(reports.section(found, f"setup {corner}")) for corner in CORNERS}
    hold = {corner: reports.path_slack(reports.section(found, f"hold {corner}")) for corner in CORNERS}
    setup_corner, setup_slack = reports.worst(setup)
    hold_corner, hold_slack = reports.worst(hold)
    power = reports.total_power_w(reports.section(found, "power typical"))

    final_log = reports.read(logs / "6_report.log")
    cells = reports.logic_cells(reports.cell_usage(final_log))
    area, utilisation = reports.design_area(final_log)

    print(f"route_violations = {drc + antenna}")
    print(f"setup_slack_ps = {setup_slack:.3f}")
    print(f"hold_slack_ps = {hold_slack:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"# route violations: {drc} from detailed routing, {antenna} antenna nets")
    print("# setup slack, ps: " + ", ".join(f"{corner} {value:.3f}" for corner, value in setup.items())
          + f"; worst at {setup_corner}, derate early {early} late {late}")
    print("# hold slack, ps: " + ", ".join(f"{corner} {value:.3f}" for corner, value in hold.items())
          + f"; worst at {hold_corner}")
    print(f"# ckref period in the final SDC: {period:g} ps")
    print("# power at the typical library corner (0.70 V, 25 C) at that clock, every data input toggling in "
          "10% of the cycles at 50% duty, propagated through the logic")
    print(f"# cells = {cells} (fill and tap cells excluded)")
    print(f"# area_um2 = {area:g} ({utilisation:g}% of the core)")
    return 0


if __name__ == "__main__":
    run_main(main, "flow")

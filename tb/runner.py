import dataclasses
import json
import os
import pathlib
import sys

from cocotb_tools.runner import get_results, get_runner

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from heimux import model  # noqa: E402
from tb import checks  # noqa: E402

TOP = "heimux_logic"
BUILD = ROOT / "build" / "tb"


class BenchError(RuntimeError):
    pass


class LogicBench:
    """The RTL built once with Icarus, run by cocotb around the per-cycle model."""

    def __init__(self, build_dir=BUILD):
        self.build_dir = pathlib.Path(build_dir) / "sim"
        self.io_dir = pathlib.Path(build_dir) / "io"
        self.io_dir.mkdir(parents=True, exist_ok=True)
        self.runner = get_runner("icarus")
        sources = sorted((ROOT / "rtl").glob("*.sv"))
        if not sources:
            raise BenchError("no RTL under rtl/")
        self.runner.build(sources=sources, hdl_toplevel=TOP, build_args=["-g2012"],
                          timescale=("1ps", "1ps"), build_dir=self.build_dir, always=True,
                          log_file=self.build_dir / "build.log")

    def simulate(self, testcase, env):
        results = self.io_dir / f"{testcase}_results.json"
        results.unlink(missing_ok=True)
        xml = self.io_dir / f"{testcase}.xml"
        path = os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")])
        self.runner.test(test_module="closed_loop", testcase=testcase, hdl_toplevel=TOP,
                         test_dir=ROOT / "tb", build_dir=self.build_dir, results_xml=str(xml),
                         extra_env={**env, "HEIMUX_RESULTS": str(results), "PYTHONPATH": path},
                         log_file=self.io_dir / f"{testcase}.log")
        tests, failed = get_results(xml)
        if tests != 1 or failed:
            raise BenchError(f"cocotb test {testcase} failed, see {self.io_dir / (testcase + '.log')}")
        if not results.exists():
            raise BenchError(f"cocotb test {testcase} wrote no results")
        return json.loads(results.read_text())

    def run_cases(self, parameters, cases, trace=False):
        """Run each case around the model; parameters is a JSON file or MacroParameters."""
        if isinstance(parameters, model.MacroParameters):
            path = self.io_dir / "parameters.json"
            model.save_parameters(parameters, path)
            params = parameters
        else:
            path = pathlib.Path(parameters)
            params = model.load_parameters(path)
        names = [case["name"] for case in cases]
        if len(set(names)) != len(names):
            raise BenchError("case names repeat")
        for case in cases:
            dataclasses.replace(params, **case.get("params", {}))

        case_file = self.io_dir / "cases.json"
        case_file.write_text(json.dumps(cases))
        raw = self.simulate("cases", {"HEIMUX_PARAMETERS": str(path), "HEIMUX_CASES": str(case_file)})
        if [r["name"] for r in raw] != names:
            raise BenchError("the simulation returned results for other cases than it was given")

        results = []
        for case, record in zip(cases, raw):
            case_params = dataclasses.replace(params, **case.get("params", {}))
            result = checks.evaluate(case, record, case_params)
            if trace:
                result["trace"] = record["trace"]
                result["reads"] = record["reads"]
            results.append(result)
        return results

    def unknown_outputs(self):
        """Outputs with an X or Z bit under reset or 40 cycles after it, each counted once."""
        record = self.simulate("reset_outputs", {})
        names = set(record["during_reset"]) | set(record["after_release"])
        if not names:
            raise BenchError("the reset test looked at no output")
        return sorted(n for n in names if record["during_reset"].get(n) or record["after_release"].get(n))

import json
import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RTL = sorted((ROOT / "rtl").glob("*.sv"))


def run_yosys(script):
    assert shutil.which("yosys"), "yosys is not on the PATH"
    # abc hangs where TMPDIR is long
    return subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                          env={**os.environ, "TMPDIR": "/tmp"}, timeout=120)


def synthesise(files, top, tmp_path):
    stat = tmp_path / "stat.json"
    script = (f"read_slang {' '.join(str(f) for f in files)} --top {top}; proc; "
              "select -assert-none t:$dlatch* t:$_DLATCH*; "
              f"synth -top {top}; check -assert; tee -q -o {stat} stat -json")
    return run_yosys(script), stat


def test_logic_synthesises_without_latch_or_loop(tmp_path):
    assert RTL, "no RTL under rtl/"
    result, stat = synthesise(RTL, "heimux_logic", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    cells = json.loads(stat.read_text())["modules"]["\\heimux_logic"]["num_cells_by_type"]
    assert not [kind for kind in cells if "LATCH" in kind.upper()]
    flops = sum(n for kind, n in cells.items() if "DFF" in kind)
    assert 200 < flops < 300


def test_latch_is_caught(tmp_path):
    result, _ = synthesise([CASES / "latch.sv"], "latch", tmp_path)
    assert result.returncode != 0


def test_icarus_compiles_without_warning(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not on the PATH"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "heimux_logic",
                             "-o", str(tmp_path / "logic.vvp"), *map(str, RTL)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and not result.stderr.strip(), result.stderr


def fanout_script(port, flops):
    # after flattening, the port must reach exactly its synchroniser's first flops and nothing else
    return (f"read_slang {' '.join(str(f) for f in RTL)} --top heimux_logic; synth -flatten -top heimux_logic; "
            f"select -assert-count {flops} w:{port} %co1 t:* %i; "
            f"select -assert-count {flops} w:{port} %co1 t:$_DFF* %i")


@pytest.mark.parametrize("port, flops", [("vclo", 1), ("vchi", 1), ("divph", 4)])
def test_asynchronous_input_reaches_one_flop_a_bit(port, flops):
    result = run_yosys(fanout_script(port, flops))
    assert result.returncode == 0, result.stdout + result.stderr


def test_fanout_check_catches_logic_on_an_input():
    # OUTWIN is retimed in the macro and feeds the loss-of-lock logic directly
    result = run_yosys(fanout_script("outwin", 1))
    assert result.returncode != 0
    assert "Assertion failed" in result.stdout + result.stderr

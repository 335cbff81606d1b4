import sys

import pytest

from heimux import bench


def test_environment_reads_signoff_variables(monkeypatch, tmp_path):
    for name, value in {"HEADER": "h.sp", "NETLIST": "n.sp", "DIR": str(tmp_path), "VDD": "0.665"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    env = bench.environment()
    assert env["vdd"] == pytest.approx(0.665)
    assert env["dir"] == tmp_path.resolve()
    assert env["header"] == "h.sp"


def test_environment_missing_variable_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "h.sp")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_NETLIST"):
        bench.environment()


def test_environment_garbled_number_fails(monkeypatch, tmp_path):
    for name, value in {"HEADER": "h.sp", "NETLIST": "n.sp", "DIR": str(tmp_path), "VDD": "0,7"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    with pytest.raises(ValueError):
        bench.environment()


def test_pwl_keeps_order_and_values():
    assert bench.pwl([(0.0, 0.0), (1e-9, 0.7)]) == "0.000000e+00 0.0000 1.000000e-09 0.7000"


def test_run_main_exit_codes(capsys):
    with pytest.raises(SystemExit) as done:
        bench.run_main(lambda: 0, "x")
    assert done.value.code == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("cost_core_s = ")

    def broken():
        bench.fail("no edge")

    with pytest.raises(SystemExit) as done:
        bench.run_main(broken, "x")
    assert done.value.code == 1
    assert "x bench failed: no edge" in capsys.readouterr().err


def test_core_seconds_counts_a_waited_child():
    import subprocess
    before = bench.core_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(3 * 10**7))"], check=True)
    assert bench.core_seconds() - before > 0.2

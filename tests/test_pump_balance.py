import pathlib
import re
import shutil
import subprocess

import pytest

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "cpump.sp"
NOMINAL = [0, 1, -1, 2, -2, 5, -5, 10, -10, 40, -40, 90, -90, 150, -150]


def balance_block():
    """The cpump deck's own balance-point lines, from their label to the next step."""
    text = DECK.read_text()
    start = text.index("  * balance point")
    return text[start:text.index("  * charge against Icp", start)]


def run_block(tmp_path, errors, drawn, idle):
    """Run the deck's lines on 30 errors and charges (s, C) in the deck's order and four idle charges.
    Returns the balance point in s and whether one was found, for 1x and 2x."""
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    lines = ["balance point", "r1 a 0 1k", ".control", "let err = vector(30)", "let qnet = vector(30)",
             "let qidle = vector(4)"]
    lines += [f"let err[{k}] = {value:.9e}" for k, value in enumerate(errors)]
    lines += [f"let qnet[{k}] = {value:.9e}" for k, value in enumerate(drawn)]
    lines += [f"let qidle[{k}] = {value:.9e}" for k, value in enumerate(idle)]
    lines += [balance_block()]
    for k in range(2):
        lines += [f"let b{k} = balance[{k}]", f"let f{k} = found[{k}]",
                  f'echo "balance_{k} = $&b{k}"', f'echo "found_{k} = $&f{k}"']
    lines += [".endc", ".end", ""]
    (tmp_path / "run.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert len(values) == 4, result.stdout + result.stderr
    return [(float(values[f"balance_{k}"]), float(values[f"found_{k}"])) for k in range(2)]


def table(balance_ps, icp, idle_cycle, below=None, shift_ps=0.0):
    """Errors and drawn charges of one mode for a pump that draws icp per second of error beyond
    balance_ps over a whole cycle (below, where given, under the balance), less the cycle's idle charge."""
    errors, drawn = [], []
    for nominal in NOMINAL:
        error = (nominal + shift_ps) * 1e-12
        current = icp if below is None or error >= balance_ps * 1e-12 else below
        errors.append(error)
        drawn.append(current * (error - balance_ps * 1e-12) - idle_cycle)
    return errors, drawn


def test_balance_in_each_mode_with_the_idle_charge(tmp_path):
    narrow = table(0.7, 80e-6, 0.1e-15)
    wide = table(-1.3, 160e-6, -0.06e-15)
    idle = [0.04e-15, 0.06e-15, -0.02e-15, -0.04e-15]
    result = run_block(tmp_path, narrow[0] + wide[0], narrow[1] + wide[1], idle)
    assert result[0] == (pytest.approx(0.7e-12, abs=1e-16), 1.0)
    assert result[1] == (pytest.approx(-1.3e-12, abs=1e-16), 1.0)


def test_balance_reads_the_measured_errors_and_interpolates_between_neighbours(tmp_path):
    # a kink at the balance, so the line between the points at -1 and 0 ps sets the answer
    narrow = table(-0.4, 80e-6, 0.0, below=40e-6, shift_ps=0.2)
    wide = table(3.0, 160e-6, 0.0, shift_ps=-0.1)
    result = run_block(tmp_path, narrow[0] + wide[0], narrow[1] + wide[1], [0.0] * 4)
    low, high = -0.8e-12, 0.2e-12
    q_low, q_high = 40e-6 * (low + 0.4e-12), 80e-6 * (high + 0.4e-12)
    assert result[0][0] == pytest.approx(low - q_low * (high - low) / (q_high - q_low), abs=1e-16)
    assert result[1][0] == pytest.approx(3.0e-12, abs=1e-16)


def test_no_balance_where_the_charge_never_crosses_zero(tmp_path):
    narrow = table(0.5, 80e-6, 0.0)
    wide = table(0.5, 160e-6, 0.0)
    wide_drawn = [abs(q) + 1e-17 for q in wide[1]]
    result = run_block(tmp_path, narrow[0] + wide[0], narrow[1] + wide_drawn, [0.0] * 4)
    assert result[0][1] == 1.0
    assert result[1][1] == 0.0

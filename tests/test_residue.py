import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import residue  # noqa: E402
from heimux.bench import BenchError  # noqa: E402


def arbiter(flip_ps, slope_per_ps=0.2, offset_ps=0.3, limit=0.6, swapped=False):
    """An arbiter whose imbalance bends away from a line beyond a few tenths of a ps, as the latch does."""
    calls = []

    def evaluate(env, folder, netlist, lead, with_ring_edge=False, settle=None):
        calls.append(lead)
        beyond = (lead * 1e12 - flip_ps) * slope_per_ps
        imbalance = limit * np.tanh(beyond / limit)
        early = (imbalance > 0) != swapped
        return {"lead": lead, "phase": lead + offset_ps * 1e-12, "early": bool(early), "lags": {},
                "imbalance": float(imbalance), "arrival": 60e-12}

    return evaluate, calls


@pytest.mark.parametrize("flip_ps", [0.0, 0.4, -0.7, 2.5, -2.5])
def test_flip_is_interpolated_from_two_or_three_runs(monkeypatch, tmp_path, flip_ps):
    evaluate, calls = arbiter(flip_ps)
    monkeypatch.setattr(residue, "evaluate", evaluate)
    first = {"phase": 0.0, "arrival": 60e-12}
    phase, pair, count = residue.flip({}, tmp_path, None, first)
    assert count == len(calls) <= 3
    # the flip's phase is the lead of the flip plus the stand-in's offset between lead and phase
    assert phase == pytest.approx((flip_ps + 0.3) * 1e-12, abs=0.02e-12)
    assert len(pair) == 2


def test_a_flip_near_the_start_takes_two_runs(monkeypatch, tmp_path):
    evaluate, calls = arbiter(0.1)
    monkeypatch.setattr(residue, "evaluate", evaluate)
    _, _, count = residue.flip({}, tmp_path, None, {"phase": 0.0, "arrival": 60e-12})
    assert count == 2


def test_a_decision_against_the_imbalance_fails(monkeypatch, tmp_path):
    evaluate, _ = arbiter(0.4, swapped=True)
    monkeypatch.setattr(residue, "evaluate", evaluate)
    with pytest.raises(BenchError, match="leans the other way"):
        residue.flip({}, tmp_path, None, {"phase": 0.0, "arrival": 60e-12})


def test_a_run_without_an_imbalance_fails(monkeypatch, tmp_path):
    def evaluate(env, folder, netlist, lead, with_ring_edge=False, settle=None):
        return {"lead": lead, "phase": lead, "early": True, "lags": {}, "imbalance": None, "arrival": 60e-12}

    monkeypatch.setattr(residue, "evaluate", evaluate)
    with pytest.raises(BenchError, match="no imbalance"):
        residue.flip({}, tmp_path, None, {"phase": 0.0, "arrival": 60e-12})


def test_a_flip_far_outside_the_linear_range_fails(monkeypatch, tmp_path):
    # a flat arbiter leaves no pair inside the linear range within three runs
    evaluate, _ = arbiter(-4.0, slope_per_ps=0.2, limit=0.6)
    monkeypatch.setattr(residue, "evaluate", evaluate)
    with pytest.raises(BenchError):
        residue.flip({}, tmp_path, None, {"phase": 0.0, "arrival": 60e-12})

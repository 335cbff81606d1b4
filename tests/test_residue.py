import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import residue  # noqa: E402
from heimux.bench import BenchError  # noqa: E402

FIRST = {"phase": -10e-12, "arrival": 60e-12}


def arbiter(flip_ps, slope_per_ps=0.3, offset_ps=2.0, limit=0.2, skew_error_ps=0.05, swapped=False):
    """An arbiter whose imbalance saturates a few tenths of a ps from the flip, as the latch does, and whose
    inputs cross together skew_error_ps from the flip; the phase at the replica outputs runs offset_ps from
    the lead."""
    calls = []

    def evaluate(env, folder, netlist, lead, with_ring_edge=False, settle=None):
        calls.append(lead)
        beyond = (lead * 1e12 - flip_ps) * slope_per_ps
        imbalance = limit * np.tanh(beyond / limit)
        early = (imbalance > 0) != swapped
        skew = (flip_ps + skew_error_ps) * 1e-12 - lead
        return {"lead": lead, "phase": lead + offset_ps * 1e-12, "early": bool(early), "lags": {},
                "imbalance": float(imbalance), "arrival": 60e-12, "skew": skew}

    return evaluate, calls


@pytest.mark.parametrize("flip_ps", [-13.5, -10.0, -9.9, -4.0, 3.0])
def test_flip_is_interpolated_from_three_runs(monkeypatch, tmp_path, flip_ps):
    evaluate, calls = arbiter(flip_ps)
    monkeypatch.setattr(residue, "evaluate", evaluate)
    phase, pair, count = residue.flip({}, tmp_path, None, FIRST)
    assert count == len(calls) == 3
    assert calls[0] == FIRST["phase"]
    # the flip's phase is the lead of the flip plus the stand-in's offset between lead and phase
    assert phase == pytest.approx((flip_ps + 2.0) * 1e-12, abs=0.01e-12)
    assert [run["lead"] for run in pair] == calls[1:]


def test_a_second_run_on_the_flip_still_finds_a_slope(monkeypatch, tmp_path):
    evaluate, calls = arbiter(-12.0, skew_error_ps=0.0)
    monkeypatch.setattr(residue, "evaluate", evaluate)
    phase, _, _ = residue.flip({}, tmp_path, None, FIRST)
    assert abs(calls[2] - calls[1]) == pytest.approx(residue.NUDGE)
    assert phase == pytest.approx(-10.0e-12, abs=0.01e-12)


def test_a_decision_against_the_imbalance_fails(monkeypatch, tmp_path):
    evaluate, _ = arbiter(-12.0, swapped=True)
    monkeypatch.setattr(residue, "evaluate", evaluate)
    with pytest.raises(BenchError, match="leans the other way"):
        residue.flip({}, tmp_path, None, FIRST)


def test_a_run_without_an_imbalance_fails(monkeypatch, tmp_path):
    def evaluate(env, folder, netlist, lead, with_ring_edge=False, settle=None):
        return {"lead": lead, "phase": lead, "early": True, "lags": {}, "imbalance": None, "arrival": 60e-12,
                "skew": 0.0}

    monkeypatch.setattr(residue, "evaluate", evaluate)
    with pytest.raises(BenchError, match="linear range"):
        residue.flip({}, tmp_path, None, FIRST)


def test_inputs_that_cross_far_from_the_flip_fail(monkeypatch, tmp_path):
    # an arbiter offset of 2 ps leaves the second run saturated
    evaluate, _ = arbiter(-12.0, skew_error_ps=2.0)
    monkeypatch.setattr(residue, "evaluate", evaluate)
    with pytest.raises(BenchError, match="outside its linear range"):
        residue.flip({}, tmp_path, None, FIRST)

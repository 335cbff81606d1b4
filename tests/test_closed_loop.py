import types

import pytest
from cocotb.handle import Immediate

from tb import closed_loop


class Pin:
    def __init__(self):
        self.writes = []

    @property
    def value(self):
        raise AssertionError("the pin is only written")

    @value.setter
    def value(self, level):
        self.writes.append(("immediate", level.value) if isinstance(level, Immediate) else ("scheduled", level))


def change(level, entries):
    dut = types.SimpleNamespace(vchi=Pin())
    run = {"entries": [tuple(entry) for entry in entries], "first": True, "level": level}
    steps = []
    while run["entries"]:
        closed_loop.change_at_edge(dut, "vchi", run)
        steps.append((list(dut.vchi.writes), run["level"]))
        dut.vchi.writes.clear()
    return steps


def test_a_level_taken_at_the_edge_is_written_before_the_flops_sample():
    assert change(0, [[1, 1]]) == [([("immediate", 1)], 1)]


def test_a_level_taken_late_is_written_after_them():
    assert change(0, [[0, 1]]) == [([("scheduled", 1)], 1)]


def test_a_runt_is_taken_high_and_settles_low():
    assert change(0, [[1, 0], [0, 1]]) == [([("immediate", 1), ("scheduled", 0)], 0), ([("scheduled", 1)], 1)]


def test_a_held_level_after_the_first_change_writes_nothing():
    assert change(0, [[1, 1], [1, 1]]) == [([("immediate", 1)], 1), ([], 1)]


def test_a_first_entry_that_changes_nothing_fails():
    with pytest.raises(ValueError, match="leaves it at 1"):
        change(1, [[1, 1]])


def test_a_run_without_a_level_before_it_fails():
    with pytest.raises(ValueError, match="no level"):
        change(None, [[1, 1]])

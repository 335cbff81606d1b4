import dataclasses

import pytest

from tb import checks


@dataclasses.dataclass
class Bands:
    band_hz: list
    ratio: int = 8
    ref_hz: float = 400e6


def test_a_target_halfway_between_two_bands_accepts_either():
    # 3.2 GHz exactly halfway, in log, between 3.3 and 3.2 * 3.2 / 3.3 GHz
    params = Bands([3.4e9, 3.3e9, 3.2e9 * 3.2 / 3.3, 3.0e9])
    assert checks.near_bands(params, 1.0) == [1, 2]


def test_a_target_off_the_middle_by_more_than_the_search_resolution_accepts_one_band():
    params = Bands([3.4e9, 3.3e9, 3.1e9, 3.0e9])
    # 3.2 GHz lies 3.1% above band 2 and 3.1% below band 1, shifted by 1% towards band 1
    assert checks.near_bands(params, 1 / 1.01) == [1]
    assert checks.nearest_band(params, 1 / 1.01) == 1


@pytest.mark.parametrize("offset", [0.001, -0.001])
def test_within_the_resolution_of_the_middle_both_bands_stand(offset):
    params = Bands([3.3e9, 3.2e9 * 3.2 / 3.3])
    assert checks.near_bands(params, 1 + offset) == [0, 1]


def record(states, **signals):
    cycles = len(states)
    trace = {"state": [checks.state_code(name) for name in states], "cal_fail": [0] * cycles,
             "band": [16] * cycles, "trim": [48] * cycles, "vclo_seen": [0] * cycles, "vchi_seen": [0] * cycles}
    trace.update(signals)
    return {"trace": trace, "unknown": [], "reads": []}


def reasons(expect, raw, events=()):
    case = {"name": "case", "expect": expect, "events": list(events)}
    return checks.evaluate(case, raw, Bands([3.2e9] * 32))["reasons"]


def test_holds_passes_a_steady_signal_and_names_the_first_change():
    raw = record(["track"] * 6, band=[16, 16, 17, 17, 17, 17])
    assert reasons({"holds": [["band", 2, None, 17]]}, raw) == []
    assert reasons({"holds": [["band", 1, 3, 17]]}, raw) == ["band was 16 at cycle 1, expected 17 from cycle 1"]
    raw = record(["track"] * 6, band=[17, 17, 17, 17, 16, 17])
    assert reasons({"holds": [["band", 0, None, 17]]}, raw) == ["band was 16 at cycle 4, expected 17 from cycle 0"]


def test_holds_past_the_end_of_the_run_fails():
    raw = record(["track"] * 4)
    assert reasons({"holds": [["band", 2, 9, 16]]}, raw)
    assert reasons({"holds": [["band", 4, None, 16]]}, raw)


def test_state_at_and_never_after():
    raw = record(["search", "align", "acquire", "locked", "track", "track"])
    assert reasons({"state_at": [[1, "align"], [5, "track"]], "never_after": [2, ["search"]]}, raw) == []
    assert reasons({"state_at": [[2, "align"]]}, raw) == ["in acquire at cycle 2, expected align"]
    assert reasons({"state_at": [[6, "track"]]}, raw) == ["the run ended before cycle 6"]
    assert reasons({"never_after": [0, ["search"]]}, raw) == ["entered search after cycle 0"]


@pytest.mark.parametrize("trim, passed", [(47, True), (49, True), (46, False), (50, False)])
def test_trim_near_on_both_sides(trim, passed):
    raw = record(["track"] * 3, trim=[32, 32, trim])
    assert (reasons({"trim_near": [48, 1]}, raw) == []) == passed


def test_edge_captures_arrive_through_two_flops():
    events = [{"cycle": 2, "edge": {"vchi": [[1, 0], [0, 1], [1, 1]]}}]
    seen = [0, 0, 0, 0, 1, 0, 1, 0]
    assert reasons({}, record(["track"] * 8, vchi_seen=seen), events) == []

    # a level seen one cycle early is what an input without a synchroniser gives
    early = seen[1:] + [0]
    found = reasons({}, record(["track"] * 8, vchi_seen=early), events)
    assert found == ["vchi changed at the edge of cycle 2 reached the state logic as 0, not as the captured 1"]


def test_edge_capture_after_the_end_of_the_run_fails():
    events = [{"cycle": 4, "edge": {"vclo": [[1, 1], [1, 1]]}}]
    found = reasons({}, record(["track"] * 7, vclo_seen=[0] * 6 + [1]), events)
    assert found == ["the run ended before the change of vclo at cycle 5 was seen"]

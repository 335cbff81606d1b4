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

import math

import numpy as np
import pytest

from heimux import mismatch

BLOCK = """.subckt pair VDD VSS A B Y
Nn1 Y A t VSS nmos_rvt L=20n nfin=4 $ input
Nn2 Y B t VSS nmos_rvt l=2e-08 nfin=4
+ $ continued
Nt t VSS VSS VSS nmos_rvt L=40n nfin=2 $ tail
cw_t t VSS {0.15f*wl}
.ends
.subckt other A Y
Nx Y A 0 0 nmos_rvt L=20n nfin=1
.ends
"""


def shifts(text, seed):
    _, draws = mismatch.mismatched_netlist(text, [("pair", "pair_a"), ("pair", "pair_b")], seed)
    return np.array([d[4] for copy in ("pair_a", "pair_b") for d in draws[copy]])


def test_four_fins_at_minimum_length():
    assert mismatch.sigma_vt(4, 20e-9) == pytest.approx(16.0e-3, rel=0.01)


def test_double_area_divides_sigma_by_root_two():
    ratio = mismatch.sigma_vt(2, 20e-9) / mismatch.sigma_vt(4, 20e-9)
    assert ratio == pytest.approx(math.sqrt(2))
    assert mismatch.sigma_vt(4, 20e-9) / mismatch.sigma_vt(4, 40e-9) == pytest.approx(math.sqrt(2))


def test_geometry_from_the_line():
    assert mismatch.device_geometry("Nn1 y a 0 0 nmos_rvt L=20n nfin=4 $ x") == (4, pytest.approx(20e-9))
    assert mismatch.device_geometry("NM0 d g s b pmos_rvt l=2e-08 nfin=3") == (3, pytest.approx(20e-9))


def test_line_without_nfin_is_refused():
    with pytest.raises(mismatch.MismatchError, match="Nn1 has no nfin"):
        mismatch.device_geometry("Nn1 y a 0 0 nmos_rvt L=20n $ nfin=4 in a comment")


def test_line_without_length_is_refused():
    with pytest.raises(mismatch.MismatchError, match="has no l"):
        mismatch.device_geometry("Nn1 y a 0 0 nmos_rvt nfin=2")


def test_fractional_fins_are_refused():
    with pytest.raises(mismatch.MismatchError, match="whole number"):
        mismatch.device_geometry("Nn1 y a 0 0 nmos_rvt L=20n nfin=1.5")


def test_unparsable_block_fails_the_rewrite():
    text = ".subckt bad A Y\nNn1 Y A 0 0 nmos_rvt L=20n\n.ends\n"
    with pytest.raises(mismatch.MismatchError, match="no nfin"):
        mismatch.mismatched_netlist(text, [("bad", "bad_a")], 1)


def test_nested_instance_is_refused():
    text = ".subckt top A Y\nx1 A Y inverter\n.ends\n"
    with pytest.raises(mismatch.MismatchError, match="instantiates a subcircuit"):
        mismatch.mismatched_netlist(text, [("top", "top_a")], 1)


def test_same_seed_same_values():
    assert np.array_equal(shifts(BLOCK, 7), shifts(BLOCK, 7))


def test_different_seed_different_values():
    assert not np.any(shifts(BLOCK, 7) == shifts(BLOCK, 8))


def test_copies_of_one_block_differ():
    values = shifts(BLOCK, 3)
    assert not np.any(values[:3] == values[3:])


def test_copy_is_renamed_and_every_device_carries_delvtrand():
    text, draws = mismatch.mismatched_netlist(BLOCK, [("pair", "pair_a")], 1)
    copy = text[text.index(".subckt pair_a"):]
    devices = [line for line in copy.splitlines() if line.startswith("N")]
    assert copy.splitlines()[0] == ".subckt pair_a VDD VSS A B Y"
    assert len(devices) == 3
    for line, draw in zip(devices, draws["pair_a"]):
        assert line.split("$")[0].split()[-1] == f"delvtrand={draw[4]:.6e}"
    assert ".subckt pair VDD VSS A B Y" in text
    assert "Nx Y A 0 0 nmos_rvt L=20n nfin=1\n" in text


def test_draws_follow_the_sigma():
    block = ".subckt big A\n" + "".join(f"Nn{k} A A 0 0 nmos_rvt L=20n nfin=4\n" for k in range(4000)) + ".ends\n"
    _, draws = mismatch.mismatched_netlist(block, [("big", "big_a")], 5)
    values = np.array([d[4] for d in draws["big_a"]])
    assert np.std(values) == pytest.approx(16.0e-3, rel=0.05)
    assert abs(np.mean(values)) < 1e-3


def test_shift_lands_on_one_device_in_sigmas():
    copies = [("pair", "pair_a"), ("pair", "pair_b")]
    text, draws = mismatch.shifted_netlist(BLOCK, copies, {"pair_b": {"Nt": -2.0}})
    shifts = {(copy, d[0]): d[4] for copy in draws for d in draws[copy]}
    sigma_tail = mismatch.sigma_vt(2, 40e-9)
    assert shifts[("pair_b", "Nt")] == pytest.approx(-2.0 * sigma_tail)
    assert all(value == 0 for key, value in shifts.items() if key != ("pair_b", "Nt"))
    assert f"delvtrand={-2.0 * sigma_tail:.6e}" in text[text.index(".subckt pair_b"):]


def test_shift_of_a_missing_device_is_refused():
    with pytest.raises(mismatch.MismatchError, match="pair_a has no device Nq"):
        mismatch.shifted_netlist(BLOCK, [("pair", "pair_a")], {"pair_a": {"Nq": 1.0}})


def test_shift_of_a_missing_copy_is_refused():
    with pytest.raises(mismatch.MismatchError, match="no copy named pair_c"):
        mismatch.shifted_netlist(BLOCK, [("pair", "pair_a")], {"pair_c": {"Nn1": 1.0}})

import pathlib

import pytest

from heimux import netlist

CASES = pathlib.Path(__file__).parent / "cases"
LIBRARY = CASES / "netlist_library.sp"


def test_counts_through_every_level():
    deck = "top\nx1 vdd 0 a b ya yb pair\nx2 vdd 0 a y inverter\nrload y 0 1k\n"
    assert netlist.count_devices(deck, [LIBRARY]) == 13 + 2


def test_top_level_devices_and_subckt_definitions_in_the_deck():
    deck = (
        "top\n.subckt local A Y\nNn1 Y A 0 0 nmos_rvt\n.ends\n"
        "Nn2 y a 0 0 nmos_rvt L=20n nfin=1\nx1 vdd 0 a y buffer\n"
    )
    assert netlist.count_devices(deck, [LIBRARY]) == 1 + 4


def test_undefined_subcircuit_fails():
    with pytest.raises(ValueError, match="subcircuit nosuch is not defined"):
        netlist.count_devices("top\nx1 a b nosuch\n", [LIBRARY])


def test_self_instantiation_fails(tmp_path):
    library = tmp_path / "loop.sp"
    library.write_text(".subckt ring A\nx1 A ring\n.ends\n")
    with pytest.raises(ValueError, match="instantiates itself"):
        netlist.count_devices("top\nx1 a ring\n", [library])


def test_missing_library_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        netlist.count_devices("top\n", [tmp_path / "absent.sp"])

import pathlib

import pytest

from heimux import decks

CASES = pathlib.Path(__file__).parent / "cases"


def test_compose_puts_header_and_cells_first_and_makes_includes_absolute(tmp_path):
    text = decks.compose(CASES / "block_deck.sp", "/run/header.spice", "/run/cells.spice", "/project")
    lines = text.splitlines()
    assert lines[0].startswith("bias window bench")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".include /project/spice/dline.sp" in lines
    assert ".include /abs/keep.sp" in lines
    assert "shell sh /project/benches/cost.sh" in lines


def test_compose_overrides_a_parameter_and_rejects_an_unknown_one():
    text = decks.compose(CASES / "block_deck.sp", "h", "n", "/p", overrides={"points": 1})
    assert ".param points=1" in text.splitlines()
    assert ".param points=3" not in text
    with pytest.raises(decks.DeckError, match="no .param line for stop"):
        decks.compose(CASES / "block_deck.sp", "h", "n", "/p", overrides={"stop": 1})


def test_figures_reads_name_value_lines_only():
    log = "\n".join([
        "Total analysis time (seconds) = 4.9",
        "vlo_v = 0.25",
        "  vhi_v = 4.5e-1",
        "Accepted timepoints = 114",
        "band 3 vctrl 0.3 freq_ghz 3.1",
    ])
    assert decks.figures(log) == {"vlo_v": 0.25, "vhi_v": 0.45}


@pytest.mark.parametrize("line, message", [
    ("vlo_v = 0.2x5", "not a number"),
    ("vlo_v = nan", "not finite"),
    ("vlo_v = inf", "not finite"),
])
def test_figures_rejects_a_garbled_value(line, message):
    with pytest.raises(decks.DeckError, match=message):
        decks.figures(line)


def test_figures_rejects_a_name_printed_twice():
    with pytest.raises(decks.DeckError, match="printed twice"):
        decks.figures("vlo_v = 0.25\nvlo_v = 0.26")


def test_require_names_every_missing_figure():
    with pytest.raises(decks.DeckError, match="no figure vhi_v, vmid_v"):
        decks.require({"vlo_v": 0.25}, ["vlo_v", "vhi_v", "vmid_v"])
    assert decks.require({"a": 1.0, "b": 2.0}, ["b", "a"]) == [2.0, 1.0]

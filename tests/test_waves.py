import pathlib

import numpy as np
import pytest

from heimux import measure, waves

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_reads_ngspice_columns():
    data = waves.read_wrdata(CASES / "rc_wrdata.txt")

    assert list(data) == ["time", "v(ck0)", "v(a)", "i(vdd)"]
    assert data["time"].size == 66
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(700e-12)
    assert np.all(data["i(vdd)"] == -70e-6)


def test_ngspice_clock_crossings():
    data = waves.read_wrdata(CASES / "rc_wrdata.txt")
    t, ck0 = waves.require(data, ["time", "v(ck0)"])

    # pulse 100p delay, 30p edges, 126.25p flat top, 312.5p period
    rises = measure.crossings(t, ck0, 0.35, "rise")
    falls = measure.crossings(t, ck0, 0.35, "fall")
    np.testing.assert_allclose(rises, [115e-12, 427.5e-12], atol=1e-15)
    np.testing.assert_allclose(falls, [271.25e-12, 583.75e-12], atol=1e-15)


def test_branch_name_is_a_current():
    data = waves.read_wrdata(CASES / "branch_wrdata.txt")

    assert "i(vdd)" in data
    (current,) = waves.require(data, ["vdd#branch"])
    assert np.all(current == -70e-6)


def test_names_are_case_insensitive(tmp_path):
    path = tmp_path / "upper.txt"
    path.write_text(" time V(CK0)\n 0 0\n 1e-12 0.7\n")

    assert list(waves.read_wrdata(path)) == ["time", "v(ck0)"]


def test_require_names_every_missing_vector():
    data = waves.read_wrdata(CASES / "rc_wrdata.txt")

    with pytest.raises(KeyError, match=r"missing vector\(s\) v\(ck90\), i\(vss\)"):
        waves.require(data, ["v(ck0)", "v(ck90)", "i(vss)"])


def test_require_single_name():
    data = waves.read_wrdata(CASES / "rc_wrdata.txt")

    with pytest.raises(KeyError, match=r"v\(refi\)"):
        waves.require(data, "v(refi)")


@pytest.mark.parametrize(
    "name, message",
    [
        ("no_header.txt", r"no_header\.txt: line 2 has no vector names"),
        ("truncated.txt", r"truncated\.txt: line 22 has 3 fields, the header has 4"),
        ("garbled.txt", r"garbled\.txt: line 14, column v\(a\): '3\.1O4e-01' is not a number"),
        ("nan.txt", r"nan\.txt: line 11, column i\(vdd\): nan is not finite"),
        ("time_backwards.txt", r"time_backwards\.txt: line 9: time .* does not increase"),
        ("multiscale.txt", r"multiscale\.txt: time appears 2 times .*wr_singlescale"),
    ],
)
def test_damaged_files_fail(name, message):
    with pytest.raises(ValueError, match=message):
        waves.read_wrdata(CASES / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match=r"absent\.txt: no such waveform file"):
        waves.read_wrdata(tmp_path / "absent.txt")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")

    with pytest.raises(ValueError, match=r"empty\.txt: empty waveform file"):
        waves.read_wrdata(path)


def test_header_only_fails(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time v(ck0)\n")

    with pytest.raises(ValueError, match=r"header\.txt: 0 data rows"):
        waves.read_wrdata(path)


def test_time_going_back_after_a_repeat_fails(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text(" time v(ck0)\n 0 0\n 1e-12 0.1\n 1e-12 0.2\n 0.5e-12 0.3\n")

    with pytest.raises(ValueError, match=r"repeat\.txt: line 5: time .* does not increase"):
        waves.read_wrdata(path)


def test_repeated_vector_fails(tmp_path):
    path = tmp_path / "twice.txt"
    path.write_text(" time v(a) v(a)\n 0 0 0\n 1e-12 0.1 0.1\n")

    with pytest.raises(ValueError, match=r"twice\.txt: repeated vector names: v\(a\)"):
        waves.read_wrdata(path)


def test_repeated_breakpoint_keeps_the_later_row(tmp_path):
    lines = (CASES / "rc_wrdata.txt").read_text().splitlines()
    header = next(k for k, line in enumerate(lines) if "time" in line)
    first = lines[header + 3].split()
    repeat = " ".join([first[0], "0.5", "0.25", "-1e-05"])
    lines.insert(header + 4, repeat)
    path = tmp_path / "breakpoint.txt"
    path.write_text("\n".join(lines) + "\n")
    data = waves.read_wrdata(path)
    original = waves.read_wrdata(CASES / "rc_wrdata.txt")
    assert data["time"].size == original["time"].size
    assert np.all(np.diff(data["time"]) > 0)
    k = int(np.flatnonzero(data["time"] == float(first[0]))[0])
    assert data["v(ck0)"][k] == 0.5
    assert data["i(vdd)"][k] == -1e-05


def test_raw_divider_known_values():
    data = waves.read_raw_ascii(CASES / "divider.raw")

    assert list(data) == ["time", "v(a)", "v(vdd)", "i(vdd)", "v(x1.mid)"]
    assert data["time"].size == 51
    # 1k over 3k in parallel with the 4k subcircuit
    np.testing.assert_allclose(data["v(a)"], 0.7 * 12 / 19, rtol=1e-12)
    np.testing.assert_allclose(data["v(x1.mid)"], 0.7 * 6 / 19, rtol=1e-12)
    np.testing.assert_allclose(data["i(vdd)"], -0.7 * 7 / 19 / 1e3, rtol=1e-12)


@pytest.mark.parametrize("name, message", [
    ("divider_truncated.raw", "truncated"),
    ("divider_garbled.raw", "not a number"),
    ("rc_wrdata.txt", "no variable or point count"),
])
def test_raw_damaged_files_fail(name, message):
    with pytest.raises(ValueError, match=message):
        waves.read_raw_ascii(CASES / name)


def test_raw_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        waves.read_raw_ascii(tmp_path / "none.raw")

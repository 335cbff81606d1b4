import pytest

from heimux import studies


def row(**limits):
    return {"name": "r", "figure": "b.f", "unit": "ps", **limits}


def test_margin_to_the_nearer_limit():
    assert studies.margin(row(max=3), 1.0) == pytest.approx(2.0)
    assert studies.margin(row(min=4), 5.5) == pytest.approx(1.5)
    assert studies.margin(row(min=-1, max=1), 0.8) == pytest.approx(0.2)
    assert studies.margin(row(max=3), 4.0) < 0


def test_limit_text():
    assert studies.limit_text(row(max=3)) == "<= 3 ps"
    assert studies.limit_text(row(min=-1, max=1)) == "-1 to 1 ps"


def test_where_of_a_swept_run():
    assert studies.parse_where("tt wl=2.0") == ("tt", {"wl": "2.0"})
    assert studies.parse_where("ff temp=125.0 vdd=0.665") == ("ff", {"temp": "125.0", "vdd": "0.665"})


def test_every_limit_row_is_read():
    names = {r["name"] for r in studies.rows()}
    assert {"quadrature", "duty_cycle", "lock_corners", "cell_swing"} <= names


def recorded(tmp_path, values):
    (tmp_path / "sim" / "spec").mkdir(parents=True)
    (tmp_path / "sim" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    (tmp_path / "run.txt").write_text("commit: 0123456789abcdef\ntree: clean\ncommand: signoff sim x\n"
                                      "started: 2026-01-01 00:00 UTC\nended: 2026-01-01 01:00 UTC\nstatus: 0\n")
    (tmp_path / "sim.log").write_text("")
    return tmp_path


def test_wireload_names_a_miss_and_a_lost_margin(tmp_path):
    folder = recorded(tmp_path, "quadrature,ss wl=1.0,1.0,ps,schematic\nquadrature,ss wl=2.0,3.5,ps,schematic\n"
                                "cell_swing,tt wl=1.0,0.70,V,schematic\ncell_swing,tt wl=2.0,0.64,V,schematic\n")
    text = studies.wireload(folder)
    assert "quadrature at ss: 1 at wl = 1 and 3.5 at wl = 2" in text
    assert "cell_swing at tt: margin 0.1 at wl = 1 and 0.04" in text
    assert "commit 0123456789ab" in text


def test_a_run_without_its_record_fails(tmp_path):
    folder = recorded(tmp_path, "")
    (folder / "run.txt").unlink()
    with pytest.raises(studies.StudyError):
        studies.wireload(folder)


def test_a_run_without_values_fails(tmp_path):
    folder = recorded(tmp_path, "")
    (folder / "sim" / "spec" / "values.csv").unlink()
    with pytest.raises(studies.StudyError):
        studies.wireload(folder)


def test_wireload_takes_the_worst_of_several_values(tmp_path):
    folder = recorded(tmp_path, "bw_narrow,tt wl=1.0,9.5,MHz,schematic\nbw_narrow,tt wl=1.0,6.0,MHz,schematic\n"
                                "bw_narrow,tt wl=1.0,9.9,MHz,schematic\nbw_narrow,tt wl=2.0,8.0,MHz,schematic\n")
    line = next(line for line in studies.wireload(folder).splitlines() if line.startswith("bw_narrow") and " tt " in line)
    assert line.split()[6] == "6"

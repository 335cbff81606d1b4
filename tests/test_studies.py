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


def crossing_runs(tmp_path, model_values, block_values="", commit="0123456789abcdef"):
    for name, *_ in studies.CROSSINGS:
        recorded(tmp_path / name, block_values)
    for name in studies.MODEL_CROSSINGS:
        folder = recorded(tmp_path / studies.model_folder(name), model_values.get(name, ""))
        (folder / "run.txt").write_text((folder / "run.txt").read_text().replace("0123456789abcdef", commit))
    return tmp_path


def table_line(text, name):
    return next(line for line in text.splitlines() if line.split()[:1] == [name])


def test_crossings_hold_the_model_at_the_passive_crossings_alone(tmp_path):
    folder = crossing_runs(tmp_path, {"ss_fast_passives": "bw_narrow,ss cfac=0.8 rfac=0.8,4.0,MHz,model\n",
                                      "ff_slow_passives": "bw_narrow,ff cfac=1.2 rfac=1.2,9.0,MHz,model\n"},
                           "bias_current,ss temp=-40.0,10.0,uA,schematic\n")
    text = studies.crossings(folder)
    cells = table_line(text, "bw_narrow").split("  ")
    assert [cell.strip() for cell in cells if cell.strip()][-2:] == ["4 missed", "9"]
    assert "- bw_narrow at ss with rfac and cfac at 0.8: 4 against 5 to 15 MHz." in text
    assert "bw_narrow at ff" not in text
    assert "bw_narrow (ss_cold)" not in text and "bw_narrow (ff_hot_low)" not in text
    assert "cold_lock (ss_fast_passives)" in text
    assert "``signoff sim x``" in text


def test_crossings_take_the_worst_model_figure_in_either_order(tmp_path):
    for first, second in (("1.5", "2.0"), ("2.0", "1.5")):
        folder = crossing_runs(tmp_path / first, {
            "ss_fast_passives": f"bw_ratio,ss cfac=0.8 rfac=0.8,{first},,model\n"
                                f"bw_ratio,ss cfac=0.8 rfac=0.8,{second},,model\n"})
        assert "- bw_ratio at ss with rfac and cfac at 0.8: 1.5 against 1.6 to 2.4." in studies.crossings(folder)


def test_crossings_without_a_model_run_fail(tmp_path):
    folder = crossing_runs(tmp_path, {})
    (folder / studies.model_folder("ff_slow_passives") / "sim" / "spec" / "values.csv").unlink()
    with pytest.raises(studies.StudyError):
        studies.crossings(folder)
    (folder / studies.model_folder("ss_fast_passives") / "run.txt").unlink()
    with pytest.raises(studies.StudyError):
        studies.crossings(folder)


def test_crossings_from_two_commits_fail(tmp_path):
    folder = crossing_runs(tmp_path, {}, commit="fedcba9876543210")
    with pytest.raises(studies.StudyError, match="different commits"):
        studies.crossings(folder)


def test_combined_record_keeps_the_span_and_the_failed_status():
    def record(started, ended, status):
        return {"commit": "abc", "tree": "clean", "started": started, "ended": ended, "status": status}

    for order in (1, -1):
        records = [record("2026-01-01 10:00 UTC", "2026-01-01 10:20 UTC", "0"),
                   record("2026-01-01 10:20 UTC", "2026-01-01 10:50 UTC", "1")][::order]
        together = studies.combined(records)
        assert (together["started"], together["ended"], together["status"]) == (
            "2026-01-01 10:00 UTC", "2026-01-01 10:50 UTC", "1")


def test_model_runs_follow_the_block_runs(tmp_path, monkeypatch):
    commands = []
    monkeypatch.setattr(studies, "record_run", lambda folder, command: commands.append((folder.name, command)))
    studies.run_crossings(tmp_path)
    assert {name for name, _ in commands[-2:]} == {"ss_fast_passives_model", "ff_slow_passives_model"}
    blocks = dict(commands[:-2])
    assert set(blocks) == {name for name, *_ in studies.CROSSINGS}
    assert all("model" not in command for command in blocks.values())
    ss = dict(commands[-2:])["ss_fast_passives_model"]
    assert ss[3:] == ["model", "--corner", "ss", "-j", "1", "--at", "rfac=0.8", "--at", "cfac=0.8"]


def test_crossings_list_the_loop_rows_after_the_blocks(tmp_path):
    names = [line.split()[0] for line in studies.crossings(crossing_runs(tmp_path, {})).splitlines()
             if line.split()[-1:] in (["none"], ["missed"])]
    assert names.index("bias_window") < names.index("cold_lock") and names[-1] in ("cold_failures", "step_failures")

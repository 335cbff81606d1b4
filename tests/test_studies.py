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
    blocks = dict(commands[:len(studies.CROSSINGS)])
    assert set(blocks) == {name for name, *_ in studies.CROSSINGS}
    memory = dict(commands[len(studies.CROSSINGS):-2])
    assert set(memory) == {name for name, *_ in studies.memory_crossings()}
    assert all("model" not in command for command in blocks.values())
    ss = dict(commands[-2:])["ss_fast_passives_model"]
    assert ss[3:] == ["model", "--corner", "ss", "-j", "1", "--at", "rfac=0.8", "--at", "cfac=0.8"]


def test_crossings_list_the_loop_rows_after_the_blocks(tmp_path):
    names = [line.split()[0] for line in studies.crossings(crossing_runs(tmp_path, {})).splitlines()
             if line.split()[-1:] in (["none"], ["missed"])]
    assert names.index("bias_window") < names.index("cold_lock")
    assert names[-1] in ("cold_failures", "step_failures", "cold_lead_margin")


def test_memory_study_covers_every_end_of_each_range():
    crossings = studies.memory_crossings()
    assert len(crossings) == 24 and len({name for name, *_ in crossings}) == 24
    assert {(vdd, temp, passives) for _, process, vdd, temp, passives in crossings if process == "ss"} == {
        (vdd, temp, passives) for vdd in (0.665, 0.735) for temp in (-40, 125) for passives in (0.8, 1.2)}
    command = studies.memory_command("ff", 0.665, 125, 1.2)
    assert command[3:] == ["memory", "--corner", "ff", "-j", "1", "--at", "vdd=0.665", "--at", "temp=125",
                           "--at", "rfac=1.2", "--at", "cfac=1.2"]


def memory_runs(tmp_path, gammas, missing=()):
    for k, (name, *_) in enumerate(studies.memory_crossings()):
        folder = recorded(tmp_path / name, "")
        if name in missing:
            (folder / "sim.log").write_text("memory bench failed: no lock point\n")
            continue
        log = folder / "sim" / "spec" / "memory" / "x" / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"gamma = {gammas.get(name, 0.05)}\nmux_slope = 1.03\nline_offset_ps = -0.12\n"
                       f"memory_kvco_ghz_per_v = 3.1\nmemory_band = 13\nmemory_vctrl_v = 0.342\n"
                       f"memory_devices_points = 8000000\n")
    return tmp_path


def test_memory_table(tmp_path):
    folder = memory_runs(tmp_path, {"ss_0.665v_125c_1.2": 0.31, "tt_0.665v_-40c_0.8": 0.2},
                         missing=("ff_0.735v_-40c_0.8",))
    text = studies.memory_study(folder)
    assert "The largest gamma is 0.31, at ss_0.665v_125c_1.2." in text
    assert "These crossings printed no memory figures: ff_0.735v_-40c_0.8." in text
    assert "no lock point" in text
    row = table_line(text, "tt_0.665v_-40c_0.8").split()
    assert row[5:8] == ["0.2", "1.03", "-0.12"] and row[8] == "3.1"


def test_memory_study_without_its_runs_fails(tmp_path):
    folder = memory_runs(tmp_path, {})
    (folder / "tt_0.665v_-40c_0.8" / "run.txt").unlink()
    with pytest.raises(studies.StudyError):
        studies.memory_study(folder)


def test_memory_figures_garbled_fail(tmp_path):
    folder = memory_runs(tmp_path, {})
    log = next((folder / "ss_0.735v_125c_0.8" / "sim" / "spec" / "memory").glob("*/command.log"))
    log.write_text("gamma = 0.1\ngamma = 0.2\n")
    with pytest.raises(studies.decks.DeckError):
        studies.memory_study(folder)


def test_a_deck_row_of_the_model_bench_is_read_from_the_deck_run(tmp_path):
    row = {"name": "pump_charge", "figure": "model.cpump_charge_error_pct", "max": 5}
    assert studies.bench_of(row) == "cpump"
    assert studies.deck_figure(row) == ("cpump", "charge_error_pct")
    assert studies.deck_figure({"name": "bw_ratio", "figure": "model.bw_ratio"}) is None
    log = tmp_path / "sim" / "spec" / "cpump" / "ss_temp=-40" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("i_up_1x_ua = 80.1\ncharge_error_pct = 6.86\n")
    assert [value for _, _, value, _ in studies.deck_values(tmp_path, row)] == [6.86]

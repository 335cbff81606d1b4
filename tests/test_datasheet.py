import json
import pathlib
import shutil
import sys

import pytest

from heimux import datasheet

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402


def row(**limits):
    return {"name": "r", "figure": "b.f", "unit": "ps", "about": "a row (schematic, b bench)", **limits}


COMMIT = "0123456789abcdef0123456789abcdef01234567"


def checkout(folder, *args):
    return {"rev-parse": COMMIT, "status": ""}[args[0]]


@pytest.fixture
def run(tmp_path, monkeypatch):
    folder = tmp_path / "heimux"
    shutil.copytree(CASES / "run", folder)
    monkeypatch.setattr(datasheet, "git", checkout)
    return folder


def gathered(folder):
    return datasheet.gather(folder, config=CASES / "signoff" / "heimux.toml")


def entry(data, name):
    return next(entry for entry in data["rows"] if entry["row"]["name"] == name)


# margins and worst values

def test_margin_of_a_min_row_and_a_max_row():
    assert datasheet.margin(row(min=4.0), 5.5) == pytest.approx(1.5)
    assert datasheet.margin(row(max=3.0), 4.93) == pytest.approx(-1.93)
    assert datasheet.margin(row(min=5, max=15), 6.649) == pytest.approx(1.649)
    assert datasheet.margin(row(), 1.0) is None


def test_worst_of_several_values_in_both_orders():
    for values in ([1.0, 5.0, 2.0], [2.0, 5.0, 1.0]):
        assert datasheet.worst(row(max=10), values) == 5.0
        assert datasheet.worst(row(min=0), values) == 1.0
    for values in ([6.0, 14.5, 9.0], [9.0, 14.5, 6.0]):
        assert datasheet.worst(row(min=5, max=15), values) == 14.5


def test_rows_of_the_run_with_known_margins(run):
    data = gathered(run)
    fout = entry(data, "fout_high")
    assert fout["cells"]["tt"]["margin"] == pytest.approx(1.544)
    assert fout["cells"]["ss"]["margin"] == pytest.approx(0.445)
    assert fout["status"] == "met"
    narrow = entry(data, "bw_narrow")
    assert narrow["cells"]["tt"]["value"] == pytest.approx(9.487)
    assert narrow["cells"]["tt"]["margin"] == pytest.approx(4.487)
    assert narrow["cells"]["ss"]["margin"] == pytest.approx(1.649)


def test_a_pending_row_is_unmet_even_where_it_meets(run):
    data = gathered(run)
    assert entry(data, "pump_spread")["cells"]["tt"]["margin"] == pytest.approx(4.543)
    assert entry(data, "pump_spread")["status"] == "unmet (pending)"
    assert entry(data, "quadrature")["status"] == "unmet (pending)"
    assert entry(data, "jitter")["status"] == "unmet (pending)"
    assert entry(data, "cell_swing")["status"] == "met"


def miss_cell_swing(run, status):
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("cell_swing,ss,0.6436", "cell_swing,ss,0.5436"))
    report = run / "report.json"
    record = json.loads(report.read_text())
    for item in record["checks"]["spec"]["items"]:
        if item["name"] == "cell_swing":
            item["status"] = status
    report.write_text(json.dumps(record))


def test_a_missed_row_off_the_pending_list_is_unmet(run):
    miss_cell_swing(run, "fail")
    assert entry(gathered(run), "cell_swing")["status"] == "unmet"


def test_values_that_disagree_with_the_report_fail(run):
    miss_cell_swing(run, "pass")
    with pytest.raises(datasheet.DatasheetError, match="signoff passed row cell_swing"):
        gathered(run)


def test_the_document_marks_unmet_rows_and_missing_figures(run, tmp_path):
    doc = tmp_path / "doc" / "datasheet.rst"
    assert datasheet.main(["--run", str(run), "--doc", str(doc), "--plots", str(tmp_path / "doc"),
                           "--config", str(CASES / "signoff" / "heimux.toml")]) == 0
    text = doc.read_text()
    assert "- quadrature: 4.93 ps at ss against at most 3 ps, on the pending list." in text
    assert "- jitter: no figure at tt (signoff: 1 of 1 runs gave no value" in text
    assert "cold_lock_narrow_us at ss" in text
    assert "jitter_ps at tt" in text
    assert "wrote no sweep (tuning.txt) at ss" in text
    for name in ("tuning", "lock_model", "lock_loop", "phase_noise"):
        png = tmp_path / "doc" / f"{name}.png"
        assert png.stat().st_size < 100_000
        assert f".. figure:: {name}.png" in text


# missing and garbled runs

def test_a_binding_row_without_a_figure_off_the_pending_list_fails(run):
    values = run / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines()
                                if not line.startswith("cell_swing,ss")) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="cell_swing"):
        gathered(run)


@pytest.mark.parametrize("name", ["report.json", "spec/values.csv", "spec/table.md"])
def test_a_missing_run_file_fails(run, name):
    (run / name).unlink()
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        gathered(run)


@pytest.mark.parametrize("name, text", [
    ("report.json", '{"verdict": "OPEN", '),
    ("report.json", '{"checks": {}}'),
    ("spec/values.csv", "row,where,value,unit,netlist\nfout_high,tt,5.5x,GHz,schematic\n"),
    ("spec/values.csv", "row,value\nfout_high,5.5\n"),
    ("spec/values.csv", "row,where,value,unit,netlist\nfout_high,tt wl=2.0,5.5,GHz,schematic\n"),
    ("spec/values.csv", "row,where,value,unit,netlist\nfout_high,tt,nan,GHz,schematic\n"),
    ("spec/table.md", "no table here\n"),
    ("spec/model/tt/command.log", "cold_lock_us = 0.69x\n"),
    ("spec/loop/tt/command.log", "# run a errors_ps: 0.41 0.39 n/a 0.40\n"),
])
def test_a_garbled_run_file_fails(run, tmp_path, name, text):
    (run / name).write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        data = gathered(run)
        datasheet.document(data, datasheet.make_plots(data, tmp_path / "plots", tmp_path / "datasheet.rst"))


@pytest.mark.parametrize("name, text", [
    ("spec/line/tt/tuning.txt", "band vctrl_v freq_ghz\n0 0.25 5.5\n0 0.35\n"),
    ("spec/model/tt/cold_start_trace.csv", "cycle,state\n0,1\n1,1\n"),
    ("spec/noise/tt/jitter_spectrum.csv", "frequency_hz,line\n1e4,-100\n1e5,-110x\n"),
    ("spec/noise/tt/jitter_spectrum.csv", "frequency_hz,line\n1e5,-100\n1e4,-110\n"),
])
def test_a_garbled_plot_file_fails(run, tmp_path, name, text):
    (run / name).write_text(text)
    data = gathered(run)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.make_plots(data, tmp_path / "plots", tmp_path / "datasheet.rst")


def test_the_generator_exits_with_1_on_a_garbled_run(run, tmp_path, capsys):
    (run / "report.json").write_text(json.dumps(["not", "a", "report"]))
    assert datasheet.main(["--run", str(run), "--doc", str(tmp_path / "d.rst"), "--plots", str(tmp_path),
                           "--config", str(CASES / "signoff" / "heimux.toml")]) == 1
    assert "datasheet:" in capsys.readouterr().err
    assert not (tmp_path / "d.rst").exists()


def test_wireload_table_is_read():
    run, entries = datasheet.wireload_table(datasheet.ROOT / "doc" / "wireload.rst")
    assert len(run["commit"]) >= 7
    # the charge per comparison at tt meets at wl = 1 and misses at wl = 2 in the study of this release
    charge = next(e for e in entries if e["Row"] == "pump_charge" and e["Corner"] == "tt")
    assert charge["Margin 2"] < 0 < charge["Margin 1"]


def test_every_pin_of_the_macro_is_described():
    analog, logic = datasheet.pin_tables(datasheet.ROOT)
    assert any(line[0] == "CK0, CK90, CK180, CK270" for line in analog)
    assert any("divph[3:0]" in line[0] for line in logic)


def test_a_run_outside_a_checkout_fails(tmp_path):
    folder = tmp_path / "heimux"
    shutil.copytree(CASES / "run", folder)
    with pytest.raises(datasheet.DatasheetError, match="no git checkout"):
        gathered(folder)


def test_the_model_bench_trace_reads_back(tmp_path):
    trace = {name: [] for name in loop.TRACE_COLUMNS}
    for cycle in range(5):
        for name in loop.TRACE_COLUMNS:
            trace[name].append(cycle * 0.5 if name in ("vctrl", "error_ps") else cycle)
    trace["extra"] = [0] * 5
    loop.write_trace(tmp_path / "trace.csv", trace)
    read = datasheet.read_trace(tmp_path / "trace.csv")
    assert list(read["cycle"]) == [0, 1, 2, 3, 4]
    assert read["error_ps"][3] == pytest.approx(1.5)
    trace["vctrl"].pop()
    with pytest.raises(loop.BenchError):
        loop.write_trace(tmp_path / "short.csv", trace)


def test_a_failed_generation_leaves_no_plot_behind(run, tmp_path):
    (run / "spec" / "noise" / "tt" / "jitter_spectrum.csv").write_text("frequency_hz,line\n1e4,-100\n")
    plots = tmp_path / "doc"
    assert datasheet.main(["--run", str(run), "--doc", str(plots / "datasheet.rst"), "--plots", str(plots),
                           "--config", str(CASES / "signoff" / "heimux.toml")]) == 1
    assert not plots.exists() or not list(plots.iterdir())

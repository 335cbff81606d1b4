import os

import pytest

from heimux import costs


def bench_run(folder, start, end, log="command.log", text="x = 1\ncost_core_s = 12.5\n"):
    folder.mkdir(parents=True)
    (folder / f"{log}.cmd").write_text("cd . && run\n")
    (folder / log).write_text(text)
    os.utime(folder / f"{log}.cmd", (start, start))
    os.utime(folder / log, (end, end))


def test_table_orders_runs_by_start_and_reads_each_cost(tmp_path):
    bench_run(tmp_path / "spec" / "loop" / "ff", 1000, 2900, text="cost_core_s = 3.0\ncost_core_s = 4100\n")
    bench_run(tmp_path / "spec" / "line" / "tt", 1100, 1170, log="run.log", text="a = 1\ncost_core_s = 66.4\n")
    bench_run(tmp_path / "faults" / "band_bit" / "run" / "spec" / "line" / "ss", 3000, 3080, log="run.log")
    rows = costs.table(tmp_path)
    assert [(row[0], row[1], row[2]) for row in rows] == [("spec", "loop", "ff"), ("spec", "line", "tt"),
                                                          ("fault band_bit", "line", "ss")]
    assert rows[0][3:] == (0, 1900, 4100)
    assert rows[1][3:] == (100, 170, 66.4)
    assert rows[2][3:] == (2000, 2080, 12.5)
    text = costs.markdown(rows, "a test run")
    assert "| spec | loop | ff | 0 | 1900 | 4100 |" in text
    assert "Total 4179 core-seconds (4166 in the spec check), over 2080 s." in text


def test_a_run_without_its_cost_line_is_listed_and_fails_the_command(tmp_path, capsys):
    bench_run(tmp_path / "spec" / "line" / "tt", 1000, 1100, log="run.log", text="a = 1\n")
    bench_run(tmp_path / "spec" / "quad" / "ss", 1000, 1200)
    rows = costs.table(tmp_path)
    assert [row[5] for row in rows] == [None, 12.5]
    assert "| spec | line | tt | 0 | 100 | no cost line: the run did not end |" in costs.markdown(rows, "x")
    assert costs.main(["--run", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "| spec | quad | ss |" in captured.out and "line at tt (spec)" in captured.err


def test_a_run_without_its_record_fails(tmp_path):
    bench_run(tmp_path / "other" / "spec" / "quad" / "ss", 1000, 1100)
    (tmp_path / "other" / "spec" / "quad" / "ss" / "command.log.cmd").unlink()
    with pytest.raises(costs.CostError, match="when its run started"):
        costs.table(tmp_path / "other")
    with pytest.raises(costs.CostError, match="not a signoff run"):
        costs.table(tmp_path / "absent")


def test_readme_section_is_replaced_between_its_markers():
    text = f"intro\n{costs.BEGIN}\nold\n{costs.END}\nrest\n"
    assert costs.replace_section(text, "new") == f"intro\n{costs.BEGIN}\nnew\n{costs.END}\nrest\n"
    with pytest.raises(costs.CostError):
        costs.replace_section("no markers", "new")
    with pytest.raises(costs.CostError):
        costs.replace_section(f"{costs.END}\n{costs.BEGIN}\n", "new")

"""Sample table of a signoff sim folder"""

import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "sample_table.py"
spec = importlib.util.spec_from_file_location("sample_table", SCRIPT)
sample_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sample_table)


def _run(folder, name, text):
    run = folder / "spec" / "macro" / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def test_rows_follow_sample_numbers(tmp_path, capsys):
    _run(tmp_path, "ss_sample_10", "errors = 2\nbl_diff_mv = 81.5\n")
    _run(tmp_path, "ss_sample_2", "macro: reading\nerrors = 0\nbl_diff_mv = 95.25\n")
    assert sample_table.main([str(tmp_path), "macro", "errors", "bl_diff_mv"]) == 0
    rows = capsys.readouterr().out.splitlines()[2:]
    assert rows == ["| ss_sample_2 | 0 | 95.25 |", "| ss_sample_10 | 2 | 81.5 |"]


def test_missing_figure_fails(tmp_path, capsys):
    _run(tmp_path, "sf_sample_1", "errors = 0\nbl_diff_mv = nan\n")
    assert sample_table.main([str(tmp_path), "macro", "errors", "bl_diff_mv"]) == 1
    assert "missing" in capsys.readouterr().out


def test_no_runs_fails(tmp_path):
    assert sample_table.main([str(tmp_path), "macro", "errors"]) == 1

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import runtimes  # noqa: E402


def make_run(root, bench, name, start, seconds):
    folder = root / bench / name
    folder.mkdir(parents=True)
    for file, stamp in (("run.sp", start), ("cells.spice", start + 0.5 * seconds), ("run.log", start + seconds)):
        (folder / file).write_text("x\n")
        os.utime(folder / file, (stamp, stamp))


# KNOWN ANSWERS

def test_seconds_per_run(tmp_path):
    make_run(tmp_path, "spec/ac", "tt", 1000.0, 12.0)
    make_run(tmp_path, "spec/ac", "tt_sample_1", 1000.0, 18.0)
    make_run(tmp_path, "spec/thd", "tt", 2000.0, 40.0)
    benches = runtimes.bench_times(tmp_path)
    assert sorted(benches["spec/ac"]) == pytest.approx([12.0, 18.0])
    assert benches["spec/thd"] == pytest.approx([40.0])


def test_table_orders_by_total_either_way(tmp_path):
    # the longest bench comes first, whichever was written first
    lines = runtimes.table({"spec/short": [5.0, 5.0], "spec/long": [30.0]}, 8).splitlines()
    assert lines[1].split()[0] == "spec/long"
    lines = runtimes.table({"spec/long": [30.0], "spec/short": [5.0, 5.0]}, 8).splitlines()
    assert lines[1].split()[0] == "spec/long"
    assert lines[2].split()[1:4] == ["2", "5.0", "10"]
    assert lines[-1].split() == ["all", "3", "40", "5"]


def test_main_prints_each_folder(tmp_path, capsys):
    make_run(tmp_path / "a", "spec/ac", "tt", 0.0, 16.0)
    assert runtimes.main([str(tmp_path / "a"), "--cores", "2"]) == 0
    out = capsys.readouterr().out
    assert "spec/ac" in out and out.splitlines()[-1].split() == ["all", "1", "16", "8"]


# BAD INPUT

def test_missing_folder_fails(tmp_path, capsys):
    assert runtimes.main([str(tmp_path / "absent")]) == 1
    assert "no such folder" in capsys.readouterr().err


def test_folder_without_runs_fails(tmp_path, capsys):
    (tmp_path / "spec" / "ac" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "ac" / "tt" / "run.sp").write_text("x\n")
    assert runtimes.main([str(tmp_path)]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_zero_cores_refused(tmp_path):
    make_run(tmp_path, "spec/ac", "tt", 0.0, 1.0)
    with pytest.raises(SystemExit):
        runtimes.main([str(tmp_path), "--cores", "0"])

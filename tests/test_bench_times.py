import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import bench_times  # noqa: E402


def make_run(folder, start, end, command=False):
    folder.mkdir(parents=True)
    names = ("command.log.cmd", "command.log") if command else ("run.log.cmd", "run.log")
    for name, stamp in zip(names, (start, end)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (stamp, stamp))


def test_known_times_of_deck_and_command_benches(tmp_path):
    make_run(tmp_path / "chain_lp" / "tt", 1000, 1033)
    make_run(tmp_path / "chain_lp" / "ss_hot", 1000, 1041)
    make_run(tmp_path / "model" / "tt", 2000, 2120, command=True)
    times = bench_times.bench_times(tmp_path)
    assert times["chain_lp"] == (2, 41, 74)
    assert times["model"] == (1, 120, 120)


def test_longest_run_in_either_order(tmp_path):
    make_run(tmp_path / "band" / "a", 0, 50)
    make_run(tmp_path / "band" / "b", 0, 20)
    make_run(tmp_path / "trim" / "a", 0, 20)
    make_run(tmp_path / "trim" / "b", 0, 50)
    times = bench_times.bench_times(tmp_path)
    assert times["band"][1] == times["trim"][1] == 50


def test_unfinished_or_reversed_run_fails(tmp_path):
    make_run(tmp_path / "band" / "tt", 100, 50)
    with pytest.raises(ValueError):
        bench_times.bench_times(tmp_path)
    (tmp_path / "band" / "tt" / "run.log").unlink()
    with pytest.raises(ValueError):
        bench_times.bench_times(tmp_path)


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_times.bench_times(tmp_path / "absent")
    with pytest.raises(ValueError):
        bench_times.bench_times(tmp_path)
    (tmp_path / "band" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError):
        bench_times.bench_times(tmp_path)

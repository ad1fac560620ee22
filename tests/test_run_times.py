"""Bench time report tests"""

import os

from lapwing import run_times


def make_run(folder, start, stop):
    folder.mkdir(parents=True)
    deck = folder / "run.sp"
    log = folder / "post.log"
    deck.write_text("* deck\n")
    log.write_text("figure = 1\n")
    os.utime(deck, (start, start))
    os.utime(log, (stop, stop))


def test_counts_and_adds_each_bench(tmp_path):
    make_run(tmp_path / "sine" / "tt", 1000.0, 1600.0)
    make_run(tmp_path / "sine" / "ss_cold", 1000.0, 1300.0)
    make_run(tmp_path / "loop" / "tt", 1000.0, 1060.0)
    times = run_times.bench_times(tmp_path)
    assert times["sine"] == (2, 900.0)
    assert times["loop"] == (1, 60.0)


def test_times_a_command_bench(tmp_path):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 -m lapwing.model_bench\n")
    (folder / "command.log").write_text("sndr_db = 70\n")
    os.utime(folder / "command.log.cmd", (1000.0, 1000.0))
    os.utime(folder / "command.log", (1180.0, 1180.0))
    make_run(tmp_path / "loop" / "tt", 1000.0, 1060.0)
    times = run_times.bench_times(tmp_path)
    assert times["model"] == (1, 180.0)
    assert times["loop"] == (1, 60.0)


def test_skips_a_run_that_left_no_log(tmp_path):
    make_run(tmp_path / "sine" / "tt", 1000.0, 1600.0)
    (tmp_path / "sine" / "ff_hot").mkdir()
    (tmp_path / "sine" / "ff_hot" / "run.sp").write_text("* deck\n")
    assert run_times.bench_times(tmp_path)["sine"] == (1, 600.0)


def test_missing_run_folder_fails(tmp_path, capsys):
    assert run_times.main(["run_times", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().out

import os

from pietrim import runtimes


def make_run(folder, start, end, log="run.log"):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / log).write_text("done\n")
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / log, (end, end))


def test_sums_and_longest(tmp_path):
    make_run(tmp_path / "loop" / "tt", 1000, 1004)
    make_run(tmp_path / "loop" / "fast_hot", 2000, 2010)
    make_run(tmp_path / "trim" / "tt", 3000, 3020, log="command.log")
    table = runtimes.bench_times(tmp_path)
    assert table["loop"] == (2, 14, 10)
    assert table["trim"] == (1, 20, 20)


def test_missing_or_empty_fails(tmp_path, capsys):
    assert runtimes.main([str(tmp_path / "absent")]) == 2
    assert runtimes.main([str(tmp_path)]) == 2
    (tmp_path / "loop" / "tt").mkdir(parents=True)
    assert runtimes.bench_times(tmp_path) == {}

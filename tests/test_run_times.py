import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import run_times  # noqa: E402


def write_run(top, relative, start, end):
    log = top / relative
    log.parent.mkdir(parents=True, exist_ok=True)
    command = log.with_name(log.name + ".cmd")
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_minutes_add_up_by_bench_and_count_runs(tmp_path):
    write_run(tmp_path, "boost/spec/zero_detect/tt_vi_0.2/run.log", 1000, 1120)
    write_run(tmp_path, "boost/spec/zero_detect/tt_vi_0.2/post.log", 1120, 1126)
    write_run(tmp_path, "boost/spec/zero_detect/ff_hot_vi_0.05/run.log", 1000, 1300)
    write_run(tmp_path, "boost/spec/idle/tt/run.log", 1000, 1060)
    table = run_times.minutes_by_bench(tmp_path)
    assert len(table[("boost", "zero_detect")]["runs"]) == 2
    assert table[("boost", "zero_detect")]["minutes"] == pytest.approx((120 + 6 + 300) / 60)
    assert table[("boost", "idle")]["minutes"] == pytest.approx(1.0)


def test_cells_and_other_checks_keep_their_own_rows(tmp_path):
    write_run(tmp_path, "boost/cells/cmp_az/extract.log", 0, 30)
    write_run(tmp_path, "cmp_az/drc/drc.log", 0, 90)
    table = run_times.minutes_by_bench(tmp_path)
    assert table[("boost", "cmp_az extraction and LVS")]["minutes"] == pytest.approx(0.5)
    assert table[("cmp_az", "drc")]["minutes"] == pytest.approx(1.5)


def test_command_file_without_its_log_fails(tmp_path):
    command = tmp_path / "boost/spec/boost/tt_vi_0.2/run.log.cmd"
    command.parent.mkdir(parents=True)
    command.write_text("ngspice\n")
    with pytest.raises(run_times.TimeError):
        run_times.minutes_by_bench(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(run_times.TimeError):
        run_times.minutes_by_bench(tmp_path)


def test_log_older_than_its_command_fails(tmp_path):
    write_run(tmp_path, "boost/spec/idle/tt/run.log", 2000, 1000)
    with pytest.raises(run_times.TimeError):
        run_times.minutes_by_bench(tmp_path)

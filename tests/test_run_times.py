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


def test_table_puts_runs_side_by_side(tmp_path, capsys):
    write_run(tmp_path / "a", "boost/spec/idle/tt/run.log", 0, 120)
    write_run(tmp_path / "b", "boost/spec/idle/tt/run.log", 0, 60)
    write_run(tmp_path / "b", "boost/spec/switches/tt/run.log", 0, 6)
    run_times.main([f"before={tmp_path / 'a'}", f"after={tmp_path / 'b'}"])
    lines = capsys.readouterr().out.splitlines()
    assert "| boost | idle | 1 | 2.0 | 1 | 1.0 |" in lines
    assert "| boost | switches | - | - | 1 | 0.1 |" in lines
    assert lines[-1] == "| all | | 1 | 2.0 | 2 | 1.1 |"


def test_argument_without_a_label_fails(tmp_path):
    with pytest.raises(run_times.TimeError):
        run_times.main([str(tmp_path)])


def test_a_fault_is_one_row_of_its_reruns_without_its_own_signoff_run(tmp_path):
    write_run(tmp_path, "boost/faults/ls_width_lost_zero/run.log", 0, 600)
    write_run(tmp_path, "boost/faults/ls_width_lost_zero/run/spec/switches/tt/run.log", 0, 3)
    write_run(tmp_path, "boost/faults/ls_width_lost_zero/run/spec/switches/ff_hot/run.log", 0, 60)
    table = run_times.minutes_by_bench(tmp_path)
    assert len(table[("boost", "fault ls_width_lost_zero")]["runs"]) == 2
    assert table[("boost", "fault ls_width_lost_zero")]["minutes"] == pytest.approx(1.05)

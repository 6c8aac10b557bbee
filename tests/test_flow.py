import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402


def test_slack_is_the_worst_group_of_each_section():
    slacks = flow.parse_slack_sections((CASES / "flow_timing.log").read_text())
    assert slacks[("setup", "slow")] == pytest.approx(1.6328)
    assert slacks[("hold", "slow")] == pytest.approx(0.3439)
    assert slacks[("setup", "fast")] == pytest.approx(-0.0420)
    assert slacks[("hold", "fast")] == pytest.approx(0.1095)


def test_worst_of_two_corners_in_both_orders():
    assert flow.worst([1.6328, -0.0420]) == pytest.approx(-0.0420)
    assert flow.worst([-0.0420, 1.6328]) == pytest.approx(-0.0420)
    assert flow.worst([0.3439, 0.1095]) == pytest.approx(0.1095)
    assert flow.worst([0.1095, 0.3439]) == pytest.approx(0.1095)


def test_no_value_has_no_worst():
    with pytest.raises(flow.FlowError):
        flow.worst([])


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_slack_sections((CASES / "flow_timing_garbled.log").read_text())


def test_missing_corner_fails():
    text = (CASES / "flow_timing.log").read_text()
    without_fast_hold = text.split("== hold fast")[0]
    with pytest.raises(flow.FlowError):
        flow.parse_slack_sections(without_fast_hold)


def test_empty_section_fails():
    text = "== setup slow\n== hold slow\n== setup fast\n== hold fast\n"
    with pytest.raises(flow.FlowError):
        flow.parse_slack_sections(text)


def test_route_violations_are_the_last_count():
    assert flow.parse_route_violations((CASES / "flow_route.log").read_text()) == 2
    assert flow.count_drc_report((CASES / "flow_route_drc.rpt").read_text()) == 2
    assert flow.count_drc_report("") == 0


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations("[INFO DRT-0194] Start detail routing.\n")


def test_design_line():
    area, cells = flow.parse_design((CASES / "flow_timing.log").read_text())
    assert area == pytest.approx(9434.88)
    assert cells == 249


def test_missing_design_line_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_design((CASES / "flow_timing_garbled.log").read_text())


def test_check_setup():
    flow.check_setup_clean((CASES / "flow_timing.log").read_text())
    with pytest.raises(flow.FlowError):
        flow.check_setup_clean("== check_setup\nWarning: There are 2 unconstrained endpoints.\n== check_setup end\n")
    with pytest.raises(flow.FlowError):
        flow.check_setup_clean("== setup slow\n")


def test_failing_step_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.run_logged(["sh", "-c", "echo broken; exit 2"], tmp_path, None, tmp_path / "step.log", "a step")


def test_timing_session_derates_and_reads_both_corners(tmp_path):
    liberty = {"slow": ["/lib/slow.lib"], "fast": ["/lib/fast.lib"]}
    script = flow.timing_script(tmp_path, liberty)
    assert "set_timing_derate -early 0.95" in script
    assert "set_timing_derate -late 1.05" in script
    assert "read_liberty -corner slow /lib/slow.lib" in script
    assert "read_liberty -corner fast /lib/fast.lib" in script
    assert f"read_spef {tmp_path / '6_final.spef'}" in script
    for check in ("setup", "hold"):
        for corner in ("slow", "fast"):
            assert f"== {check} {corner}" in script

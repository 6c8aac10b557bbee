import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

BENCH_PASS = f"""plant low_end: g 9.792e-06 A/V, code 1 (model 1), last count 125 (model 125)
fails = 0
checks = {logic.BENCH_CHECKS}
- benches/trim_ctl_bench.sv:226: Verilog $finish
"""

BENCH_FAIL = f"""FAIL reset_high_phase: done high before req edge 7
FAIL reset_high_phase: found code 32, the model's trim 1
fails = 2
checks = {logic.BENCH_CHECKS}
"""

RESET_PASS = f"""x_outputs = 0
checks = {logic.RESET_CHECKS}
benches/trim_ctl_reset.sv:69: $finish called at 236000 (1ps)
"""

RESET_UNKNOWN = f"""UNKNOWN trim_en low, in reset after 4 clocks: output bit 8 of {{code, count, done}}
UNKNOWN trim_en high, in reset after 4 clocks: output bit 8 of {{code, count, done}}
x_outputs = 2
checks = {logic.RESET_CHECKS}
"""


def test_passing_bench_gives_zero_fails():
    assert logic.bench_figures(BENCH_PASS) == {"fails": 0, "checks": logic.BENCH_CHECKS}


def test_failing_bench_gives_its_fails():
    assert logic.bench_figures(BENCH_FAIL)["fails"] == 2


def test_reset_figures():
    assert logic.reset_figures(RESET_PASS) == {"x_outputs": 0, "checks": logic.RESET_CHECKS}
    assert logic.reset_figures(RESET_UNKNOWN)["x_outputs"] == 2


def test_missing_fails_line_fails():
    text = BENCH_PASS.replace("fails = 0\n", "")
    with pytest.raises(logic.LogicError):
        logic.bench_figures(text)


def test_missing_x_outputs_line_fails():
    with pytest.raises(logic.LogicError):
        logic.reset_figures(RESET_PASS.replace("x_outputs = 0\n", ""))


def test_empty_output_fails():
    with pytest.raises(logic.LogicError):
        logic.bench_figures("")
    with pytest.raises(logic.LogicError):
        logic.reset_figures("")


@pytest.mark.parametrize("garbled", ["fails = ", "fails = x", "fails = -1", "fails = 0 0", "fails = 0.5"])
def test_garbled_fails_line_fails(garbled):
    with pytest.raises(logic.LogicError):
        logic.bench_figures(BENCH_PASS.replace("fails = 0", garbled))


def test_repeated_line_fails():
    with pytest.raises(logic.LogicError):
        logic.bench_figures(BENCH_PASS + "fails = 0\n")


def test_fail_lines_must_match_fails():
    with pytest.raises(logic.LogicError):
        logic.bench_figures(BENCH_FAIL.replace("fails = 2", "fails = 0"))
    with pytest.raises(logic.LogicError):
        logic.reset_figures(RESET_UNKNOWN.replace("x_outputs = 2", "x_outputs = 0"))


def test_short_run_fails():
    with pytest.raises(logic.LogicError):
        logic.bench_figures(BENCH_PASS.replace(f"checks = {logic.BENCH_CHECKS}", "checks = 23"))
    with pytest.raises(logic.LogicError):
        logic.reset_figures(RESET_PASS.replace(f"checks = {logic.RESET_CHECKS}", "checks = 2"))


def test_other_names_are_not_read():
    text = "checks_bench = 5\nfailsafe = 3\n" + BENCH_PASS
    assert logic.bench_figures(text)["fails"] == 0

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cls_steps  # noqa: E402


def write(path, capacitance):
    np.savetxt(path, np.column_stack([np.arange(len(capacitance)), capacitance]))
    return str(path)


def ideal(unit=79e-15, fixed=5.8e-12):
    return fixed + unit * np.arange(cls_steps.CODES)


def test_ideal_array_has_no_bad_step(tmp_path):
    result = cls_steps.figures(cls_steps.load(write(tmp_path / "c.txt", ideal())))
    assert result["bad_steps"] == 0
    assert result["step_min_ff"] == pytest.approx(79, rel=1e-6)
    assert result["step_max_ff"] == pytest.approx(79, rel=1e-6)
    assert result["c0_pf"] == pytest.approx(5.8)
    assert result["step_limit_ff"] == pytest.approx(0.01 * (5800 + 31 * 79), rel=1e-6)


def test_major_carry_too_large_and_negative_step(tmp_path):
    capacitance = ideal()
    capacitance[32:] += 10e-15
    capacitance[16] -= 100e-15
    result = cls_steps.figures(cls_steps.load(write(tmp_path / "c.txt", capacitance)))
    # 15 -> 16 negative, 16 -> 17 too large, 31 -> 32 too large
    assert result["bad_steps"] == 3
    assert result["step_min_ff"] == pytest.approx(-21, rel=1e-6)
    assert result["step_max_ff"] == pytest.approx(179, rel=1e-6)


@pytest.mark.parametrize("margin, bad", [(0.01e-15, 1), (-0.01e-15, 0)])
def test_step_just_over_and_under_the_limit(tmp_path, margin, bad):
    capacitance = ideal()
    limit = 0.01 * capacitance[31]
    capacitance[41:] += limit - 79e-15 + margin
    assert cls_steps.figures(cls_steps.load(write(tmp_path / "c.txt", capacitance)))["bad_steps"] == bad


def test_missing_short_and_garbled_files_fail(tmp_path):
    with pytest.raises(cls_steps.StepError):
        cls_steps.load(str(tmp_path / "none.txt"))
    with pytest.raises(cls_steps.StepError):
        cls_steps.load(write(tmp_path / "short.txt", ideal()[:63]))
    (tmp_path / "garbled.txt").write_text("0 5.8e-12\n1 x\n")
    with pytest.raises(cls_steps.StepError):
        cls_steps.load(str(tmp_path / "garbled.txt"))
    nan = ideal()
    nan[5] = np.nan
    with pytest.raises(cls_steps.StepError):
        cls_steps.load(write(tmp_path / "nan.txt", nan))


def test_main_fails_without_a_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cls_steps.main() == 1
    write(tmp_path / "capacitance.txt", ideal())
    assert cls_steps.main() == 0
    assert "bad_steps = 0" in capsys.readouterr().out

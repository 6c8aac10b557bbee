import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spice_run  # noqa: E402
import trim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def test_value_reads_its_own_name_only():
    log = "t_on1 = 1.25e-06\nt_on10 = 9e-06\n"
    assert trim.value(log, "t_on1", "run") == pytest.approx(1.25e-6)
    assert trim.value(log, "t_on10", "run") == pytest.approx(9e-6)


def test_missing_value_fails():
    with pytest.raises(SystemExit):
        trim.value("t_on1 = 1.25e-06\n", "i_peak", "run")


def test_reversal_accepted_only_below_a_nanosecond():
    assert spice_run.harmless_reversal("Error: time reversal (2.00004e-06->2.0e-06) in Icarus Shim")
    assert not spice_run.harmless_reversal("Error: time reversal (2.1e-06->2.0e-06) in Icarus Shim")
    assert not spice_run.harmless_reversal("Error: timestep too small")


def test_header_replaces_temperature_and_supply():
    text = ".lib x mos_ss\n.temp 0\n.param vdd=1.08\n.option seed=1\n"
    out = spice_run.header(text, 27, 1.2)
    assert ".temp 0" not in out and ".param vdd=1.08" not in out
    assert out.endswith(".temp 27\n.param vdd=1.2")
    assert ".lib x mos_ss" in out


def test_network_puts_the_logic_on_the_code_inputs():
    text = trim.network(ROOT / "benches" / "offchip.inc", True)
    assert "vb5 b5 0" not in text
    assert all(f"Rdrive{bit} trim_in{bit} b{bit} 100" in text for bit in range(6))


def test_network_without_the_code_sources_fails(tmp_path):
    broken = tmp_path / "offchip.inc"
    broken.write_text("* no code sources here\n")
    with pytest.raises(SystemExit):
        trim.network(broken, True)


def test_dense_steps_cover_the_window_after_each_edge():
    line = trim.dense_steps().splitlines()[0]
    assert line.startswith("vdense dense 0 pwl(")
    assert line.endswith("r=0 td={t_edge+5n}")
    times = [float(x[:-1]) for x in line[len("vdense dense 0 pwl("):line.index(")")].split()[0::2] if x.endswith("n")]
    steps = {round(b - a, 6) for a, b in zip(times, times[1:])}
    assert times[0] == 0 and times[-1] == 80 and steps == {0.5}
    assert f" {trim.PERIOD * 1e6:g}u 0m)" in line

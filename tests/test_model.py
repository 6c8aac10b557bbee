import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
import curves  # noqa: E402
import model  # noqa: E402

SWEEP_LINE = "sweep 32 0.2000 1.3 26.1 0.3 86.7 4.15"


def model_output(sweep_lines=58, drop=None):
    figures = {"t_on_us": 1.33, "ip_ma": 26.1, "ip50_ma": 24.3, "eta300_pct": 89.0, "trim_code": 25, "trim_ip_ma": 24.6}
    lines = [f"{name} = {number}" for name, number in figures.items() if name != drop]
    return "\n".join(lines + ["sweep code vi_v t_on_us i_peak_ma i_off_ma eta_pct e_in_nj"] + [SWEEP_LINE] * sweep_lines)


def test_model_output_read():
    figures, sweep = model.read_model_output(model_output())
    assert figures["ip_ma"] == pytest.approx(26.1)
    assert figures["trim_code"] == 25
    assert len(sweep) == 58 and sweep[0].startswith("32 0.2000")


def test_model_output_missing_figure_fails():
    with pytest.raises(ValueError):
        model.read_model_output(model_output(drop="ip_ma"))


def test_model_output_short_or_garbled_sweep_fails():
    with pytest.raises(ValueError):
        model.read_model_output(model_output(sweep_lines=57))
    with pytest.raises(ValueError):
        model.read_model_output(model_output().replace(SWEEP_LINE, "sweep 32 0.2 1.3", 1))


def test_bench_body_drops_title_cells_and_end(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.include cells/bias.sp\n.include benches/offchip.inc\nr1 a 0 1\n.end\n")
    body = model.bench_body(deck)
    assert "title" not in body and "cells/bias.sp" not in body and ".end" not in body
    assert ".include benches/offchip.inc" in body and "r1 a 0 1" in body


def test_converter_body_makes_includes_absolute(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.include cells/boost_ctl.sp\n.include benches/guide.inc\n.end\n")
    body = model.converter_body(deck)
    assert f'.include "{ROOT / "cells/boost_ctl.sp"}"' in body
    assert f'.include "{ROOT / "benches/guide.inc"}"' in body
    assert ".end" not in body


@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    build = subprocess.run(["verilator", "--binary", "--top-module", "run_model", "-Mdir", str(folder / "obj"), "-o",
                            "run_model", *map(str, model.MODEL_SOURCES)], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr[-2000:]
    return folder / "obj/run_model"


def run(binary, tmp_path, text):
    parameters = tmp_path / "params.txt"
    parameters.write_text(text)
    done = subprocess.run([str(binary), f"+params={parameters}"], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def test_model_known_cycle(model_binary, tmp_path):
    # no resistance and no offset: T_ON = C*V_REF/(g*V_I) + delay and I_P = V_I*T_ON/L exactly
    c_untrimmed = 6e-12 + 2e-12
    text = ("c_fixed 6e-12\nc_load 0\nc_bit5 2e-12\ng 10e-6\nvi_offset 0\nvref 0.4\nls_delay 10e-9\n"
            "r_ls 0\nr_inductor 0\nr_hs 1\nzd_threshold 1e-3\nzd_delay 0\ninductance 10e-6\nvo 1.2\n")
    code, output = run(model_binary, tmp_path, text)
    assert code == 0, output
    figures, _ = model.read_model_output(output)
    t_on = c_untrimmed * 0.4 / (10e-6 * 0.2) + 10e-9
    assert figures["t_on_us"] == pytest.approx(t_on * 1e6, rel=1e-4)
    assert figures["ip_ma"] == pytest.approx(0.2 * t_on / 10e-6 * 1e3, rel=2e-3)
    # the high side stops where i*R_HS falls through the threshold: 1 mA
    assert figures["i_off_ma"] == pytest.approx(1.0, abs=0.02)


def test_model_droop_lowers_the_peak(model_binary, tmp_path):
    base = "c_fixed 6e-12\nc_load 0\nc_bit5 2e-12\ng 10e-6\nvi_offset 0\nr_inductor 0.1\n"
    _, lossless = run(model_binary, tmp_path, base + "r_ls 0\nr_inductor 0\n")
    _, lossy = run(model_binary, tmp_path, base + "r_ls 0.2\n")
    t_on = 1.6e-6 + 20e-9
    droop = 1 - 0.3 * t_on / (2 * 10e-6)
    assert model.read_model_output(lossy)[0]["ip_ma"] == pytest.approx(
        model.read_model_output(lossless)[0]["ip_ma"] * droop, rel=2e-3)


def test_timer_fit_recovers_g_offset_and_load():
    g, offset, c_load, c_code, c_zero = 12.8e-6, 0.7e-3, 0.12e-12, 8.3e-12, 5.8e-12
    charge = lambda c, vi: (c + c_load) * model.VREF / (g * (vi + offset))
    fitted = model.timer_fit(c_code, c_zero, charge(c_code, 0.1), charge(c_code, 0.3), charge(c_zero, 0.3))
    assert fitted == pytest.approx((g, offset, c_load), rel=1e-9)


def test_model_timeouts_and_check(model_binary, tmp_path):
    base = "c_fixed 6e-12\nc_load 0\nc_bit5 2e-12\ng 10e-6\nvi_offset 0\nls_delay 0\n"
    # the maximum on-time cuts the 1.6 us on-time
    figures, _ = model.read_model_output(run(model_binary, tmp_path, base + "t_max_on 0.5e-6\n")[1])
    assert figures["t_on_us"] == pytest.approx(0.5, rel=1e-3)
    # a maximum high-side time shorter than the fall to zero leaves current at the turn-off
    figures, _ = model.read_model_output(run(model_binary, tmp_path, base + "t_max_hs 0.1e-6\n")[1])
    assert figures["i_off_ma"] > 20
    # a V_I check threshold above 200 mV skips the cycle: no current
    figures, _ = model.read_model_output(run(model_binary, tmp_path, base + "vi_threshold 0.25\n")[1])
    assert figures["ip_ma"] == 0 and figures["ip50_ma"] == 0


def test_model_unknown_parameter_fails(model_binary, tmp_path):
    code, output = run(model_binary, tmp_path, "g 10e-6\nunknown_gain 3\n")
    assert code != 0 and "unknown parameter" in output


def test_model_unread_line_fails(model_binary, tmp_path):
    code, output = run(model_binary, tmp_path, "g\n")
    assert code != 0


def test_curves_sweep_read_and_garbled(tmp_path):
    good = tmp_path / "sweep.txt"
    good.write_text("# header\n32 0.2 1.3 26.1 0.3 86.7 4.15\n25 0.2 1.2 24.6 0.3 86.5 3.9\n")
    rows = curves.read_sweep(good)
    assert rows[0][0] == 32 and rows[1][3] == pytest.approx(24.6)
    bad = tmp_path / "bad.txt"
    bad.write_text("32 0.2 1.3 26.1\n")
    with pytest.raises(curves.CurveError):
        curves.read_sweep(bad)
    with pytest.raises(curves.CurveError):
        curves.read_sweep(tmp_path / "missing.txt")


def test_curves_values_need_every_corner(tmp_path):
    values = tmp_path / "values.csv"
    rows = ["row,where,value,unit,netlist"]
    for row in ("eta_100mv", "boost", "ip_trimmed"):
        for corner in ("tt", "ss_cold"):
            rows.append(f"{row},{corner} vi=0.1,80,%,schematic")
    values.write_text("\n".join(rows) + "\n")
    with pytest.raises(curves.CurveError):
        curves.read_values(values)
    values.write_text("\n".join(rows + [f"{row},ff_hot,70,%,schematic" for row in ("eta_100mv", "boost", "ip_trimmed")]))
    assert curves.read_values(values)["boost"]["ff_hot"] == [70.0]


def test_curves_pick_untrimmed_points():
    rows = [(32, 0.1, 0, 0, 0, 80.0, 0), (25, 0.1, 0, 0, 0, 79.0, 0), (32, 0.05, 0, 0, 0, 68.0, 0)]
    vi, picked = curves.curve(rows, 32)
    assert vi == [0.05, 0.1] and [row[5] for row in picked] == [68.0, 80.0]
    with pytest.raises(curves.CurveError):
        curves.curve(rows, 7)


if __name__ == "__main__":
    sys.exit(pytest.main([os.path.abspath(__file__)]))

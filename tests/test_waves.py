import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import waves  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.2


def square(t, start, width, high=VDD):
    return np.where((t >= start) & (t < start + width), high, 0.0)


def converter(n_periods=2, t_on=1.25e-6, ip=25e-3, t_off=0.25e-6, ip_second=None):
    """A synthetic run: one triangular inductor pulse per period, storage fed in HS."""
    stop = 1e-6 + n_periods * waves.PERIOD
    t = np.linspace(0, stop, int(round(stop / 5e-9)) + 1)
    w = {name: np.zeros_like(t) for name in waves.SIGNALS}
    w["t"] = t
    w["vo"][:] = VDD
    w["vi"][:] = 0.2
    w["lx"][:] = 0.2
    w["hsg"][:] = VDD
    for k in range(n_periods):
        edge = 1e-6 + k * waves.PERIOD
        peak = ip if (ip_second is None or k == 0) else ip_second
        w["clk"] += square(t, edge, 50e-6)
        ls = edge + 1.5e-6
        w["done"] += square(t, ls, 2e-6)
        w["lsmon"] += square(t, ls, t_on)
        w["act"] += square(t, edge, 1.5e-6 + t_on + t_off)
        hs = ls + t_on
        w["hsg"] -= square(t, hs, t_off)
        rise = (t >= ls) & (t < hs)
        fall = (t >= hs) & (t < hs + t_off)
        w["il"][rise] = peak * (t[rise] - ls) / t_on
        w["il"][fall] = peak * (1 - (t[fall] - hs) / t_off)
        w["ist"][fall] = w["il"][fall]
        w["lx"][fall] = VDD
        # plate on LX 2 ns into HS, 'not zero' 5 ns later, zd read 60 ns after the plate
        w["hs_on"] += square(t, hs + 2e-9, t_off - 2e-9)
        w["zout"] += square(t, hs + 7e-9, t_off - 30e-9)
        w["blank"] += square(t, hs + 62e-9, t_off - 62e-9)
    return w


def figure(lines, name):
    found = [float(x.split("=")[1]) for x in lines if x.split("=")[0].strip() == name]
    assert len(found) == 1, lines
    return found[0]


def test_crossings_find_each_edge_once():
    t = np.linspace(0, 10, 1001)
    x = square(t, 2.0, 3.0)
    assert waves.crossings(t, x, 0.6, "rise") == pytest.approx([2.0], abs=0.02)
    assert waves.crossings(t, x, 0.6, "fall") == pytest.approx([5.0], abs=0.02)


def test_integral_of_a_ramp():
    t = np.linspace(0, 2, 201)
    assert waves.integral(t, t, 0.5, 1.5) == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(waves.WaveError):
        waves.integral(t, t, 1.5, 2.5)


def test_periods_read_t_on_and_peak():
    recs = waves.periods(converter(t_on=1.25e-6, ip=25e-3))
    assert len(recs) == 2 and all(r["whole"] for r in recs)
    assert recs[0]["t_on"] == pytest.approx([1.25e-6], rel=0.01)
    assert recs[0]["t_phi1"] == pytest.approx([1.5e-6], rel=0.01)
    assert recs[1]["ip"] == pytest.approx(25e-3, rel=0.01)
    assert not any(waves.bad(r) for r in recs)


def test_peak_is_per_period_in_both_orders():
    small_first = waves.periods(converter(ip=20e-3, ip_second=30e-3))
    large_first = waves.periods(converter(ip=30e-3, ip_second=20e-3))
    assert [r["ip"] for r in small_first] == pytest.approx([20e-3, 30e-3], rel=0.01)
    assert [r["ip"] for r in large_first] == pytest.approx([30e-3, 20e-3], rel=0.01)


def test_efficiency_of_a_known_transfer():
    w = converter(n_periods=2)
    # storage receives 80% of the input energy, delivered while LX is high
    e_in = waves.integral(w["t"], w["vi"] * w["il"], 1e-6, 201e-6)
    e_hs = waves.integral(w["t"], w["vo"] * w["ist"], 1e-6, 201e-6)
    w["ist"] *= 0.8 * e_in / e_hs
    eta, _, _ = waves.efficiency(w, 101e-6, 201e-6)
    assert eta == pytest.approx(80.0, rel=1e-3)
    w["ist"] *= 0.5
    assert waves.efficiency(w, 101e-6, 201e-6)[0] == pytest.approx(40.0, rel=1e-3)


def test_zero_detect_error_has_its_sign():
    w = converter(n_periods=1)
    # the high side turns off 10 ns early, with 1 mA still flowing
    hs_end = 1e-6 + 1.5e-6 + 1.25e-6 + 0.25e-6
    w["hsg"][(w["t"] >= hs_end - 10e-9) & (w["t"] < hs_end)] = VDD
    assert figure(waves.report("zero_detect", w), "i_off_ma") == pytest.approx(1.0, abs=0.3)
    w["il"] *= -1
    assert figure(waves.report("zero_detect", w), "i_off_ma") == pytest.approx(-1.0, abs=0.3)


def test_zero_detect_reads_recovery_and_blanking():
    lines = waves.report("zero_detect", converter(n_periods=1))
    assert figure(lines, "zd_recovery_ns") == pytest.approx(5.0, abs=1.0)
    assert figure(lines, "blanking_ns") == pytest.approx(60.0, abs=1.0)


def test_zero_detect_without_the_plate_move_fails():
    w = converter(n_periods=1)
    w["hs_on"][:] = 0
    with pytest.raises(waves.WaveError):
        waves.report("zero_detect", w)


def test_a_missing_cycle_is_a_bad_period():
    w = converter(n_periods=4)
    w["lsmon"][(w["t"] > 201e-6) & (w["t"] < 301e-6)] = 0
    assert figure(waves.report("cycles", w), "bad_periods") == 1


def test_negative_charge_is_a_bad_period():
    w = converter(n_periods=4)
    w["ist"][(w["t"] > 101e-6) & (w["t"] < 201e-6)] *= -1
    assert figure(waves.report("cycles", w), "bad_periods") == 1


def test_a_stuck_high_side_is_a_bad_period():
    # every period of this case empties the inductor through the body diode, with no HS pulse
    w = waves.load(os.path.join(CASES, "hs_stuck_waves.txt"))
    assert figure(waves.report("cycles", w), "bad_periods") == 4


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("early_ns, bad", [(20, False), (100, True)])
def test_high_side_turn_off_current_is_judged(early_ns, bad, sign):
    # i_L falls by 0.1 mA/ns, so 20 ns early leaves 2 mA and 100 ns early 10 mA
    w = converter(n_periods=4)
    for k in range(4):
        hs_end = 1e-6 + k * waves.PERIOD + 1.5e-6 + 1.25e-6 + 0.25e-6
        w["hsg"][(w["t"] >= hs_end - early_ns * 1e-9) & (w["t"] < hs_end)] = VDD
    w["il"] *= sign
    w["ist"] = np.abs(w["ist"])
    recs = waves.periods(w)
    assert recs[1]["i_off"][0] == pytest.approx(sign * early_ns * 0.1e-3, abs=0.3e-3)
    assert figure(waves.report("cycles", w), "bad_periods") == (4 if bad else 0)


def test_two_high_side_pulses_are_a_bad_period():
    w = converter(n_periods=4)
    hs = 1e-6 + 2 * waves.PERIOD + 1.5e-6 + 1.25e-6
    w["hsg"][(w["t"] >= hs + 100e-9) & (w["t"] < hs + 110e-9)] = VDD
    assert figure(waves.report("cycles", w), "bad_periods") == 1


@pytest.mark.parametrize("first, second", [(0.5, 0.2), (0.2, 0.5)])
def test_lx_overshoot_is_per_period_and_worst_over_the_run(first, second):
    w = converter(n_periods=2)
    for k, over in enumerate((first, second)):
        hs = 1e-6 + k * waves.PERIOD + 1.5e-6 + 1.25e-6
        w["lx"][(w["t"] >= hs) & (w["t"] < hs + 5e-9)] = VDD + over
        w["lx"][(w["t"] >= hs + 50e-9) & (w["t"] < hs + 55e-9)] = -0.1 * (k + 1)
    lines = waves.report("boost", w)
    assert figure(lines, "p1_lx_over_v") == pytest.approx(first)
    assert figure(lines, "p2_lx_over_v") == pytest.approx(second)
    assert figure(lines, "lx_over_v") == pytest.approx(0.5)
    assert figure(lines, "lx_min_v") == pytest.approx(-0.2)


def test_idle_current_starts_at_the_cycle_end():
    w = converter(n_periods=1)
    w["imac"][:] = 0.3e-6
    end = 1e-6 + 1.5e-6 + 1.25e-6 + 0.25e-6
    # 4 uA for 15 us right after the cycle must show in the average
    w["imac"][(w["t"] >= end) & (w["t"] < end + 15e-6)] = 4e-6
    value = figure(waves.report("idle", w), "i_ua")
    assert value == pytest.approx(0.3 + 3.7 * 15 / 96, rel=0.02)


def test_missing_file_fails():
    with pytest.raises(waves.WaveError):
        waves.load(os.path.join(CASES, "no_such_file.txt"))


def test_garbled_file_fails():
    with pytest.raises(waves.WaveError):
        waves.load(os.path.join(CASES, "garbled_waves.txt"))


def test_short_file_fails():
    with pytest.raises(waves.WaveError):
        waves.load(os.path.join(CASES, "short_waves.txt"))


def test_main_exits_nonzero_without_waves(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert waves.main(["waves.py", "boost"]) == 1


def held(second=3.0e-6, gap=0.2e-6):
    """A second request edge in the first cycle's low side, held: a second whole cycle starts gap after
    the first one ends."""
    w = converter(n_periods=1)
    t = w["t"]
    first = {name: w[name].copy() for name in waves.SIGNALS}
    shift = (1e-6 + 1.5e-6 + 1.25e-6 + 0.25e-6 + gap) - 1e-6
    moved = lambda name: np.interp(t - shift, t, first[name], left=0.0, right=0.0)
    for name in ("lsmon", "act", "done", "hs_on", "zout", "blank", "il", "ist"):
        w[name] = w[name] + moved(name)
    w["hsg"] = w["hsg"] - (VDD - np.interp(t - shift, t, first["hsg"], left=VDD, right=VDD))
    w["lx"] = np.where(moved("lx") > 1.0, VDD, w["lx"])
    # 0.3 us CLK pulses, as the bench gives them
    w["clk"] = square(t, 1e-6, 0.3e-6) + square(t, second, 0.3e-6)
    return w


def test_second_edge_held_request_gives_one_whole_cycle():
    lines = waves.report("second_edge", held())
    assert figure(lines, "bad") == 0
    assert figure(lines, "shortest_t_on_us") == pytest.approx(1.25, rel=0.01)


def test_second_edge_followed_by_a_runt_is_bad():
    w = held()
    # a 0.3 us low-side pulse between the two cycles
    w["lsmon"] += square(w["t"], 4.05e-6, 0.1e-6)
    assert figure(waves.report("second_edge", w), "bad") == 1


def test_second_edge_with_high_side_ending_early_is_bad():
    w = held()
    # the first cycle's high side cut 100 ns early, at about 10 mA
    hs_end = 1e-6 + 1.5e-6 + 1.25e-6 + 0.25e-6
    w["hsg"][(w["t"] >= hs_end - 100e-9) & (w["t"] < hs_end)] = VDD
    assert figure(waves.report("second_edge", w), "bad") == 1


def test_second_edge_without_the_held_cycle_is_bad():
    w = converter(n_periods=1)
    w["clk"] = square(w["t"], 1e-6, 0.3e-6) + square(w["t"], 3.0e-6, 0.3e-6)
    assert figure(waves.report("second_edge", w), "bad") == 1


def test_second_edge_needs_two_edges():
    with pytest.raises(waves.WaveError):
        waves.report("second_edge", converter(n_periods=1))


def skipped(n_periods=2):
    """A run at low V_I: each period draws 60 uA for 1.6 us and 0.1 uA after, with no inductor current."""
    w = converter(n_periods=n_periods, ip=0.0)
    w["imac"][:] = 0.1e-6
    for k in range(n_periods):
        edge = 1e-6 + k * waves.PERIOD
        w["imac"][(w["t"] >= edge) & (w["t"] < edge + 1.6e-6)] = 60e-6
    return w


def test_idle_vi0_averages_the_draw_over_whole_periods():
    lines = waves.report("idle_vi0", skipped())
    assert figure(lines, "i_ua") == pytest.approx((60 * 1.6 + 0.1 * 98.4) / 100, rel=0.01)
    assert figure(lines, "conducting_periods") == 0
    assert figure(lines, "bad_periods") == 0


def test_net_10mv_counts_only_conducting_periods_at_a_loss():
    # 3.1 nC into storage in the first period's high side, none in the second; 40 uA drawn throughout
    w = converter(ip_second=0.0)
    w["ist"] -= 40e-6
    lines = waves.report("net_10mv", w)
    assert figure(lines, "conducting_periods") == 1
    assert figure(lines, "bad_periods") == 1


def test_net_10mv_passes_a_conducting_period_with_charge_gained():
    w = converter()
    w["ist"] -= 10e-6
    lines = waves.report("net_10mv", w)
    assert figure(lines, "conducting_periods") == 2
    assert figure(lines, "bad_periods") == 0


def test_net_10mv_sees_reverse_current_as_conduction():
    w = skipped()
    # 5 mA drawn back from storage through the inductor in the second period
    back = (w["t"] >= 101.7e-6) & (w["t"] < 101.8e-6)
    w["il"][back] = -5e-3
    w["ist"][back] = -5e-3
    lines = waves.report("net_10mv", w)
    assert figure(lines, "conducting_periods") == 1
    assert figure(lines, "bad_periods") == 1


def test_low_vi_benches_need_two_whole_periods():
    for bench in ("idle_vi0", "net_10mv"):
        with pytest.raises(waves.WaveError):
            waves.report(bench, skipped(n_periods=1))


def ramped(release=150e-6, n_periods=4):
    """A power-up: reset high until release, no cycle before it, the converter's cycles after."""
    w = converter(n_periods=n_periods)
    t = w["t"]
    early = t < release
    for name in ("il", "ist", "lsmon", "act", "done", "hs_on", "zout", "blank"):
        w[name][early] = 0.0
    w["hsg"][early] = VDD
    w["imac"][:] = 0.2e-6
    w["vo"] = VDD * t / 1e-3
    w["reset"] = np.where(early, w["vo"], 0.0)
    return w


def test_slow_powerup_with_reset_then_whole_cycles_is_good():
    lines = waves.report("slow_powerup", ramped())
    assert figure(lines, "bad") == 0
    assert figure(lines, "periods_after") == 2
    assert figure(lines, "threshold_v") == pytest.approx(0.18, abs=0.005)
    assert figure(lines, "pre_draw_ua") == pytest.approx(0.2, rel=0.05)


def test_slow_powerup_current_before_release_is_bad():
    w = ramped()
    w["il"][(w["t"] > 60e-6) & (w["t"] < 61e-6)] = 2e-3
    lines = waves.report("slow_powerup", w)
    assert figure(lines, "pre_peak_ma") == pytest.approx(2.0, rel=0.01)
    assert figure(lines, "bad") == 1


def test_slow_powerup_draw_is_averaged_over_a_microsecond():
    w = ramped()
    # 8 uA for 3 us is a draw; 20 uA for 10 ns is a gate switching
    w["imac"][(w["t"] > 40e-6) & (w["t"] < 43e-6)] = 8e-6
    w["imac"][(w["t"] > 80e-6) & (w["t"] < 80.01e-6)] = 20e-6
    lines = waves.report("slow_powerup", w)
    assert figure(lines, "pre_draw_ua") == pytest.approx(8.0, rel=0.05)
    assert figure(lines, "bad") == 1
    w["imac"][(w["t"] > 40e-6) & (w["t"] < 43e-6)] = 0.2e-6
    lines = waves.report("slow_powerup", w)
    assert figure(lines, "pre_draw_ua") < 0.5
    assert figure(lines, "bad") == 0


def test_slow_powerup_needs_two_whole_periods_after_release():
    lines = waves.report("slow_powerup", ramped(release=250e-6))
    assert figure(lines, "periods_after") == 1
    assert figure(lines, "bad") == 1


def test_slow_powerup_without_release_fails():
    w = ramped()
    w["reset"] = w["vo"].copy()
    with pytest.raises(waves.WaveError):
        waves.report("slow_powerup", w)


def test_logic_is_read_against_the_supply_as_it_ramps():
    # at V_O = 0.6 V a 0.6 V logic high never passes half of 1.2 V, but does pass half of V_O
    w = converter(n_periods=2)
    for name in ("clk", "lsmon", "act", "done", "hsg"):
        w[name] *= 0.5
    w["vo"][:] = 0.6
    recs = waves.periods(w)
    assert [r["ls_pulses"] for r in recs] == [1, 1]
    assert recs[0]["t_on"] == pytest.approx([1.25e-6], rel=0.01)


@pytest.mark.parametrize("bench", ["cycles", "short_clk"])
def test_one_whole_period_is_too_few(bench):
    with pytest.raises(waves.WaveError):
        waves.report(bench, converter(n_periods=1))

def timed_out(limit_at=None):
    """One cycle whose low side ends at 3.75 us; the maximum on-time's output rises at limit_at."""
    w = converter(n_periods=1)
    w["limit"] = np.zeros_like(w["t"]) if limit_at is None else square(w["t"], limit_at, 1e-6)
    return w


def test_timeout_cycle_ended_by_the_limit_is_good():
    lines = waves.report("timeout", timed_out(limit_at=3.74e-6))
    assert figure(lines, "timed_out") == 1 and figure(lines, "bad") == 0


def test_timeout_cycle_ended_by_the_timer_is_bad():
    # the limit rises after the low side has ended: the timer, not the timeout, ended it
    assert figure(waves.report("timeout", timed_out(limit_at=4.0e-6)), "bad") == 1
    assert figure(waves.report("timeout", timed_out()), "bad") == 1


def test_timeout_cycle_judges_the_turn_off_but_not_the_charge():
    w = timed_out(limit_at=3.74e-6)
    w["ist"] -= 50e-6
    assert figure(waves.report("timeout", w), "bad") == 0
    hs_end = 1e-6 + 1.5e-6 + 1.25e-6 + 0.25e-6
    w["hsg"][(w["t"] >= hs_end - 100e-9) & (w["t"] < hs_end)] = VDD
    assert figure(waves.report("timeout", w), "bad") == 1

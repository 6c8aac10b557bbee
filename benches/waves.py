"""Figures of the converter benches from the waveforms their decks write.

Each deck writes waves.txt (ngspice wrdata: one time column before each vector)
with the vectors in SIGNALS order; `python3 benches/waves.py BENCH` prints the
bench's figures as `name = number`.
"""
import os
import sys

import numpy as np

SIGNALS = ["clk", "lsmon", "act", "hsg", "il", "vo", "ist", "vi", "lx", "done", "imac", "hs_on", "zout", "blank"]
PERIOD = 100e-6


class WaveError(Exception):
    pass


def load(path, names=SIGNALS):
    if not os.path.exists(path):
        raise WaveError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise WaveError(f"unreadable waveform file {path}: {err}") from err
    if data.shape[1] != 2 * len(names) or data.shape[0] < 10:
        raise WaveError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, "
                        f"expected {2 * len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    waves = {name: data[:, 2 * k + 1] for k, name in enumerate(names)}
    waves["t"] = time
    return waves


def crossings(t, x, level, edge):
    """Interpolated times where x crosses level, rising or falling."""
    above = x > level
    if edge == "rise":
        idx = np.where(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        idx = np.where(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(edge)
    frac = (level - x[idx]) / (x[idx + 1] - x[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def integral(t, y, t1, t2):
    """Trapezoidal integral of y from t1 to t2, interpolating the ends."""
    if not (t[0] <= t1 < t2 <= t[-1]):
        raise WaveError(f"window {t1:g} to {t2:g} s outside the run {t[0]:g} to {t[-1]:g} s")
    inside = (t > t1) & (t < t2)
    ts = np.concatenate(([t1], t[inside], [t2]))
    ys = np.concatenate(([np.interp(t1, t, y)], y[inside], [np.interp(t2, t, y)]))
    return float(np.sum(0.5 * (ys[1:] + ys[:-1]) * np.diff(ts)))


def average(t, y, t1, t2):
    return integral(t, y, t1, t2) / (t2 - t1)


def efficiency(w, t1, t2):
    """Energy into storage (net of the controller's draw) over energy from V_I."""
    e_in = integral(w["t"], w["vi"] * w["il"], t1, t2)
    e_out = integral(w["t"], w["vo"] * w["ist"], t1, t2)
    if e_in <= 0:
        raise WaveError(f"no input energy between {t1:g} and {t2:g} s")
    return 100.0 * e_out / e_in, e_in, e_out


def logic_edges(w, name, edge):
    """Edges of a logic signal, read against half of V_O as it is (it ramps in the power-up benches)."""
    return crossings(w["t"], w[name] - w["vo"] / 2, 0.0, edge)


def periods(w):
    """One record per CLK period: its cycles, T_ON, I_P, zero-detect error and charge."""
    t = w["t"]
    level = lambda name, edge: logic_edges(w, name, edge)
    edges = level("clk", "rise")
    if len(edges) == 0:
        raise WaveError("no CLK edge in the run")
    ls_on = level("lsmon", "rise")
    ls_off = level("lsmon", "fall")
    act_end = level("act", "fall")
    hs_on = level("hsg", "fall")
    hs_off = level("hsg", "rise")
    done = level("done", "rise")
    records = []
    for k, start in enumerate(edges):
        end = start + PERIOD
        whole = end <= t[-1] + 1e-9
        end = min(end, t[-1])
        if end - start < 1e-9:
            break
        inside = lambda times: [x for x in times if start <= x < end]
        ons, offs, ends = inside(ls_on), inside(ls_off), inside(act_end)
        window = (t >= start) & (t < end)
        rec = {
            "edge": start,
            "whole": whole,
            "cycles": min(len(ons), len(ends)),
            "ls_pulses": len(ons),
            "ends": len(ends),
            "t_on": [b - a for a, b in zip(ons, offs)],
            "t_phi1": [d - start for d in inside(done)][:1],
            "ip": float(np.max(w["il"][window])),
            "hs_pulses": len(inside(hs_on)),
            "lx_over": float(np.max(w["lx"][window] - w["vo"][window])),
            "lx_min": float(np.min(w["lx"][window])),
            "charge": integral(t, w["ist"], start, end),
        }
        hs = inside(hs_off)
        rec["i_off"] = [float(np.interp(x, t, w["il"])) for x in hs]
        if ends:
            after = (t > ends[0]) & (t < end)
            settled = np.abs(w["lx"][after] - w["vi"][after]) < 0.01
            # last sample of LX still ringing, counted from the cycle's end
            late = np.where(~settled)[0]
            rec["lx_settle"] = float(t[after][late[-1]] - ends[0]) if len(late) else 0.0
            rec["idle_end"] = ends[0]
        records.append(rec)
    return records


ZD_LIMIT = 3e-3
CONDUCTION = 1e-3


DRAW_WINDOW = 1e-6
PRE_DRAW_LIMIT = 5e-6


def max_window_average(t, y, t1, t2, window):
    """Largest average of y over any window-long span inside t1..t2, on a grid of window/4."""
    if t2 - t1 < window:
        raise WaveError(f"span {t1:g} to {t2:g} s is shorter than the {window:g} s window")
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    starts = np.arange(t1, t2 - window, window / 4)
    return float(np.max((np.interp(starts + window, t, cumulative) - np.interp(starts, t, cumulative)) / window))


def peak_current(w, start):
    """Largest inductor current of either sign in the period from start."""
    window = (w["t"] >= start) & (w["t"] < start + PERIOD)
    return float(np.max(np.abs(w["il"][window])))


def whole_cycle(rec):
    """One LS pulse, one HS pulse ending near zero current, one end of the cycle."""
    if rec["ls_pulses"] != 1 or rec["ends"] != 1:
        return False
    return rec["hs_pulses"] == 1 and len(rec["i_off"]) == 1 and abs(rec["i_off"][0]) <= ZD_LIMIT


def bad(rec):
    """A period lacks one whole cycle, or gains no charge."""
    return not whole_cycle(rec) or rec["charge"] <= 0


LX_LIMIT = 0.4
MIN_T_ON = 0.5e-6


def all_turn_offs(w):
    """i_L at every high-side turn-off of the run."""
    return [float(np.interp(x, w["t"], w["il"])) for x in logic_edges(w, "hsg", "rise")]


def pulses(starts, stops):
    """Each start with the first stop after it (nan where none follows)."""
    return [(a, min([b for b in stops if b > a], default=np.nan)) for a in starts]


def one_cycle_after(w, start, put):
    """Exactly one whole cycle after start: one LS pulse of at least 0.5 us, one HS pulse
    ending within 3 mA of zero, one end of act; the cycle's figures are printed."""
    after = lambda name, edge: [x for x in logic_edges(w, name, edge) if x > start]
    ls = pulses(after("lsmon", "rise"), after("lsmon", "fall"))
    hs = pulses(after("hsg", "fall"), after("hsg", "rise"))
    ends = after("act", "fall")
    t_on = [b - a for a, b in ls if np.isfinite(b)]
    i_off = [float(np.interp(b, w["t"], w["il"])) for _, b in hs if np.isfinite(b)]
    for x in t_on:
        put("t_on_us", x * 1e6)
    for x in i_off:
        put("i_off_ma", x * 1e3)
    put("cycle_ends", len(ends))
    return (len(ls) == 1 and len(t_on) == 1 and t_on[0] >= MIN_T_ON and len(hs) == 1
            and len(i_off) == 1 and abs(i_off[0]) <= ZD_LIMIT and len(ends) == 1)


def report(bench, w):
    recs = periods(w)
    whole = [r for r in recs if r["whole"]]
    lines = []
    put = lambda name, value: lines.append(f"{name} = {value:.6g}")
    for k, r in enumerate(recs, 1):
        put(f"p{k}_ls_pulses", r["ls_pulses"])
        put(f"p{k}_cycle_ends", r["ends"])
        for j, x in enumerate(r["t_on"], 1):
            put(f"p{k}_t_on{j}_us", x * 1e6)
        for x in r["t_phi1"]:
            put(f"p{k}_t_phi1_us", x * 1e6)
        put(f"p{k}_ip_ma", r["ip"] * 1e3)
        for x in r["i_off"][:1]:
            put(f"p{k}_i_off_ma", x * 1e3)
        put(f"p{k}_charge_nc", r["charge"] * 1e9)
        put(f"p{k}_hs_pulses", r["hs_pulses"])
        put(f"p{k}_lx_over_v", r["lx_over"])
        put(f"p{k}_lx_min_v", r["lx_min"])
        if "lx_settle" in r:
            put(f"p{k}_lx_settle_us", r["lx_settle"] * 1e6)
    put("vi_mean_mv", 1e3 * average(w["t"], w["vi"], recs[0]["edge"], w["t"][-1]))
    put("lx_over_v", max(r["lx_over"] for r in recs))
    put("lx_min_v", min(r["lx_min"] for r in recs))
    if bench in ("boost", "efficiency"):
        # the first period settles the auto-zero capacitors
        if len(whole) < 2:
            raise WaveError("fewer than two whole periods")
        t1, t2 = whole[1]["edge"], whole[-1]["edge"] + PERIOD
        eta, e_in, e_out = efficiency(w, t1, t2)
        put("e_in_nj", e_in * 1e9)
        put("e_out_nj", e_out * 1e9)
        put("eta_pct", eta)
        put("ip_ma", whole[1]["ip"] * 1e3)
        put("bad_periods", sum(bad(r) for r in whole))
    elif bench in ("cycles", "short_clk"):
        if len(whole) < 2:
            raise WaveError("fewer than two whole periods")
        put("bad_periods", sum(bad(r) for r in whole))
    elif bench == "powerup":
        edge = recs[0]["edge"]
        before = w["t"] < edge
        peak = float(np.max(np.abs(w["il"][before])))
        put("pre_edge_peak_ma", peak * 1e3)
        put("pre_edge_charge_nc", 1e9 * integral(w["t"], w["ist"], w["t"][0], edge))
        # act once the bench's hold of the latch states has let go (5 ns): the t = 0 sample is
        # the first solve under uic, not the state
        put("act_at_start_v", float(np.interp(10e-9, w["t"], w["act"])))
        # the upset state ends on its own: act low at the edge, or its first fall after it
        act_high = float(np.interp(edge, w["t"], w["act"] - w["vo"] / 2)) > 0
        falls = [x for x in logic_edges(w, "act", "fall") if x >= edge]
        if act_high and not falls:
            put("upset_end_us", -1.0)
            broken = True
        else:
            start = falls[0] if act_high else edge
            put("upset_end_us", (start - edge) * 1e6 if act_high else 0.0)
            broken = not one_cycle_after(w, start, put)
        offs = all_turn_offs(w)
        put("worst_i_off_ma", 1e3 * max(offs, key=abs) if offs else 0.0)
        lx_over = float(np.max(w["lx"] - w["vo"]))
        put("run_lx_over_v", lx_over)
        harmful = any(abs(x) > ZD_LIMIT for x in offs) or lx_over > LX_LIMIT
        put("bad_after_edge", int(broken or harmful))
        put("bad", int(broken or harmful or peak > CONDUCTION))
    elif bench == "zero_detect":
        if not recs[0]["i_off"]:
            raise WaveError("the high side never turned off")
        put("i_off_ma", recs[0]["i_off"][0] * 1e3)
        # ZD recovery: plate on LX to the first 'not zero'; blanking: plate on LX to zd read
        plate = logic_edges(w, "hs_on", "rise")
        recovered = logic_edges(w, "zout", "rise")
        read = logic_edges(w, "blank", "rise")
        start = [x for x in plate if x > recs[0]["edge"]]
        if not start:
            raise WaveError("the ZD plate never moved to LX")
        after = lambda times: [x - start[0] for x in times if x >= start[0]]
        if not after(recovered) or not after(read):
            raise WaveError("no ZD recovery or no end of blanking after the plate moved")
        put("zd_recovery_ns", after(recovered)[0] * 1e9)
        put("blanking_ns", after(read)[0] * 1e9)
    elif bench == "second_edge":
        edges = logic_edges(w, "clk", "rise")
        if len(edges) != 2:
            raise WaveError(f"{len(edges)} CLK edges, expected two")
        second = edges[1]
        # the held request starts its cycle after the interrupted cycle ends
        ends = [x for x in logic_edges(w, "act", "fall") if x > second]
        put("first_end_us", (ends[0] - edges[0]) * 1e6 if ends else -1.0)
        offs = all_turn_offs(w)
        put("worst_i_off_ma", 1e3 * max(offs, key=abs) if offs else 0.0)
        # every low side of the run whole: no runt
        ons = logic_edges(w, "lsmon", "rise")
        t_ls = [b - a for a, b in pulses(ons, logic_edges(w, "lsmon", "fall"))]
        put("shortest_t_on_us", 1e6 * min(t_ls) if t_ls else -1.0)
        whole = (bool(ends) and one_cycle_after(w, ends[0], put) and len(ons) == 2
                 and all(np.isfinite(x) and x >= MIN_T_ON for x in t_ls))
        harmful = any(abs(x) > ZD_LIMIT for x in offs) or recs[0]["lx_over"] > LX_LIMIT
        put("bad", int(not whole or harmful))
    elif bench in ("idle_vi0", "net_10mv"):
        # low V_I: the draw over whole periods, and no period that conducts at a loss
        if len(whole) < 2:
            raise WaveError("fewer than two whole periods")
        put("i_ua", 1e6 * average(w["t"], w["imac"], whole[0]["edge"], whole[-1]["edge"] + PERIOD))
        conducting = [r for r in whole if peak_current(w, r["edge"]) > CONDUCTION]
        put("conducting_periods", len(conducting))
        put("bad_periods", sum(r["charge"] < 0 for r in conducting))
    elif bench == "slow_powerup":
        # the macro's own reset release splits the ramp: nothing before it, whole cycles after
        released = logic_edges(w, "reset", "fall")
        if len(released) == 0:
            raise WaveError("the reset never released")
        release = released[-1]
        before = w["t"] < release
        put("release_us", release * 1e6)
        put("threshold_v", float(np.interp(release, w["t"], w["vo"])))
        peak = float(np.max(np.abs(w["il"][before])))
        draw = max_window_average(w["t"], w["imac"], w["t"][0], release, DRAW_WINDOW)
        put("pre_peak_ma", 1e3 * peak)
        put("pre_draw_ua", 1e6 * draw)
        after = [r for r in whole if r["edge"] > release]
        put("periods_after", len(after))
        put("bad_after", sum(bad(r) for r in after))
        broken = len(after) < 2 or any(bad(r) for r in after) or peak > CONDUCTION or draw > PRE_DRAW_LIMIT
        put("bad", int(broken))
    elif bench == "timeout":
        # one cycle whose low side the maximum on-time ends, closed by the high side and zero detection
        r = recs[0]
        limits = [x for x in logic_edges(w, "limit", "rise") if x >= r["edge"]]
        ls_end = [x for x in logic_edges(w, "lsmon", "fall") if x >= r["edge"]]
        timed_out = bool(limits and ls_end and limits[0] <= ls_end[0])
        put("timed_out", int(timed_out))
        # the net charge is printed (p1_charge_nc), not judged: near the V_I check's threshold a cycle
        # may cost more than it brings
        put("bad", int(not whole_cycle(r) or not timed_out))
    elif bench == "brownout":
        # one cycle at a fixed V_O just above the level reset's falling trip: the reset stays
        # released, one LS pulse, the high side off within ZD_LIMIT, LX at most 0.4 V over V_O
        # the reset's internal nodes start from estimated .ic values: it is judged from 0.5 us
        # before the CLK edge, after they settle
        r = recs[0]
        judged = w["t"] >= r["edge"] - 0.5e-6
        held = bool(np.any(w["reset"][judged] > w["vo"][judged] / 2))
        put("reset_held", int(held))
        put("ls_pulses", r["ls_pulses"])
        if r["i_off"]:
            put("i_off_ma", r["i_off"][0] * 1e3)
        put("bad", int(held or not whole_cycle(r) or r["lx_over"] > LX_LIMIT))
    elif bench == "idle":
        r = recs[0]
        if not r["whole"]:
            raise WaveError("the run ends before the next edge")
        if "idle_end" not in r:
            raise WaveError("the cycle never ended")
        put("i_ua", 1e6 * average(w["t"], w["imac"], r["idle_end"], r["edge"] + PERIOD))
        put("i_late_ua", 1e6 * average(w["t"], w["imac"], r["edge"] + 80e-6, r["edge"] + PERIOD))
    else:
        raise WaveError(f"unknown bench {bench}")
    return lines


# benches that write one more vector after SIGNALS
EXTRA_SIGNALS = {"slow_powerup": ["reset"], "timeout": ["limit"], "brownout": ["reset"]}


def main(argv):
    bench = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        names = SIGNALS + EXTRA_SIGNALS.get(bench, [])
        lines = report(bench, load(os.path.join(folder, "waves.txt"), names))
    except WaveError as err:
        print(f"waves: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

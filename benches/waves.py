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


def bad(rec):
    """A period lacks one whole cycle: one LS pulse, one HS pulse ending near zero current, one end, charge gained."""
    if rec["ls_pulses"] != 1 or rec["ends"] != 1 or rec["charge"] <= 0:
        return True
    return rec["hs_pulses"] != 1 or len(rec["i_off"]) != 1 or abs(rec["i_off"][0]) > ZD_LIMIT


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
        before = w["t"] < recs[0]["edge"]
        peak = float(np.max(np.abs(w["il"][before])))
        put("pre_edge_peak_ma", peak * 1e3)
        put("pre_edge_charge_nc", 1e9 * integral(w["t"], w["ist"], w["t"][0], recs[0]["edge"]))
        put("act_at_start_v", float(w["act"][0]))
        first = recs[0]
        cycle_broken = first["ls_pulses"] != 1 or first["ends"] != 1
        put("bad_after_edge", int(cycle_broken))
        put("bad", int(cycle_broken or peak > 1e-3))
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
        after = lambda edge, name: [x for x in logic_edges(w, name, edge) if x > second]
        # a pulse counts from its start after the second edge to its first end: the cut one does not
        pulses = lambda starts, stops: [(a, min([b for b in stops if b > a], default=np.nan)) for a in starts]
        ls = pulses(after("rise", "lsmon"), after("fall", "lsmon"))
        hs = pulses(after("fall", "hsg"), after("rise", "hsg"))
        ends = after("fall", "act")
        t_on = [b - a for a, b in ls if np.isfinite(b)]
        i_off = [float(np.interp(b, w["t"], w["il"])) for _, b in hs if np.isfinite(b)]
        for x in t_on:
            put("t_on_us", x * 1e6)
        for x in i_off:
            put("i_off_ma", x * 1e3)
        # one whole cycle after the second edge: no runt, zero detection ends it
        whole = (len(ls) == 1 and len(t_on) == 1 and t_on[0] >= 0.5e-6 and len(hs) == 1
                 and len(i_off) == 1 and abs(i_off[0]) <= ZD_LIMIT and len(ends) == 1)
        put("bad", int(not whole))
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


def main(argv):
    bench = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        names = SIGNALS + ["reset"] if bench == "slow_powerup" else SIGNALS
        lines = report(bench, load(os.path.join(folder, "waves.txt"), names))
    except WaveError as err:
        print(f"waves: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

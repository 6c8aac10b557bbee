"""Figures of benches/vo_reset_ramp.sp from the waveforms it writes (ramp.txt).

Prints the level reset's rising and falling trips, its draw from V_O (also the largest 1 us
average on each half of the slow ramp, which holds the trips, and that of its load), and
whether it held the reset while V_REF was late or absent, as `name = number`.
"""
import os
import sys

import numpy as np

NAMES = ["vo_a", "reset_a", "i_a", "vo_b", "reset_b", "vref_b", "vo_c", "reset_c", "vo_d", "reset_d", "i_load_a", "i_b"]
T_STEP = 20e-6
T_RAMP = 2e-3
T_HOLD = 0.3e-3
T_LATE = T_RAMP + 0.2e-3


def load(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(NAMES) or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: {data.shape} values, expected {2 * len(NAMES)} finite columns")
    w = {name: data[:, 2 * k + 1] for k, name in enumerate(NAMES)}
    w["t"] = data[:, 0]
    return w


def edges(t, x, edge):
    """Times where x crosses 0 in the given direction, interpolated."""
    s = np.sign(x)
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if edge == "rise" else np.where((s[:-1] >= 0) & (s[1:] < 0))[0]
    return [t[i] + (t[i + 1] - t[i]) * (-x[i]) / (x[i + 1] - x[i]) for i in idx]


def window_max(t, i, lo, hi, width=1e-6, step=10e-9):
    """Largest average of i over a window of the given width that lies in [lo, hi]: the
    charge (trapezoids on the simulator's own points) over the width, on a 10 ns grid."""
    q = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
    starts = np.arange(lo, hi - width + step / 2, step)
    if len(starts) == 0:
        raise ValueError(f"no {width} s window in [{lo}, {hi}]")
    avg = (np.interp(starts + width, t, q) - np.interp(starts, t, q)) / width
    k = int(np.argmax(avg))
    return float(avg[k]), float(starts[k])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        w = load(os.path.join(folder, "ramp.txt"))
    except (OSError, ValueError) as err:
        print(f"vo_reset_ramp: {err}", file=sys.stderr)
        return 1
    t = w["t"]
    out = []
    put = lambda name, value: out.append(f"{name} = {value:.6g}")
    # reset is a logic level at V_O: read it against half of V_O, only where V_O is above 0.3 V
    high = lambda case: w[f"reset_{case}"] - w[f"vo_{case}"] / 2
    peak_time = T_RAMP + T_HOLD / 2
    up, down = t < peak_time, t >= peak_time
    falls = [x for x in edges(t, high("a"), "fall") if x < peak_time and np.interp(x, t, w["vo_a"]) > 0.3]
    rises = [x for x in edges(t, high("a"), "rise") if x >= peak_time and np.interp(x, t, w["vo_a"]) > 0.3]
    if not falls or not rises:
        print(f"vo_reset_ramp: {len(falls)} releases on the way up, {len(rises)} resets on the way down",
              file=sys.stderr)
        return 1
    rise_trip = float(np.interp(falls[-1], t, w["vo_a"]))
    fall_trip = float(np.interp(rises[0], t, w["vo_a"]))
    put("rise_trip_v", rise_trip)
    put("fall_trip_v", fall_trip)
    put("hysteresis_v", rise_trip - fall_trip)
    put("releases_up", len(falls))
    put("resets_down", len(rises))
    put("i_peak_na", 1e9 * float(np.max(np.abs(w["i_a"]))))
    hold = (t > T_RAMP + T_HOLD * 0.5) & (t < T_RAMP + T_HOLD)
    put("i_static_na", 1e9 * float(np.mean(np.abs(w["i_a"][hold]))))
    # draw from V_O (the signed current into the cell or the load) averaged over any 1 us, on
    # the way up (0 to the ramp's top, the release inside) and on the way down (the ramp's
    # top to 0, the falling trip inside): the macro's power-up draw limit is such an average
    for half, (lo, hi) in (("up", (0.0, T_RAMP)), ("down", (T_RAMP + T_HOLD, 2 * T_RAMP + T_HOLD))):
        for who, col in (("cell", "i_a"), ("load", "i_load_a")):
            avg, at = window_max(t, w[col], lo, hi)
            put(f"i_win_{half}_{who}_ua", 1e6 * avg)
            if who == "cell":
                put(f"i_win_{half}_vo_v", float(np.interp(at + 0.5e-6, t, w["vo_a"])))
    # case b: V_O up, V_REF late: reset held until V_REF rises, then released
    held = (t > T_RAMP * 0.5) & (t < T_LATE)
    held_b = bool(np.all(high("b")[held & (w["vo_b"] > 0.5)] > 0))
    rel_b = [x for x in edges(t, high("b"), "fall") if x > T_LATE]
    released_b = bool(rel_b) and high("b")[-1] < 0
    if rel_b:
        put("vref_min_v", float(np.interp(rel_b[0], t, w["vref_b"])))
    put("late_vref_bad", int(not (held_b and released_b)))
    # the cell's largest 1 us average draw while V_O is held and V_REF comes late (its minimum
    # detector and the release then follow the slow V_REF)
    put("i_win_late_vref_ua", 1e6 * window_max(t, w["i_b"], T_RAMP, t[-1])[0])
    # case c: V_REF absent: reset held from V_O 0.5 V to the end
    held_c = bool(np.all(high("c")[w["vo_c"] > 0.5] > 0))
    put("no_vref_bad", int(not held_c))
    # case d: V_O steps to vdd at T_STEP from zero internal nodes: released within 1 us
    rel_d = [x for x in edges(t, high("d"), "fall") if x > T_STEP and np.interp(x, t, w["vo_d"]) > 0.3]
    if rel_d:
        put("step_release_us", 1e6 * (rel_d[-1] - T_STEP))
    put("step_bad", int(not rel_d or rel_d[-1] - T_STEP > 1e-6 or bool(np.any(high("d")[t > rel_d[-1]] > 0))))
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())

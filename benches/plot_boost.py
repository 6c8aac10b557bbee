"""Plots i_L and the cycle phases of one boost bench run to a small PNG."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import waves  # noqa: E402


def main(source, target):
    w = waves.load(source)
    first = waves.periods(w)[0]
    start = first["edge"] - 0.2e-6
    stop = first.get("idle_end", start + 6e-6) + 0.5e-6
    window = (w["t"] >= start) & (w["t"] <= stop)
    t = (w["t"][window] - first["edge"]) * 1e6

    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    top.plot(t, w["il"][window] * 1e3, color="black")
    top.set_ylabel("i_L (mA)")
    top.grid(alpha=0.3)
    for k, (name, label) in enumerate([("act", "act"), ("done", "phi1 over"), ("lsmon", "LS on"), ("hsg", "HS gate")]):
        bottom.plot(t, w[name][window] / 1.2 + 1.3 * k, label=label)
    bottom.set_yticks([0.5 + 1.3 * k for k in range(4)], ["act", "done", "LSMON", "HS gate"])
    bottom.set_xlabel("time after the CLK edge (us)")
    fig.suptitle("boost_ctl at tt, V_I 200 mV, code 32 (boost bench, timer core extracted)", fontsize=9)
    fig.tight_layout()
    fig.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

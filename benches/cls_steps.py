"""Step figures of C_LS over the code from the capacitances benches/cls_steps.sp writes."""
import os
import sys

import numpy as np

CODES = 64
STEP_LIMIT = 0.01


class StepError(Exception):
    pass


def load(path):
    """Capacitance at codes 0 to 63 from ngspice wrdata (index column, value column)."""
    if not os.path.exists(path):
        raise StepError(f"no capacitance file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise StepError(f"unreadable capacitance file {path}: {err}") from err
    if data.shape != (CODES, 2):
        raise StepError(f"{path}: shape {data.shape}, expected {CODES} rows of 2 columns")
    capacitance = data[:, 1]
    if not np.all(np.isfinite(capacitance)) or np.any(capacitance <= 0):
        raise StepError(f"{path}: capacitances that are not finite and positive")
    return capacitance


def figures(capacitance):
    """Bad steps (not positive or not under 1% of C(31)), smallest and largest step, C(0) and C(63)."""
    steps = np.diff(capacitance)
    limit = STEP_LIMIT * capacitance[31]
    bad = int(np.sum((steps <= 0) | (steps >= limit)))
    return {
        "bad_steps": bad,
        "step_min_ff": float(steps.min()) * 1e15,
        "step_max_ff": float(steps.max()) * 1e15,
        "step_limit_ff": limit * 1e15,
        "c0_pf": float(capacitance[0]) * 1e12,
        "c63_pf": float(capacitance[63]) * 1e12,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(load(os.path.join(folder, "capacitance.txt")))
    except StepError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

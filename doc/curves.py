"""The datasheet's model curves, with the transistor points of a signoff run.

Usage: python3 doc/curves.py MODEL_RUN VALUES_CSV OUT_DIR
MODEL_RUN is the --out folder of `signoff sim signoff/boost.toml model` at tt, ss_cold and ff_hot;
VALUES_CSV is spec/values.csv of a whole `signoff run signoff/boost.toml`. It writes efficiency.png,
ip_vi.png and ip_corners.png into OUT_DIR and prints the efficiency table of the datasheet.
"""
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
UNTRIMMED_CODE = 32
TABLE_VI = [0.02, 0.05, 0.1, 0.2, 0.3]


class CurveError(Exception):
    pass


def read_sweep(path):
    """Rows of code, V_I, T_ON, I_P, i_off, eta and E_in from the model bench's sweep.txt."""
    if not path.exists():
        raise CurveError(f"no sweep {path}: run `make curves`")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 7:
            raise CurveError(f"{path}:{number}: {len(fields)} fields, expected 7")
        code, *rest = fields
        rows.append((int(code), *map(float, rest)))
    if not rows:
        raise CurveError(f"{path}: no points")
    return rows


def read_figure(path, name):
    found = re.search(rf"(?m)^{name} = ([-+0-9.eE]+)$", path.read_text()) if path.exists() else None
    if not found:
        raise CurveError(f"{path}: no {name}")
    return float(found[1])


def read_values(path):
    """Transistor figures of a whole signoff run: {row: {corner: [values]}}."""
    if not Path(path).exists():
        raise CurveError(f"no {path}: run `make signoff` first")
    table = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            table.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    for row in ("eta_100mv", "boost", "ip_trimmed"):
        for corner in CORNERS:
            if not table.get(row, {}).get(corner):
                raise CurveError(f"{path}: no {row} at {corner}")
    return table


def curve(rows, code):
    points = sorted((row[1], row) for row in rows if row[0] == code)
    if not points:
        raise CurveError(f"no points at code {code}")
    return [vi for vi, _ in points], [row for _, row in points]


def main(model_run, values_csv, out_dir):
    model_run, out_dir = Path(model_run), Path(out_dir)
    folders = {corner: model_run / "spec/model" / corner for corner in CORNERS}
    sweeps = {corner: read_sweep(folders[corner] / "sweep.txt") for corner in CORNERS}
    trimmed = {corner: int(read_figure(folders[corner] / "command.log", "model_trim_code")) for corner in CORNERS}
    model_ip = {corner: read_figure(folders[corner] / "command.log", "model_trim_ip_ma") for corner in CORNERS}
    values = read_values(values_csv)

    # efficiency at the untrimmed code, with the transistor points
    fig, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        vi, rows = curve(sweeps[corner], UNTRIMMED_CODE)
        axes.plot([v * 1e3 for v in vi], [row[5] for row in rows], color=COLOURS[corner], label=f"model, {corner}")
        axes.plot([100, 200], [values["eta_100mv"][corner][0], values["boost"][corner][0]], "o",
                  color=COLOURS[corner], label=f"transistors, {corner}")
    axes.axhline(65, color="grey", linestyle=":", linewidth=1)
    axes.axhline(55, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel("V_I (mV)")
    axes.set_ylabel("efficiency (%)")
    axes.set_ylim(0, 100)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    fig.suptitle("Efficiency at code 32, 10 kHz, net of the controller's draw", fontsize=9)
    fig.tight_layout()
    fig.savefig(out_dir / "efficiency.png")

    # trimmed I_P against V_I
    fig, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        vi, rows = curve(sweeps[corner], trimmed[corner])
        axes.plot([v * 1e3 for v in vi], [row[3] for row in rows], color=COLOURS[corner],
                  label=f"{corner}, code {trimmed[corner]}")
    axes.axhspan(22.5, 27.5, color="green", alpha=0.08)
    axes.set_xlabel("V_I (mV)")
    axes.set_ylabel("I_P (mA)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    fig.suptitle("Trimmed peak current against V_I (model, the model's own trim at 200 mV)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out_dir / "ip_vi.png")

    # trimmed I_P at each corner
    fig, axes = plt.subplots(figsize=(6, 3), dpi=100)
    positions = range(len(CORNERS))
    axes.plot(positions, [values["ip_trimmed"][corner][0] for corner in CORNERS], "o", color="black",
              label="transistors (trim bench)")
    axes.plot(positions, [model_ip[corner] for corner in CORNERS], "x", color="tab:orange", label="model")
    axes.axhline(22.5, color="grey", linestyle="--", linewidth=1)
    axes.axhline(27.5, color="grey", linestyle="--", linewidth=1)
    axes.set_xticks(list(positions), CORNERS)
    axes.set_ylabel("I_P at 200 mV (mA)")
    axes.set_ylim(20, 30)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    fig.suptitle("Trimmed peak current at each corner", fontsize=9)
    fig.tight_layout()
    fig.savefig(out_dir / "ip_corners.png")

    print("| V_I (mV) | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for target in TABLE_VI:
        cells = []
        for corner in CORNERS:
            vi, rows = curve(sweeps[corner], UNTRIMMED_CODE)
            match = [row for v, row in zip(vi, rows) if abs(v - target) < 1e-6]
            if not match:
                raise CurveError(f"{corner}: no model point at {target * 1e3:g} mV")
            cells.append(f"{match[0][5]:.1f}")
        print(f"| {target * 1e3:g} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    try:
        main(*sys.argv[1:])
    except CurveError as err:
        sys.exit(f"curves: {err}")

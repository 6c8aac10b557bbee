"""Prints the README's results table from a signoff run's spec/values.csv.

Usage: python3 doc/results_table.py build/signoff/boost/spec/values.csv "RUN NAME"
Each cell is the row's worst value at that corner over its V_I points or samples.
"""
import csv
import sys

CORNERS = ["tt", "ss_cold", "ff_hot"]


def worst(values, low, high):
    """The value nearest to failing its limit."""
    def margin(value):
        return min(value - low if low is not None else float("inf"), high - value if high is not None else float("inf"))
    return min(values, key=margin)


def main(path, run, limits_path="signoff/boost.limits.toml"):
    import tomllib

    limits = {}
    for config in (limits_path, "signoff/boost.toml"):
        with open(config, "rb") as handle:
            limits.update({row["name"]: row for row in tomllib.load(handle).get("spec", [])})
    table = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",")
            table.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
            table[record["row"]]["netlist"] = record["netlist"]
    print(f"Figures from {run}; every figure is from the schematic unless the last column says otherwise.")
    print()
    print("| row | limit | unit | " + " | ".join(CORNERS) + " | from |")
    print("|---|---|---|" + "---|" * len(CORNERS) + "---|")
    for name, row in limits.items():
        low, high = row.get("min"), row.get("max")
        limit = " to ".join(str(x) for x in (low, high) if x is not None)
        limit = (">= " if high is None else "<= " if low is None else "") + limit
        if row.get("stretch"):
            limit += " (stretch)"
        found = table.get(name, {})
        cells = []
        for corner in CORNERS:
            values = found.get(corner)
            if not values:
                cells.append("not run")
            elif row.get("samples"):
                # signoff writes the statistic's two ends for a row with samples
                # a row without a statistic holds every sample: its worst sample stands
                if "statistic" in row:
                    cells.append(f"{min(values):.3g} to {max(values):.3g} ({row['statistic']}, {row['samples']} samples)")
                else:
                    cells.append(f"{worst(values, low, high):.4g} (worst of {row['samples']} samples)")
            else:
                cells.append(f"{worst(values, low, high):.4g}")
        source = found.get("netlist", "no figure") if found else "no figure"
        print(f"| {name} | {limit} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {source} |")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

"""Prints the README's run-time table from the build folder of a whole signoff run.

Usage: python3 doc/run_times.py LABEL=build/signoff [LABEL=FOLDER ...], one pair of columns a run.
signoff writes each tool's command line beside its log (LOG.cmd) as the tool starts, and the tool
writes its log until it ends, so a run's minutes are the log's last write less the command file's.
Every ngspice run is one thread, so on a machine with a core free for each run these are CPU-minutes.
"""
import sys
from pathlib import Path


class TimeError(Exception):
    pass


def group(path):
    """(configuration, bench or cell check, run folder) of a log under the build folder."""
    parts = path.parts
    if len(parts) < 3:
        raise TimeError(f"{path}: not under a configuration's folder")
    config, kind = parts[0], parts[1]
    if kind == "spec" and len(parts) >= 5:
        return config, parts[2], "/".join(parts[2:4])
    if kind == "cells" and len(parts) >= 4:
        return config, f"{parts[2]} extraction and LVS", parts[2]
    if kind == "faults" and len(parts) >= 4:
        return config, f"fault {parts[2]}", "/".join(parts[2:-1])
    return config, "/".join(parts[1:-1]) or kind, "/".join(parts[1:-1])


def minutes_by_bench(top):
    top = Path(top)
    commands = sorted(top.rglob("*.log.cmd"))
    if not commands:
        raise TimeError(f"no tool logs under {top}")
    table = {}
    for command in commands:
        log = command.with_suffix("")
        if not log.exists():
            raise TimeError(f"{command} has no log beside it: the run never wrote one")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise TimeError(f"{log} is older than its command file")
        relative = command.relative_to(top)
        # a fault's own signoff run, whose tools' logs lie in its run folder and are counted there
        if len(relative.parts) == 4 and relative.parts[1] == "faults" and relative.name == "run.log.cmd":
            continue
        config, bench, run = group(relative)
        entry = table.setdefault((config, bench), {"runs": set(), "minutes": 0.0})
        entry["runs"].add(run)
        entry["minutes"] += seconds / 60
    return table


def main(arguments):
    """Each argument is LABEL=FOLDER; the table has a runs and a minutes column for each."""
    runs = []
    for argument in arguments:
        label, separator, folder = argument.partition("=")
        if not separator or not label or not folder:
            raise TimeError(f"{argument}: expected LABEL=FOLDER")
        runs.append((label, minutes_by_bench(folder)))
    keys = {key for _, table in runs for key in table}
    last = runs[-1][1]
    order = sorted(keys, key=lambda key: (key[0] != "boost", key[0], -last.get(key, {"minutes": 0.0})["minutes"]))
    print("| configuration | bench | " + " | ".join(f"runs, {label} | minutes, {label}" for label, _ in runs) + " |")
    print("|---|---|" + "---|---|" * len(runs))
    for config, bench in order:
        cells = []
        for _, table in runs:
            entry = table.get((config, bench))
            cells += [str(len(entry["runs"])), f"{entry['minutes']:.1f}"] if entry else ["-", "-"]
        print(f"| {config} | {bench} | " + " | ".join(cells) + " |")
    totals = []
    for _, table in runs:
        totals += [str(sum(len(entry["runs"]) for entry in table.values())),
                   f"{sum(entry['minutes'] for entry in table.values()):.1f}"]
    print("| all | | " + " | ".join(totals) + " |")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: python3 doc/run_times.py LABEL=BUILD/signoff [LABEL=BUILD/signoff ...]")
    try:
        main(sys.argv[1:])
    except TimeError as err:
        sys.exit(f"run_times: {err}")

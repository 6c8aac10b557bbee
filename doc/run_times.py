"""Prints the README's run-time table from the build folder of a whole signoff run.

Usage: python3 doc/run_times.py build/signoff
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
        config, bench, run = group(command.relative_to(top))
        entry = table.setdefault((config, bench), {"runs": set(), "minutes": 0.0})
        entry["runs"].add(run)
        entry["minutes"] += seconds / 60
    return table


def main(top):
    table = minutes_by_bench(top)
    print("| configuration | bench | runs | minutes |")
    print("|---|---|---|---|")
    for (config, bench), entry in sorted(table.items(), key=lambda item: (item[0][0] != "boost", item[0][0],
                                                                         -item[1]["minutes"])):
        print(f"| {config} | {bench} | {len(entry['runs'])} | {entry['minutes']:.1f} |")
    total = sum(entry["minutes"] for entry in table.values())
    print(f"| all | | {sum(len(entry['runs']) for entry in table.values())} | {total:.1f} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 doc/run_times.py BUILD/signoff")
    try:
        main(sys.argv[1])
    except TimeError as err:
        sys.exit(f"run_times: {err}")

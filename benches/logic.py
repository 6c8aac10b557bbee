#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/trim_ctl.sv"
MODEL = ROOT / "model/boost_cycle.sv"
BENCH = ROOT / "benches/trim_ctl_bench.sv"
RESET = ROOT / "benches/trim_ctl_reset.sv"

# Every check each bench makes when it runs to its end; fewer means a part of it did not run
BENCH_CHECKS = 190
RESET_CHECKS = 6


class LogicError(Exception):
    pass


# output parsing

def figures(text, names):
    """Each name's one 'name = integer' line; a missing, repeated or unparsed line fails."""
    found = {}
    for line in text.splitlines():
        head = re.match(r"\s*(\w+)\s*=", line)
        if not head or head[1] not in names:
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if not match:
            raise LogicError(f"unparsed line: {line!r}")
        if match[1] in found:
            raise LogicError(f"{match[1]} printed twice")
        found[match[1]] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"no line for {', '.join(missing)}")
    return found


def counted_figures(text, what, figure, prefix, checks):
    """FIGURE and checks of one bench; its lines starting with PREFIX must number FIGURE."""
    found = figures(text, (figure, "checks"))
    listed = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(listed) != found[figure]:
        raise LogicError(f"the {what} prints {figure} = {found[figure]} and {len(listed)} {prefix.strip()} lines")
    if found["checks"] != checks:
        raise LogicError(f"the {what} made {found['checks']} checks, not {checks}")
    return found


def bench_figures(text):
    """fails and checks of the self-checking bench."""
    return counted_figures(text, "bench", "fails", "FAIL ", BENCH_CHECKS)


def reset_figures(text):
    """x_outputs and checks of the reset test."""
    return counted_figures(text, "reset test", "x_outputs", "UNKNOWN ", RESET_CHECKS)


# runs

def run(command, folder, name):
    """Runs command in folder with its output in folder/NAME.log; a non-zero exit fails."""
    started = time.monotonic()
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    seconds = time.monotonic() - started
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise LogicError(f"{name} exited with {done.returncode}: see {folder / name}.log\n{output.strip()[-2000:]}")
    return done.stdout, seconds


def bench(folder):
    objects = folder / "bench_obj"
    build_command = ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "--build-jobs", "2",
                     "--top-module", "trim_ctl_bench", "-Mdir", str(objects), "-o", "trim_ctl_bench",
                     str(MODEL), str(RTL), str(BENCH)]
    run(build_command, folder, "bench_build")
    output, seconds = run([str(objects / "trim_ctl_bench")], folder, "bench")
    if "$finish" not in output:
        raise LogicError(f"the bench did not reach $finish: see {folder / 'bench.log'}")
    return bench_figures(output), seconds


def reset_test(folder):
    image = folder / "trim_ctl_reset.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(RESET)], folder, "reset_build")
    output, seconds = run(["vvp", "-n", str(image)], folder, "reset")
    if "$finish called" not in output:
        raise LogicError(f"the reset test did not reach $finish: see {folder / 'reset.log'}")
    return reset_figures(output), seconds


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("verilator", "iverilog", "vvp"):
            if not shutil.which(tool):
                raise LogicError(f"{tool} is not on PATH")
        for source in (RTL, MODEL, BENCH, RESET):
            if not source.exists():
                raise LogicError(f"missing {source}")
        bench_found, bench_seconds = bench(folder)
        reset_found, reset_seconds = reset_test(folder)
    except LogicError as err:
        print(f"logic: {err}", file=sys.stderr)
        sys.exit(1)
    print(f"fails = {bench_found['fails']}")
    print(f"x_outputs = {reset_found['x_outputs']}")
    print(f"checks_bench = {bench_found['checks']}")
    print(f"checks_reset = {reset_found['checks']}")
    print(f"bench_seconds = {bench_seconds:.2f}")
    print(f"reset_seconds = {reset_seconds:.2f}")


if __name__ == "__main__":
    main()

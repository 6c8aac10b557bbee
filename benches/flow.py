#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "trim_ctl.sdc"
DESIGN = "trim_ctl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATE_EARLY = 0.95
DERATE_LATE = 1.05


class FlowError(Exception):
    pass


# report parsing

def parse_slack_sections(text):
    # each '== CHECK CORNER' section holds a 'report_checks -format slack_only' table, one line a path group
    sections = {}
    current = None
    for line in text.splitlines():
        if line.startswith("== "):
            current = tuple(line[3:].split())
            if len(current) != 2 or current[0] not in CHECKS or current[1] not in CORNERS:
                current = None
            elif current in sections:
                raise FlowError(f"section {current} appears twice")
            else:
                sections[current] = []
            continue
        if current is None:
            continue
        stripped = line.strip()
        if not stripped or stripped.startswith("Group") or set(stripped) == {"-"}:
            continue
        if stripped.startswith("No paths found"):
            continue
        words = stripped.rsplit(None, 1)
        if len(words) != 2:
            raise FlowError(f"unparsed line in {current}: {line!r}")
        try:
            sections[current].append(float(words[1]))
        except ValueError:
            raise FlowError(f"unparsed slack in {current}: {line!r}") from None
    slacks = {}
    for check in CHECKS:
        for corner in CORNERS:
            values = sections.get((check, corner))
            if not values:
                raise FlowError(f"no {check} slack found for corner {corner}")
            slacks[(check, corner)] = min(values)
    return slacks


def worst(values):
    values = list(values)
    if not values:
        raise FlowError("no value to pick a worst from")
    return min(values)


def parse_route_violations(log_text):
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", log_text)
    if not counts:
        raise FlowError("the route log has no 'Number of violations' line")
    return int(counts[-1])


def count_drc_report(report_text):
    # the report is empty when the route is clean
    return len(re.findall(r"^\s*violation type:", report_text, flags=re.MULTILINE))


def parse_design(text):
    found = re.findall(r"^design core_area_um2 (\S+) cells (\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowError("the timing session printed no single 'design' line")
    try:
        area, cells = float(found[0][0]), int(found[0][1])
    except ValueError:
        raise FlowError(f"unparsed design line: {found[0]}") from None
    if area <= 0 or cells <= 0:
        raise FlowError(f"design line gives no design: area {area}, cells {cells}")
    return area, cells


def check_setup_clean(text):
    # check_setup prints nothing when every endpoint is constrained
    match = re.search(r"^== check_setup\s*$(.*?)^== check_setup end\s*$", text, flags=re.MULTILINE | re.DOTALL)
    if not match:
        raise FlowError("the timing session printed no check_setup section")
    problems = [line for line in match.group(1).splitlines() if line.strip()]
    if problems:
        raise FlowError("check_setup: " + "; ".join(problems[:5]))


# flow run

def run_folder():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    base = Path(signoff_dir) / "flow_run" if signoff_dir else ROOT / "build" / "flow" / "run"
    if base.exists():
        shutil.rmtree(base)
    base.mkdir(parents=True)
    return base


def make_command(flow_home, work, cores, *targets):
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={cores}", *targets]


def run_logged(command, cwd, env, log_path, what):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{what} failed (exit {result.returncode}, log {log_path}):\n" + "\n".join(tail))
    return log_path.read_text(errors="replace")


def make_variable(flow_home, work, cores, env, name):
    output = subprocess.run(make_command(flow_home, work, cores, f"print-{name}"), cwd=work, env=env,
                            capture_output=True, text=True)
    found = re.findall(rf"^{name}: (.+)$", output.stdout, flags=re.MULTILINE)
    if output.returncode != 0 or len(found) != 1:
        raise FlowError(f"could not read {name} from the flow configuration")
    files = found[0].split()
    for path in files:
        if not Path(path).is_file():
            raise FlowError(f"{name} names a missing file: {path}")
    return files


def timing_script(results, liberty):
    lines = [f"define_corners {' '.join(CORNERS)}"]
    for corner in CORNERS:
        lines += [f"read_liberty -corner {corner} {path}" for path in liberty[corner]]
    lines += [
        f"read_db {results / '6_final.odb'}",
        f"read_sdc {SDC}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {results / '6_final.spef'}",
        # cells and nets, early and late, whatever the SDC holds
        f"set_timing_derate -early {DERATE_EARLY}",
        f"set_timing_derate -late {DERATE_LATE}",
        'puts "== check_setup"',
        "check_setup -verbose",
        'puts "== check_setup end"',
    ]
    for corner in CORNERS:
        lines += [
            f'puts "== setup {corner}"',
            f"report_checks -path_delay max -scenes {corner} -format slack_only -digits 4",
            f'puts "== hold {corner}"',
            f"report_checks -path_delay min -scenes {corner} -format slack_only -digits 4",
        ]
    lines += [
        'puts "== paths"',
        f"report_checks -path_delay max -scenes {CORNERS[0]} -digits 4",
        f"report_checks -path_delay min -scenes {CORNERS[1]} -digits 4",
        "report_parasitic_annotation -report_unannotated",
        # standard cells are every instance but the fill cells
        "set block [ord::get_db_block]",
        "set core [$block getCoreArea]",
        "set micron [$block getDbUnitsPerMicron]",
        "set cells 0",
        "foreach inst [$block getInsts] { if {[[$inst getMaster] getType] ne \"CORE_SPACER\"} { incr cells } }",
        'puts "design core_area_um2 [expr {double([$core dx]) * [$core dy] / $micron / $micron}] cells $cells"',
    ]
    return "\n".join(lines) + "\n"


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    flow_home = Path(flow_home)
    for path in (CONFIG, SDC, ROOT / "rtl" / f"{DESIGN}.sv"):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    cores = os.environ.get("NUM_CORES", "2")
    work = run_folder()
    # yosys-abc hangs under a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")

    start = time.monotonic()
    run_logged(make_command(flow_home, work, cores), work, env, work / "make.log", "the flow")
    minutes = (time.monotonic() - start) / 60

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    for path in (results / "6_final.odb", results / "6_final.spef", logs / "5_2_route.log",
                 reports / "5_route_drc.rpt"):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")

    liberty = {corner: make_variable(flow_home, work, cores, env, f"{corner.upper()}_LIB_FILES")
               for corner in CORNERS}
    script = work / "timing.tcl"
    script.write_text(timing_script(results, liberty))
    text = run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(script)], work, env,
                      work / "timing.log", "the timing session")

    check_setup_clean(text)
    slacks = parse_slack_sections(text)
    area, cells = parse_design(text)
    violations = parse_route_violations((logs / "5_2_route.log").read_text(errors="replace"))
    listed = count_drc_report((reports / "5_route_drc.rpt").read_text(errors="replace"))
    if listed != violations:
        raise FlowError(f"the route log counts {violations} violations, its DRC report lists {listed}")

    print(f"parasitics: {results / '6_final.spef'} (the flow's extraction of the routed layout)")
    print(f"setup_slack_ns = {worst(slacks[('setup', c)] for c in CORNERS):.4f}")
    print(f"hold_slack_ns = {worst(slacks[('hold', c)] for c in CORNERS):.4f}")
    print(f"violations = {violations}")
    for check in CHECKS:
        for corner in CORNERS:
            print(f"{check}_slack_{corner}_ns = {slacks[(check, corner)]:.4f}")
    print(f"core_area_um2 = {area:.1f}")
    print(f"cells = {cells}")
    print(f"run_minutes = {minutes:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

"""ngspice runs of the command benches: the corner's header, one deck a run, values from the log."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path


class RunError(Exception):
    pass


def environment(names=("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                       "SIGNOFF_CORNER")):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"not set: {' '.join(missing)}")
    return {name: os.environ[name] for name in names}


def header(text, temp, vdd):
    """The corner's models and options, at the temperature and supply given."""
    lines = [line for line in text.splitlines() if not re.match(r"(?i)\s*(\.temp\b|\.param\s+vdd\s*=)", line)]
    return "\n".join(lines + [f".temp {temp:g}", f".param vdd={vdd:g}"])


SPICE_ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|cannot open|"
                          r"mismatched|failed to load|no such vector|icarus shim failed", re.I)


def harmless_reversal(line):
    """The Icarus shim reports a time reversal when SPICE cuts a step after the logic ran ahead. The logic
    cannot step back, so an output lands up to a few tens of ps late; we accept up to 1 ns, a tenth of a count."""
    found = re.search(r"time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim", line)
    return bool(found) and float(found[1]) - float(found[2]) < 1e-9


def errors_in(log):
    return [line.strip() for line in log.splitlines() if SPICE_ERRORS.search(line) and not harmless_reversal(line)]


def simulate(folder, name, deck):
    """Runs one deck in folder; its log is folder/NAME.log. Any error line or a non-zero exit fails."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    seconds = time.monotonic() - started
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    errors = errors_in(log)
    if done.returncode != 0 or errors:
        raise RunError(f"{name} run failed ({errors[0] if errors else f'exit {done.returncode}'}): "
                       f"see {Path(folder) / name}.log")
    return log, seconds


def value(log, name, run):
    """The first value printed as 'name = number' (a measure prints its trigger and target after it)."""
    return values(log, name, run)[0]


def values(log, name, run):
    """Every value printed as 'name = number', in order."""
    found = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
    if not found:
        raise RunError(f"{run}: no value for {name}")
    return [float(text) for text in found]


def die(bench, message):
    print(f"{bench}: {message}", file=sys.stderr)
    sys.exit(1)

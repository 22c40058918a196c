"""Plain ngspice decks of tb/ run by a command bench on the corner and cells that signoff gives it."""

import os
import re
import subprocess

from sorrel.measure import MeasureError, read_text

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ("ota1", "ota2", "quant", "bias", "clkgen")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run this through signoff")
    return value


def run_folder():
    folder = environment("SIGNOFF_DIR")
    os.makedirs(folder, exist_ok=True)
    return folder


def render(deck, header, netlist, params=None):
    """The deck with the corner's header and cells in front and the header's parameters again at the end.

    The deck's own includes of the listed cells are dropped, so that the netlist signoff gives (an
    extraction, say) is the only copy. The header's .param lines are repeated before .end because a deck's
    own .param of the same name would otherwise win.
    """
    text = read_text(deck)
    lines = text.splitlines()
    if not lines:
        raise MeasureError(f"{deck}: empty deck")
    cell_files = {os.path.join(ROOT, "ip", f"{cell}.spice") for cell in CELLS}
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".end":
            break
        line = line.replace("$ROOT", ROOT)
        if words and words[0].lower() == ".include" and len(words) > 1:
            path = words[1].replace("$ROOT", ROOT).strip("\"'")
            if os.path.abspath(path) in cell_files:
                continue
        body.append(line)
    else:
        raise MeasureError(f"{deck}: no .end line")
    overrides = [line for line in read_text(header).splitlines() if line.lower().startswith(".param")]
    for name, value in (params or {}).items():
        overrides.append(f".param {name}={value}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, *overrides, ".end", ""])


def simulate(deck, name, params=None, folder=None):
    """Renders a deck of tb/ into the run folder as NAME.sp, runs ngspice there and returns its log.

    A run with an error, a failed measure or no output fails.
    """
    folder = folder or run_folder()
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(render(os.path.join(ROOT, deck), header, netlist, params))
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log = read_text(log_path)
    if result.returncode != 0:
        raise MeasureError(f"{deck}: ngspice exited with {result.returncode}, see {log_path}")
    for pattern in (r"^\s*Error", r"failed", r"Simulation interrupted", r"doAnalyses: .*aborted"):
        match = re.search(pattern, log, re.MULTILINE | re.IGNORECASE)
        if match:
            line = log[match.start():].splitlines()[0]
            raise MeasureError(f"{deck}: '{line.strip()}' in {log_path}")
    return log


def printed(log, name):
    """The last value printed as 'name = number' in a log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if not found:
        raise MeasureError(f"no line '{name} = number' in the log")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasureError(f"'{name} = {found[-1]}' is not a number") from None

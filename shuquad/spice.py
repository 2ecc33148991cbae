"""Plain ngspice runs for the command benches"""

import os
import re
import subprocess
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|singular matrix",
                     re.I | re.M)


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed less than was asked of it."""


def signoff_files():
    """Header and netlist that signoff prepared for this corner and sample."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    return folder, header, netlist


def run(folder, name, deck, expected, minutes=20):
    """Write and run a deck in folder; return the printed name = value pairs, all of expected among them."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice had not finished after {minutes} minutes") from None
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILURE.search(log):
        line = FAILURE.search(log)
        raise SimulationError(f"{name}: ngspice failed ({line[0].strip() if line else f'exit {done.returncode}'})")
    values = {match[1].lower(): float(match[2]) for match in map(VALUE.match, log.splitlines()) if match}
    missing = [key for key in expected if key not in values]
    if missing:
        raise SimulationError(f"{name}: ngspice printed no value for {', '.join(missing[:4])}")
    return values


def command(bench, figures):
    """A command bench's end: figures() gives {name: value}, printed as name = value; a failed simulation, a
    garbled result or a missing file prints '<bench>: failed: <reason>' and exits 1."""
    try:
        values = figures()
    except (SimulationError, ValueError, OSError) as error:
        print(f"{bench}: failed: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0

"""The corner that signoff sets, and ngspice runs in its run folder."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


class Corner:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"run under signoff ({', '.join(missing)} not set)")
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ.get("SIGNOFF_CORNER", "")
        self.temp = float(os.environ["SIGNOFF_TEMP"]) if os.environ.get("SIGNOFF_TEMP") else None


def subcircuits(path):
    return set(re.findall(r"(?mi)^\s*\.subckt\s+(\S+)", pathlib.Path(path).read_text(errors="replace")))


def includes(corner):
    """The corner, its cells and the hand SPICE levels above them.

    A level that signoff supplies as a cell of its own (the drawn prescaler,
    extracted) is left out, so that its schematic does not stand in twice.
    """
    cells = subcircuits(corner.netlist)
    spice = [path for path in sorted((ROOT / "spice").glob("*.spice")) if not subcircuits(path) <= cells]
    return [f'.include "{corner.header}"', f'.include "{corner.netlist}"', *(f'.include "{path}"' for path in spice)]


def run_spice(deck, folder, name):
    """Run one deck in the run folder; any ngspice error stops the bench."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR|Fatal|error:)", line) or "aborted" in line
           or "Timestep too small" in line]
    if done.returncode or bad:
        raise RuntimeError(f"ngspice failed in {name} (exit {done.returncode}): {bad[:2]}; see {log}")
    return text

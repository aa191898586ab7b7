import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# plain lines ngspice prints on a healthy run that contain the word error
BENIGN = re.compile(r"reltol|abstol|vntol|chgtol|gmin|trtol")


def environment():
    """Header and netlist that signoff hands a command bench, and its run folder."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise RuntimeError("not run by signoff: " + ", ".join(missing) + " unset")
    return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])


def preamble(header, netlist, parents=()):
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'cells' / (name + '.spice')}" for name in parents]
    return "\n".join(lines)


def run(deck, folder, name):
    """Run one deck in batch mode on one thread; raise on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE) and not BENIGN.search(line)]
    if result.returncode != 0 or errors or "run simulation(s) aborted" in log:
        detail = "; ".join(errors[:3]) or f"exit {result.returncode}"
        raise RuntimeError(f"ngspice failed on {name}: {detail}")
    return log


def cost(log):
    """Transient analysis seconds and accepted time points from the `rusage all` print of one run.

    ngspice measures elapsed time here, which is the CPU time only while the run has a core to itself."""
    found = {}
    for name, pattern in (("seconds", r"Transient analysis time\s*=\s*(\S+)"),
                          ("points", r"Accepted timepoints\s*=\s*(\S+)")):
        hits = re.findall(pattern, log)
        if len(hits) != 1:
            raise ValueError(f"{name}: {len(hits)} values in the rusage print")
        found[name] = float(hits[0])
    return found["seconds"], int(found["points"])

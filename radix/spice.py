import os
import re
import resource
import subprocess
from pathlib import Path

from radix import fingers

ROOT = Path(__file__).resolve().parent.parent

# plain lines ngspice prints on a healthy run that contain the word error
BENIGN = re.compile(r"reltol|abstol|vntol|chgtol|gmin|trtol")
# the line that run() adds to each log with the run's CPU seconds (user and system)
CPU_LABEL = "ngspice CPU seconds"


def environment():
    """Header and netlist that signoff hands a command bench, and its run folder. The netlist is
    rewritten into the run folder with the extracted devices' fingers joined (radix.fingers)."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise RuntimeError("not run by signoff: " + ", ".join(missing) + " unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = folder / "netlist.fingers.spice"
    netlist.write_text(fingers.merge_fingers(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
    return Path(os.environ["SIGNOFF_HEADER"]), netlist, folder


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
    out, err = folder / f"{name}.out", folder / f"{name}.err"
    with open(out, "w") as stdout, open(err, "w") as stderr:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=stdout, stderr=stderr)
        # wait4 gives this run's own CPU time, which ngspice's rusage print does not (it prints elapsed)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = out.read_text() + err.read_text()
    log += f"\n{CPU_LABEL} = {usage.ru_utime + usage.ru_stime:.3f}\n"
    (folder / f"{name}.log").write_text(log)
    out.unlink()
    err.unlink()
    errors = [line for line in log.splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE) and not BENIGN.search(line)]
    if process.returncode != 0 or errors or "run simulation(s) aborted" in log:
        detail = "; ".join(errors[:3]) or f"exit {process.returncode}"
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


def cpu_seconds(log):
    """CPU seconds of one run, from the line that run() adds to its log."""
    hits = re.findall(rf"^{CPU_LABEL} = (\S+)$", log, re.MULTILINE)
    if len(hits) != 1:
        raise ValueError(f"CPU seconds: {len(hits)} values in the log")
    return float(hits[0])


def bench_cpu_seconds():
    """CPU seconds of every simulation this process has run and waited for (its children)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime

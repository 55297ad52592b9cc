"""ngspice runs in a bench's own folder."""

import os
import re
import resource
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
PARENTS = ["cells/lna.sp", "cells/pegarx.sp"]

# Lines of an ngspice log that void a run
FAILURES = re.compile(r"(^|\s)(error|fatal|timestep too small|singular matrix|"
                      r"no convergence|aborted|could not find|unknown (model|subckt)|"
                      r"undefined|not found)", re.IGNORECASE)
BENIGN = re.compile(r"errors?:\s*0|warning", re.IGNORECASE)


class SimulationError(RuntimeError):
    """An ngspice run that failed or left its result incomplete."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run the bench through signoff "
                              "(signoff sim signoff/pegarx.toml BENCH --corner tt)")
    return value


def prepare(folder):
    # Load the kit's compiled models and hold ngspice to one thread
    os.makedirs(folder, exist_ok=True)
    lines = [f"osdi '{os.path.join(KIT, 'libs.tech', 'ngspice', 'osdi', name)}'" for name in OSDI]
    lines.append("set num_threads=1")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_setup(folder, name, header, netlist, params, temp=None, vdd=None):
    """Write the include file that every bench deck reads first."""
    lines = [f"* {name}: written by the bench driver", f".include {header}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    lines.append(f".include {netlist}")
    lines += [f".include {os.path.join(ROOT, parent)}" for parent in PARENTS]
    lines += [f".param {key}={value}" for key, value in params.items()]
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def deck(template, folder, name, replacements):
    """Copy a bench deck from benches/ into the run folder, naming its own include files."""
    with open(os.path.join(ROOT, "benches", template)) as handle:
        text = handle.read()
    for old, new in replacements.items():
        if old not in text:
            raise SimulationError(f"{template} has no '{old}' to replace")
        text = text.replace(old, new)
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run(deck_path, timeout=3600):
    """Run one deck in its folder and return (log text, CPU seconds)."""
    folder = os.path.dirname(deck_path)
    log_path = deck_path.rsplit(".", 1)[0] + ".log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", os.path.basename(deck_path)], cwd=folder,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired as expired:
            raise SimulationError(f"{deck_path} ran past {timeout} s") from expired
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    with open(log_path) as log:
        text = log.read()
    bad = [line for line in text.splitlines() if FAILURES.search(line) and not BENIGN.search(line)]
    if result.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck_path} (exit {result.returncode}):\n"
                              + "\n".join(bad[:20]))
    return text, cpu

"""Deck text and run folders shared by the command benches."""

import os
import re
import subprocess
import sys

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I | re.M)
FAILURES = ("rror", "Unable to open", "mismatched XSPICE", "imestep too small")


def defined_cells(path):
    """Names of the subcircuits that a netlist file defines."""
    with open(path) as handle:
        return {name.lower() for name in SUBCKT.findall(handle.read())}


def expand(path, root, provided=frozenset()):
    """Deck text with every $ROOT include inlined, as signoff does for its own decks.

    An included file whose subcircuits all come from signoff's netlist
    (provided) is left out, so an extracted cell is never shadowed by its
    schematic.
    """
    lines = []
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".include $root/"):
                included = os.path.join(root, line.split("/", 1)[1].strip())
                cells = defined_cells(included)
                if cells and cells <= provided:
                    lines.append(f"* {line.strip()[1:]}: from the netlist\n")
                else:
                    lines.append(expand(included, root, provided))
            else:
                lines.append(line)
    # ngspice lowercases the co-simulation path, so the run folder holds a link to the logic
    return "".join(lines).replace("$ROOT/build/rtl/", "./")


def link_logic(root, run_dir):
    for logic in ("taufbsd_cal.vvp", "taufbsd_cal_short.vvp"):
        link = os.path.join(run_dir, logic)
        if not os.path.lexists(link):
            os.symlink(os.path.join(root, "build", "rtl", logic), link)


def start(run_dir, text):
    """Write run.sp into run_dir and start ngspice on it, logging to run.log."""
    os.makedirs(run_dir, exist_ok=True)
    with open(os.path.join(run_dir, "run.sp"), "w") as handle:
        handle.write(text)
    log = open(os.path.join(run_dir, "run.log"), "w")
    return log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)


def start_linked(root, run_dir, text):
    """start() for a deck that co-simulates the logic."""
    os.makedirs(run_dir, exist_ok=True)
    link_logic(root, run_dir)
    return start(run_dir, text)


def finish(name, run_dir, log, process):
    """The run's log text, or None when ngspice failed."""
    process.wait()
    log.close()
    with open(os.path.join(run_dir, "run.log")) as handle:
        text = handle.read()
    if process.returncode != 0 or any(word in text for word in FAILURES):
        print(f"{name}: ngspice failed, see {run_dir}/run.log", file=sys.stderr)
        return None
    return text

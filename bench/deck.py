"""Deck text and run folders shared by the command benches."""

import os
import re

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I | re.M)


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

# ------------------------------------------------------------------------------
# netlist.py    origin of each block in the sign-off netlist
# ------------------------------------------------------------------------------

import os
import re


def origins(path=None):
    """Map of block name to "extracted" or "schematic" for SIGNOFF_NETLIST.

    Sign-off writes a comment line "* NAME, extracted by Magic" above every
    block that it took from a layout.
    """
    path = path or os.environ["SIGNOFF_NETLIST"]
    extracted = set()
    blocks = []
    with open(path) as netlist:
        for line in netlist:
            found = re.match(r"\*\s*(\S+), extracted by ", line)
            if found:
                extracted.add(found.group(1).lower())
            found = re.match(r"\.subckt\s+(\S+)", line, re.IGNORECASE)
            if found:
                blocks.append(found.group(1).lower())
    if not blocks:
        raise RuntimeError(f"no subcircuit in {path}")
    return {block: "extracted" if block in extracted else "schematic" for block in blocks}


def label(path=None):
    """Words for a run line, e.g. "schematic, quaddiv extracted"."""
    drawn = sorted(block for block, origin in origins(path).items() if origin == "extracted")
    if not drawn:
        return "schematic"
    return "schematic, " + " ".join(drawn) + " extracted"

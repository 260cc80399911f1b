# ==============================================================================
# build.py : netlist the leaf schematics with xschem
# ==============================================================================

import glob
import os
import re
import subprocess
import sys

CELLS = "xschem/cells"
OUT = "build/netlist"


def netlist(schematic, out=OUT):
    """Netlist one leaf schematic as a subcircuit and check what xschem wrote."""
    cell = os.path.splitext(os.path.basename(schematic))[0]
    os.makedirs(out, exist_ok=True)
    os.makedirs(os.path.join(os.environ.get("HOME", "/tmp"), ".xschem"), exist_ok=True)
    target = os.path.join(out, f"{cell}.spice")
    if os.path.exists(target):
        os.remove(target)

    # Many xschem runs started together can drop a netlist without undo_type memory.
    # xschem keeps only the last --tcl option, so both settings go in one.
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc",
               "--tcl", "set top_is_subckt 1; set undo_type memory", "-o", out, schematic]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or not os.path.isfile(target):
        raise RuntimeError(f"{schematic}: xschem wrote no netlist ({result.stderr.strip()[:200]})")

    text = open(target).read()
    if not re.search(rf"(?m)^\.subckt {re.escape(cell)}\b", text):
        raise RuntimeError(f"{target}: no .subckt {cell}")
    if re.search(r"(?mi)^\s*x?\S*\s.*\bsymbol not found\b", text) or "ERROR" in text:
        raise RuntimeError(f"{target}: xschem reported an error in the netlist")
    # A bare parameter name in a capacitor's value reads as a model and drops the load.
    if re.search(r"(?mi)^C\S*\s+\S+\s+\S+\s+cwire\s*$", text):
        raise RuntimeError(f"{target}: wire load given as a bare name, not an expression")
    devices = [line for line in text.splitlines() if line[:1] in "NRC"]
    if not devices:
        raise RuntimeError(f"{target}: no devices")
    return target


def main(argv):
    schematics = argv or sorted(glob.glob(os.path.join(CELLS, "*.sch")))
    if not schematics:
        sys.exit("build: no schematics in " + CELLS)
    for schematic in schematics:
        try:
            print(netlist(schematic))
        except (RuntimeError, subprocess.TimeoutExpired) as error:
            sys.exit(f"build: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])

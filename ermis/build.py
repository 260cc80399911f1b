# ==============================================================================
# build.py : netlist the leaf schematics with xschem
# ==============================================================================

import glob
import os
import re
import shutil
import subprocess
import sys
import tempfile

CELLS = "xschem/cells"
OUT = "build/netlist"


def netlist(schematic, out=OUT):
    """Netlist one leaf schematic as a subcircuit and check what xschem wrote."""
    cell = os.path.splitext(os.path.basename(schematic))[0]
    os.makedirs(out, exist_ok=True)
    os.makedirs(os.path.join(os.environ.get("HOME", "/tmp"), ".xschem"), exist_ok=True)
    final = os.path.join(out, f"{cell}.spice")

    # xschem writes into a folder of its own, and the checked netlist then replaces the
    # old one in one step, because benches may be reading the old one meanwhile.
    scratch = tempfile.mkdtemp(prefix=f".{cell}-", dir=out)
    try:
        target = os.path.join(scratch, f"{cell}.spice")
        # Many xschem runs started together can drop a netlist without undo_type memory.
        # xschem keeps only the last --tcl option, so both settings go in one.
        command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc",
                   "--tcl", "set top_is_subckt 1; set undo_type memory", "-o", scratch,
                   schematic]
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
        if result.returncode != 0 or not os.path.isfile(target):
            raise RuntimeError(f"{schematic}: xschem wrote no netlist "
                               f"({result.stderr.strip()[:200]})")
        check(target, cell)
        os.replace(target, final)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return final


def check(target, cell):
    """Refuse a netlist without its subcircuit or devices, or with xschem's errors."""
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

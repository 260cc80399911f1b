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

# Junction geometry of one fin, as the device symbols write it. The fin pitch is
# FIN.S.1 of the ASAP7 design rule manual (Table 3.3.1). A one-finger device's
# source and drain extend exactly 25 nm past its gate: GATE.ACTIVE.EX.2 asks at
# least 25 nm, and GATE.ACTIVE.S.4 keeps ACTIVE 9 nm from the next gate on the
# 54 nm pitch (Table 3.4.1). The perimeter leaves out the gate edge, which
# BSIM-CMG models apart.
FIN_PITCH = "27n"
SD_LENGTH = "25n"
SD_ENDS = "50n"
JUNCTION = {"asej": "'{nfin}*" + FIN_PITCH + "*" + SD_LENGTH + "'",
            "adej": "'{nfin}*" + FIN_PITCH + "*" + SD_LENGTH + "'",
            "psej": "'{nfin}*" + FIN_PITCH + "+" + SD_ENDS + "'",
            "pdej": "'{nfin}*" + FIN_PITCH + "+" + SD_ENDS + "'"}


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
    for line in devices:
        if line[:1] == "N":
            check_junction(line, target)


def check_junction(line, target="netlist"):
    """Refuse a transistor whose junction areas and perimeters do not follow its fins."""
    fields = dict(field.lower().split("=", 1) for field in line.split()[1:] if "=" in field)
    nfin = fields.get("nfin", "")
    if not nfin.isdigit() or int(nfin) < 1:
        raise RuntimeError(f"{target}: no fin count on {line.split()[0]}")
    for name, rule in JUNCTION.items():
        if fields.get(name) != rule.format(nfin=nfin):
            raise RuntimeError(f"{target}: {line.split()[0]} gives {name}={fields.get(name)}, "
                               f"not {rule.format(nfin=nfin)}")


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

#!/usr/bin/env python3
# ==============================================================================
# preset.py : coarse node settling to vcmid after power-up
# ==============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())

from ermis import measure, spice  # noqa: E402

# Bias, coarse pump and filter start together with Cc at 0 V and preset high.
DECK = """* ERMIS coarse preset from a discharged capacitor
{includes}
.option method=trap

Vdd     vdd     0 {{vdd}}
Ven     en      0 pwl(0 0 20p {{vdd}})
Vpreset preset  0 {{vdd}}
Vhold   hold    0 0
Vlow    low     0 0

xbias   vdd 0 en ibias_f ibias_c vmid vcmid               bias
xcp     vdd 0 low low low preset vcmid ibias_c vcoarse    cp_coarse
xfilter vdd 0 hold preset vmid vfine vcoarse              filter
xfine   vdd 0 low low low ibias_f vfine                   cp_fine

.ic v(vcoarse)=0 v(vfine)=0 v(xfilter.zero)=0
.tran 0.5n 1u 0 0.5n uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata preset.txt v(vcoarse) v(vcmid)
.endc
.end
"""

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

# One count of the band search is 20 mV on vcoarse. vcmid must have stopped moving
# by the last tenth of the run, or the target itself is not known.
TOLERANCE       = 0.020
VCMID_TOLERANCE = 0.001


def figures(wave):
    """Settling of vcoarse to the final vcmid, with the end values."""
    time = wave["time"]
    vcoarse = wave["v(vcoarse)"]
    vcmid = wave["v(vcmid)"]
    try:
        measure.settle_time(time, vcmid, VCMID_TOLERANCE)
    except ValueError as error:
        raise ValueError(f"vcmid is still moving at the end of the run ({error})") from None

    target = vcmid[-1]
    offset = vcoarse[-1] - target
    if abs(offset) > TOLERANCE:
        raise ValueError(f"vcoarse ends {offset * 1e3:+.1f} mV from vcmid, "
                         f"more than {TOLERANCE * 1e3:.0f} mV")
    settle = measure.settle_time(time, vcoarse, TOLERANCE, target=target)
    return {"settle_ns": settle * 1e9, "vcmid_v": target, "vcoarse_offset_mv": offset * 1e3}


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ["SIGNOFF_DIR"]
    spice.run(DECK.format(includes=spice.header_lines(header, netlist)), workdir, "preset",
              expect=["preset.txt"])
    wave = measure.read_wrdata(os.path.join(workdir, "preset.txt"))
    for column in ("v(vcoarse)", "v(vcmid)"):
        if column not in wave:
            raise ValueError(f"preset.txt has no column {column}")
    results = figures(wave)
    print(f"settle_ns = {results['settle_ns']:.2f}")
    print(f"vcmid_v = {results['vcmid_v']:.4f}")
    print(f"vcoarse_offset_mv = {results['vcoarse_offset_mv']:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, KeyError) as error:
        sys.exit(f"preset: {error}")

#!/usr/bin/env python3
# ==============================================================================
# preset.py : coarse node settling to vcmid after power-up
# ==============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())

from ermis import measure, spice  # noqa: E402

# Bias, coarse pump and filter start together with Cc at 0 V and preset high. The
# figure is the time until vcoarse stays within 20 mV (one count of the band
# search) of its final value.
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

TOLERANCE = 0.020


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ["SIGNOFF_DIR"]
    spice.run(DECK.format(includes=spice.header_lines(header, netlist)), workdir, "preset",
              expect=["preset.txt"])
    wave = measure.read_wrdata(os.path.join(workdir, "preset.txt"))
    settle = measure.settle_time(wave["time"], wave["v(vcoarse)"], TOLERANCE)
    print(f"settle_ns = {settle * 1e9:.2f}")
    print(f"vcoarse_final_v = {wave['v(vcoarse)'][-1]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, KeyError) as error:
        sys.exit(f"preset: {error}")

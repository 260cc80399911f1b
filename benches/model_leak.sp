* ERMIS model bench, standby leakage onto the held nodes
* ==============================================================================
* model_leak.sp : currents into vcoarse and vfine in standby
* ==============================================================================
* The model bench fills the $$name fields, and a hand run fills them the same way.

.include ${header}
.include ${netlist}
.include ${ring}
${temperature}

* Every node gets 10 GOhm to ground, because the stopped blocks leave nodes with
* no DC path. It draws up to 60 pA from each held node, so the leakage reads
* that much low.
.option rshunt=1e10

* ------------------------------------------------------------------------------
* Standby state
* ------------------------------------------------------------------------------
* Bias off, pumps tri-stated, hold high (divider open), ring stopped.
Vvdd      vdd     0  {vdd}
Voff      off     0  0
Von       on      0  {vdd}
Vup       up      0  0
Vdn       dn      0  0

xbias     vdd 0 off off ibias_f ibias_c vmid vcmid       bias
xcpfine   vdd 0 up dn off ibias_f vfine                  cp_fine
xcpcoarse vdd 0 up dn off off vcmid ibias_c vcoarse      cp_coarse
xfilter   vdd 0 on off vmid vfine vcoarse                filter
xring     vdd 0 vcoarse vfine vmid off off off off off off clk ring
.nodeset v(vmid)=0.35 v(vcmid)=0.35 v(xbias.pref)=0.7 v(xbias.enb)=0.7

* held nodes, each at its own swept source
Vcoarse   vcoarse 0  ${vcoarse}
Vfine     vfine   0  ${vfine}

.control
set wr_singlescale
set wr_vecnames
dc vcoarse 0.10 0.60 0.01
wrdata leak_coarse.dat i(vcoarse) i(vfine)
dc vfine 0.10 0.60 0.01
wrdata leak_fine.dat i(vcoarse) i(vfine)
.endc
.end

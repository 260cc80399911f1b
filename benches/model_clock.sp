* ERMIS model bench, PFD and pump charge against phase error
* ==============================================================================
* model_clock.sp : PFD and pumps driven by skewed reference and divider edges
* ==============================================================================
* The model bench fills the $$name fields, and a hand run fills them the same way.

.include ${header}
.include ${netlist}
.option method=trap

* Every node gets 10 GOhm to ground, because the PFD's dynamic nodes have no DC
* path and stall the operating point at -40 C.
.option rshunt=1e10

* ------------------------------------------------------------------------------
* Supplies and edges
* ------------------------------------------------------------------------------
Vvdd      vdd     0  {vdd}
Vref      ref_src 0  pulse(0 {vdd} ${first_edge} 30p 30p 1.97n 4n)
Rref      ref_src in_ref  50
Vdiv      div_src 0  pulse(0 {vdd} ${first_edge} 30p 30p 1.97n 4n)
Rdiv      div_src in_div  50
Ven       en      0  {vdd}
Vpfd_en   pfd_en  0  pwl(0 0 100p 0 120p {vdd})
Vpreset   preset  0  0

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
* The divider edge comes through a second reference buffer, so that both PFD
* inputs carry the same edge shape.
xrefbuf   vdd 0 in_ref ref                              refbuf
xdivbuf   vdd 0 in_div div                              refbuf
xpfd      vdd 0 ref div pfd_en up dn slip               pfd
xbias     vdd 0 en 0 ibias_f ibias_c vmid vcmid         bias
xcpfine   vdd 0 up dn en ibias_f fine                   cp_fine
xcpcoarse vdd 0 up dn en preset vcmid ibias_c coarse    cp_coarse
.nodeset v(vmid)=0.35 v(vcmid)=0.35 v(xbias.pref)=0.35 v(xbias.enb)=0

* pump outputs at vmid and at the coarse level under test
Vfine     fine    0  ${vfine}
Vcoarse   coarse  0  ${vcoarse}

* top-level wire loads
Cw1       ref     0  {cwire}
Cw2       div     0  {cwire}
Cw3       up      0  {cwire}
Cw4       dn      0  {cwire}
Cw5       ibias_f 0  {cwire}
Cw6       ibias_c 0  {cwire}

.control
set wr_singlescale
set wr_vecnames
${runs}
.endc
.end

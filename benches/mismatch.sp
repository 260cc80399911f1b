* ERMIS mismatch bench, PFD and pumps of one seed against phase error
* ==============================================================================
* mismatch.sp : PFD and both pumps of one seed, skewed edges
* ==============================================================================
* benches/mismatch.py fills the $$name fields and writes the filled deck into its
* run folder, where it runs by hand as it stands.

.include ${header}
.include ${netlist}
.option method=trap

* Every node gets 10 GOhm to ground, because the PFD's dynamic nodes have no DC
* path and stall the operating point.
.option rshunt=1e10

* The matrix is solved by KLU in place of Sparse 1.3. At ff, -40 C with R and C
* high and vcoarse 0.2 V, Sparse ran the operating point of seed 8 to nan, and
* gmin stepping instead failed on seed 2, on a singular matrix at the internal
* nodes of the PFD's MOS capacitors. KLU solves both, and gives the same charge
* to 1e-4 aC where Sparse converges.
.option klu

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
Vlow      low     0  0

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
* Both PFD inputs come through a reference buffer, so that they carry the same
* edge shape. The buffers hold no mismatch, because the phase error is read at
* the PFD's inputs.
xrefbuf   vdd 0 in_ref ref                              refbuf
xdivbuf   vdd 0 in_div div                              refbuf
xpfd      vdd 0 ref div pfd_en up dn slip               pfd
xbias     vdd 0 en low ibias_f ibias_c vmid vcmid       bias
xcpfine   vdd 0 up dn en ibias_f fine                   cp_fine
xcpcoarse vdd 0 up dn en low vcmid ibias_c coarse       cp_coarse
.nodeset v(vmid)=0.35 v(vcmid)=0.35 v(xbias.pref)=0.35 v(xbias.enb)=0

* Pump outputs held, the fine one at mid-supply and the coarse one at the level
* under test
Vfine     fine    0  ${vfine}
Vcoarse   coarse  0  0.35

* Top-level wire loads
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

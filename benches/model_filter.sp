* ERMIS model bench, impedance of the control nodes
* ==============================================================================
* model_filter.sp : AC impedance at vfine and vcoarse, pumps idle
* ==============================================================================
* The model bench fills the $$name fields, and a hand run fills them the same way.

.include ${header}
.include ${netlist}
.option rshunt=1e10

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
Vvdd      vdd     0  {vdd}
Ven       en      0  {vdd}
Vup       up      0  0
Vdn       dn      0  0
Vpreset   preset  0  0
Vhold     hold    0  0

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
* ring_tune is the ring's whole load on vfine and vcoarse; the stages are left
* out because a running ring has no operating point to linearise about.
xbias     vdd 0 en 0 ibias_f ibias_c vmid vcmid         bias
xcpfine   vdd 0 up dn en ibias_f vfine                  cp_fine
xcpcoarse vdd 0 up dn en preset vcmid ibias_c vcoarse   cp_coarse
xfilter   vdd 0 hold preset vmid vfine vcoarse          filter
xtune     vdd 0 vcoarse vfine vmid en enb vbp vbn       ring_tune
.nodeset v(vmid)=0.35 v(vcmid)=0.35 v(xbias.pref)=0.35 v(xbias.enb)=0

* vcoarse has no DC path of its own, so 10 MOhm holds it at the level under
* test. The fit takes C from the imaginary part of the admittance, which the
* resistor does not touch.
Rhold     vcoarse vc_set 10meg
Vset      vc_set  0  ${vcoarse}

* unit AC currents into each node
Ifine     0 vfine    dc 0 ac 1
Icoarse   0 vcoarse  dc 0 ac 0

* top-level wire loads
Cw1       vfine   0  {cwire}
Cw2       vcoarse 0  {cwire}
Cw3       vmid    0  {cwire}
Cw4       vcmid   0  {cwire}

.control
set wr_singlescale
set wr_vecnames
op
print v(vmid) v(vcmid) v(vfine) v(vcoarse)

ac dec 20 10k 10g
let z_real = real(v(vfine))
let z_imag = imag(v(vfine))
wrdata filter_fine.dat z_real z_imag

alter ifine ac = 0
alter icoarse ac = 1
ac dec 20 10k 10g
let z_real = real(v(vcoarse))
let z_imag = imag(v(vcoarse))
wrdata filter_coarse.dat z_real z_imag
.endc
.end

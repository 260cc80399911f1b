* ERMIS model bench, pump currents and coarse preset
* ==============================================================================
* model_pump.sp : pump output currents against output voltage, both gears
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
Vgear     gear    0  0

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xbias     vdd 0 en gear ibias_f ibias_c vmid vcmid      bias
xcpfine   vdd 0 up dn en ibias_f fine                   cp_fine
xcpcoarse vdd 0 up dn en preset vcmid ibias_c coarse    cp_coarse
.nodeset v(vmid)=0.35 v(vcmid)=0.35 v(xbias.pref)=0.35 v(xbias.enb)=0

* both outputs follow one swept source, each through its own ammeter
Vsweep    out     0  0.35
Vfine     fine    out  0
Vcoarse   coarse  out  0

.control
set wr_singlescale
set wr_vecnames

* up held on
alter vup dc = ${vdd}
dc vsweep 0.10 0.60 0.005
wrdata pump_up.dat i(vfine) i(vcoarse) v(vmid) v(vcmid)

* down held on
alter vup dc = 0
alter vdn dc = ${vdd}
dc vsweep 0.10 0.60 0.005
wrdata pump_dn.dat i(vfine) i(vcoarse) v(vmid) v(vcmid)

* both off with preset high, as in the band search
alter vdn dc = 0
alter vpreset dc = ${vdd}
dc vsweep 0.10 0.60 0.005
wrdata pump_preset.dat i(vfine) i(vcoarse) v(vmid) v(vcmid)

* pull-in gear, up and then down held on
alter vpreset dc = 0
alter vgear dc = ${vdd}
alter vup dc = ${vdd}
dc vsweep 0.10 0.60 0.005
wrdata pump_up_gear.dat i(vfine) i(vcoarse) v(vmid) v(vcmid)

alter vup dc = 0
alter vdn dc = ${vdd}
dc vsweep 0.10 0.60 0.005
wrdata pump_dn_gear.dat i(vfine) i(vcoarse) v(vmid) v(vcmid)
.endc
.end

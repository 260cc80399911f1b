* ERMIS coarse preset from a discharged capacitor
* ==============================================================================
* preset.sp : coarse node settling to vcmid after power-up
* ==============================================================================
* Bias, coarse pump and filter start together with Cc at 0 V and preset high.
* The figure is the time until vcoarse stays within 20 mV (one count of the
* band search) of its final value.

.option method=trap

Vdd     vdd     0 {vdd}
Ven     en      0 pwl(0 0 20p {vdd})
Vpreset preset  0 {vdd}
Vhold   hold    0 0
Vlow    low     0 0

xbias   vdd 0 en ibias_f ibias_c vmid vcmid               bias
xcp     vdd 0 low low low preset vcmid ibias_c vcoarse    cp_coarse
xfilter vdd 0 hold preset vmid vfine vcoarse              filter
xfine   vdd 0 low low low ibias_f vfine                   cp_fine

.ic v(vcoarse)=0 v(vfine)=0 v(xfilter.zero)=0
.tran 0.5n 1u 0 0.5n uic

.control
set num_threads=1
run
let target = v(vcoarse)[length(v(vcoarse)) - 1]
let error = abs(v(vcoarse) - target)
meas tran settled when error=0.02 fall=last
let settle_ns = settled * 1e9
print settle_ns
meas tran final_v find v(vcoarse) at=1u
.endc
.end

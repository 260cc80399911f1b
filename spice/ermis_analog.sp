* ==============================================================================
* ermis_analog.sp : ERMIS analog top, every block wired
* ==============================================================================
* Needs ring.sp and divider.sp, and the leaf-cell netlists, from the caller.

.subckt ermis_analog vdd vss ref_in b0 b1 b2 b3 b4 p0 p1 p2 p3
+ bias_en ring_en div_rst pfd_en pump_en coarse_en gear preset hold out_en
+ clk_out slip

* ------------------------------------------------------------------------------
* Reference path and detector
* ------------------------------------------------------------------------------
xrefbuf  vdd vss ref_in ref                      refbuf
xpfd     vdd vss ref div pfd_en up dn slip       pfd

* ------------------------------------------------------------------------------
* Pumps, filter and bias
* ------------------------------------------------------------------------------
xcpfine   vdd vss up dn pump_en ibias_f vfine                    cp_fine
xcpcoarse vdd vss up dn coarse_en preset vcmid ibias_c vcoarse   cp_coarse
xfilter   vdd vss hold preset vmid vfine vcoarse                 filter
xbias     vdd vss bias_en gear ibias_f ibias_c vmid vcmid        bias

* ------------------------------------------------------------------------------
* Oscillator, divider and output
* ------------------------------------------------------------------------------
xring    vdd vss vcoarse vfine vmid b0 b1 b2 b3 b4 ring_en clk   ring
xdivider vdd vss clk p0 p1 p2 p3 div_rst div                     divider
xoutbuf  vdd vss clk out_en clk_out                              outbuf

* Wire loads of the nets joined at this level
cw_ref   ref    vss c='cwire'
cw_div   div    vss c='cwire'
cw_up    up     vss c='cwire'
cw_dn    dn     vss c='cwire'
cw_clk   clk    vss c='cwire'
cw_vfine vfine  vss c='cwire'
cw_vc    vcoarse vss c='cwire'
cw_vmid  vmid   vss c='cwire'
cw_vcmid vcmid  vss c='cwire'
cw_ibf   ibias_f vss c='cwire'
cw_ibc   ibias_c vss c='cwire'

.ends ermis_analog

* ERMIS settling run at N = 28 with a behavioural ring and divider
* ==============================================================================
* loop_settle.sp : settling run, fitted ring and divider
* ==============================================================================
* benches/loop.py fills the fields between @ signs and writes the filled deck
* into its run folder, where it runs by hand as it stands.

.include @HEADER@
.include @NETLIST@
.option method=trap klu

* ------------------------------------------------------------------------------
* Analog top with the ring and divider fitted
* ------------------------------------------------------------------------------
* The reference path, detector, pumps, filter and bias are the transistor cells,
* wired as in the analog top. Only the ring's switching stages and the divider
* cells are replaced.
.subckt settle_top vdd vss ref_in bias_en ring_en pfd_en pump_en coarse_en gear preset hold
+ div_rst slip

xrefbuf   vdd vss ref_in ref                                     refbuf
xpfd      vdd vss ref div pfd_en up dn slip                      pfd
xcpfine   vdd vss up dn pump_en ibias_f vfine                    cp_fine
xcpcoarse vdd vss up dn coarse_en preset vcmid ibias_c vcoarse   cp_coarse
xfilter   vdd vss hold preset vmid vfine vcoarse                 filter
xbias     vdd vss bias_en gear ibias_f ibias_c vmid vcmid        bias

* The ring's tuning bias stays on transistors, so that its attenuator loads vfine
* and its inputs load vcoarse as in the top. Its outputs feed nothing.
xtune     vdd vss vcoarse vfine vmid ring_en enb vbp vbn         ring_tune
cw_vbp    vbp    vss c='cwire'
cw_vbn    vbn    vss c='cwire'
cw_enb    enb    vss c='cwire'

* Ring frequency in GHz, fitted at this corner about the preset
Bring   fring  vss v = 1e-9*(@F0@ + @KC@*(v(vcoarse)-@VC0@)
+                      + @KC2@*(v(vcoarse)-@VC0@)*(v(vcoarse)-@VC0@)
+                      + @KF@*(v(vfine)-@VF0@))

* Ring cycles gained over N times the reference frequency, as volts on 1 F. The
* integrator holds only the difference, because a node counting thousands of
* cycles would lose the sub-picosecond phase to the simulator's relative tolerance.
Bgain   vss    gained i = 1e9*v(fring) - @F_NOM@
Cgain   gained vss 1
Rgain   gained vss 1e15

* Divider: its last cell's output changes state every N/2 ring cycles, counted
* @T_BEH@ s late for the divider cells' delay, with finite edges. The kit's
* div_buf cell drives the PFD from it, as in the divider. The transistor divider
* is held with its output high and its first edge after the release ends a
* whole count, so the fitted output is held high while div_rst is high and until
* @HOLD_UNTIL@ s, inside the high half of the count that the release starts.
* That mask keeps the fitted count from rising just after the release.
Bdiv    fo4    vss v = max(0.5*v(vdd)*(1 + tanh(@K_EDGE@*sin(6.283185307179586/@RATIO@
+                      *(@F_NOM@*time + v(gained) + @PHASE0@ - 1e9*v(fring)*@T_BEH@)))),
+                      v(vdd)*max(min(max(v(div_rst)/v(vdd), 0), 1), u(@HOLD_UNTIL@ - time)))
xdivbuf vdd vss fo4 div                                          div_buf
cw_fo4  fo4    vss c='cwire'

* Wire loads of the nets joined at this level
cw_ref   ref     vss c='cwire'
cw_div   div     vss c='cwire'
cw_up    up      vss c='cwire'
cw_dn    dn      vss c='cwire'
cw_vfine vfine   vss c='cwire'
cw_vc    vcoarse vss c='cwire'
cw_vmid  vmid    vss c='cwire'
cw_vcmid vcmid   vss c='cwire'
cw_ibf   ibias_f vss c='cwire'
cw_ibc   ibias_c vss c='cwire'

.ends settle_top

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
Vdd      vdd      0  pwl(0 0 100p {vdd})
Vref     ref_src  0  pulse(0 {vdd} @T_REF@ 30p 30p 1.97n 4n)
Rref     ref_src  ref_in  50

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
* The bias, the ring's enable and the preset switches stay fixed, because the
* preset voltages are set by .ic below.
Vbias_en   bias_en    0  {vdd}
Vpreset    preset     0  0
Vring_en   ring_en    0  pwl(0 0 200p 0 220p {vdd})

@CONTROLS@

xip vdd 0 ref_in bias_en ring_en pfd_en pump_en coarse_en gear preset hold div_rst slip
+ settle_top

.ic v(xip.vcoarse)=@VCOARSE@ v(xip.vfine)=@VFINE@ v(xip.xfilter.zero)=@VFINE@
+ v(xip.gained)=0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Between reference edges nothing switches, so the largest step is long, and
* the step control shortens it at every edge.
.save @PROBES@
.tran @MAX_STEP@ @T_STOP@ 0 @MAX_STEP@ uic

.control
* Any XSPICE device lowers trtol from 7 to 1 for the whole deck, which changes
* the step control of the transistors. Keep 7, as in the runs without the logic.
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
wrdata @OUTPUT@ @PROBES@
.endc

.end

* ERMIS whole analog IP at N = 28 from preset codes and voltages
* ==============================================================================
* loop.sp : transistor loop run of the analog top
* ==============================================================================
* benches/loop.py fills the fields between @ signs and writes the filled deck
* into its run folder, where it runs by hand as it stands.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/ring.sp
.include @ROOT@/spice/divider.sp
.include @ROOT@/spice/ermis_analog.sp
* KLU takes about a quarter less CPU time than the default solver on this top.
.option method=trap klu

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
* The supply ramps from zero and the run starts with uic, because at -40 C the
* operating point of the stopped ring and the PFD's dynamic nodes does not converge.
Vdd      vdd      0  pwl(0 0 100p {vdd})
Vref     ref_src  0  pulse(0 {vdd} @T_REF@ 30p 30p 1.97n 4n)
Rref     ref_src  ref_in  50

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
* The bias, the ring's enable, the preset switches and the output gate stay
* fixed, because the preset voltages are set by .ic below.
Vbias_en   bias_en    0  {vdd}
Vout_en    out_en     0  {vdd}
Vpreset    preset     0  0
Vring_en   ring_en    0  pwl(0 0 200p 0 220p {vdd})

@CONTROLS@

* ------------------------------------------------------------------------------
* Analog top and clock-tree load
* ------------------------------------------------------------------------------
xip vdd 0 ref_in b0 b1 b2 b3 b4 p0 p1 p2 p3 bias_en ring_en div_rst pfd_en pump_en
+ coarse_en gear preset hold out_en clk_out slip ermis_analog
Cload    clk_out  0  20f

.ic v(xip.vcoarse)=@VCOARSE@ v(xip.vfine)=@VFINE@ v(xip.xfilter.zero)=@VZERO@

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Only the probes are kept, because ngspice otherwise holds every node of the
* run in memory.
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

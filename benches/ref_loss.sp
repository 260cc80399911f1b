* ERMIS whole analog IP at N = 28 through a reference loss
* ==============================================================================
* ref_loss.sp : transistor loop run with the reference stopped and restarted
* ==============================================================================
* benches/ref_loss.py fills the fields between @ signs and writes the filled deck
* into its run folder, where it runs by hand as it stands. The deck is the loop
* bench's, with the reference gated.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/ring.sp
.include @ROOT@/spice/divider.sp
.include @ROOT@/spice/ermis_analog.sp
.option method=trap klu

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
* The supply ramps from zero and the run starts with uic, as in the loop bench.
* The reference is the loop bench's pulse times a gate, which the controls below
* close and open in the middle of the pulse's low half, so that the reference
* stops low after a whole cycle and restarts with a whole one.
Vdd      vdd      0  pwl(0 0 100p {vdd})
Vref     ref_run  0  pulse(0 {vdd} @T_REF@ 30p 30p 1.97n 4n)
Bref     ref_src  0  v = v(ref_run) * v(ref_gate)
Rref     ref_src  ref_in  50

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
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
.save @PROBES@
.tran @MAX_STEP@ @T_STOP@ 0 @MAX_STEP@ uic

.control
* Any XSPICE device lowers trtol from 7 to 1 for the whole deck. Keep 7, as in
* the loop bench.
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
wrdata @OUTPUT@ @PROBES@
.endc

.end

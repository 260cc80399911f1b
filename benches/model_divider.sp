* ERMIS model bench, divider delay
* ==============================================================================
* model_divider.sp : divider from the ring's clock edge to its output edge
* ==============================================================================
* The model bench fills the $$name fields, and a hand run fills them the same way.

.include ${header}
.include ${netlist}
.include ${divider}
.option method=trap

* Every node gets 10 GOhm to ground, because the dynamic nodes of the TSPC cells
* and of the idle PFD have no DC path and stall the operating point at -40 C.
.option rshunt=1e10

* ------------------------------------------------------------------------------
* Clock and controls
* ------------------------------------------------------------------------------
* A ring_buf cell drives clk, as in the ring, so the divider sees the ring's
* own edge rate.
Vvdd      vdd     0  {vdd}
Vclk      clk_src 0  pulse(0 {vdd} 0 20p 20p ${half_period} ${period})
Vrst      rst     0  pwl(0 {vdd} 200p {vdd} 220p 0)
Vp0       p0      0  ${p0}
Vp1       p1      0  ${p1}
Vp2       p2      0  ${p2}
Vp3       p3      0  ${p3}
Von       on      0  {vdd}
Voff      off     0  0

* ------------------------------------------------------------------------------
* Divider and its real loads
* ------------------------------------------------------------------------------
xdrive    vdd 0 clk_src clk                              ring_buf
xdivider  vdd 0 clk p0 p1 p2 p3 rst div                  divider
xoutbuf   vdd 0 clk on clk_out                           outbuf
Cload     clk_out 0  20f
xpfd      vdd 0 off div off up dn slip                   pfd
Cw1       clk     0  {cwire}
Cw2       div     0  {cwire}

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdivider.clk1) v(xdivider.fo1) v(xdivider.fo2) v(xdivider.fo3) v(xdivider.fo4) v(div)
tran 10p ${stop} 0 ${max_step}
wrdata divider.dat v(clk) v(xdivider.clk1) v(xdivider.fo1) v(xdivider.fo2) v(xdivider.fo3) v(xdivider.fo4) v(div)
.endc
.end

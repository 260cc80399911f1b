* ==============================================================================
* divider.sp : four-cell TSPC multi-modulus divider, N = 16 + p
* ==============================================================================

.subckt divider vdd vss in p0 p1 p2 p3 rst out

* input gate
Xin   vdd vss in  rst clk1                    div_in

* divide-by-2/3 chain, fastest cell first
Xc1   vdd vss clk1 mod2 p0 rst fo1 mod1       tspc_div23
Xc2   vdd vss fo1  mod3 p1 rst fo2 mod2       tspc_div23
Xc3   vdd vss fo2  mod4 p2 rst fo3 mod3       tspc_div23
Xc4   vdd vss fo3  vdd  p3 rst fo4 mod4       tspc_div23

* output buffer
Xout  vdd vss fo4 out                         div_buf

* wire loads
Cw1   clk1 0  {cwire}
Cw2   fo1  0  {cwire}
Cw3   fo2  0  {cwire}
Cw4   fo3  0  {cwire}
Cw5   fo4  0  {cwire}
Cw6   mod1 0  {cwire}
Cw7   mod2 0  {cwire}
Cw8   mod3 0  {cwire}
Cw9   mod4 0  {cwire}

.ends divider

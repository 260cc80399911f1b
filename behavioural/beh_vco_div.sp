* ==============================================================================
* beh_vco_div.sp : behavioural ring and divider, for loop studies only
* ==============================================================================
* Phase is integrated in cycles on node ph, from ph0 at time zero. The ring runs at
* f0 (1 + kc (vcoarse - vc0)) (1 + kf (vfine - vmid)), and the divider output
* is high for the first half of every N cycles.

.subckt beh_vco_div vdd vss vcoarse vfine vmid en clk div
+ f0=7e9 kc=0.8 kf=0.1 vc0=0.35 n=28 ph0=0
Bfreq vss ph i = v(en)/v(vdd) * {f0} * (1 + {kc}*(v(vcoarse)-{vc0})) * (1 + {kf}*(v(vfine)-v(vmid)))
Cph   ph vss 1
Bclk  clk vss v = v(vdd) * (0.5 + 0.5*tanh(8*sin(2*pi*(v(ph)+{ph0}))))
Bdiv  div vss v = v(vdd) * (((v(ph)+{ph0})/{n} - floor((v(ph)+{ph0})/{n})) < 0.5 ? 1 : 0)
.ends beh_vco_div

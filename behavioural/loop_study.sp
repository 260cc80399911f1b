* ERMIS behavioural loop study at 7.0 GHz
* ==============================================================================
* loop_study.sp : behavioural loop from a 100 ps phase error
* ==============================================================================
* The first-cut loop values of the plan, with a 0.2% preset frequency error.
* This deck is for loop studies only and never enters the IP's netlist.

.param vdd=0.7 rscale=1 cscale=1
.include beh_vco_div.sp
.include beh_pfd.sp
.include beh_pump.sp

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Ven   en   0 {vdd}
Vmid  vmid 0 {vdd/2}
Vref  ref  0 pulse(0 {vdd} 0 30p 30p 1.97n 4n)

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------
* ph0 puts the first divider edge 100 ps after the first reference edge.
Xvco  vdd 0 vcoarse vfine vmid en clk div beh_vco_div f0=7e9 kc=0.8 kf=0.1 vc0=0.35 n=28
+ ph0={-7e9*0.115e-9}
Xpfd  vdd 0 ref div en up dn slip beh_pfd
Xcpf  vdd 0 up dn en vfine   beh_pump icp=100u
Xcpc  vdd 0 up dn en vcoarse beh_pump icp=8u

R1    vfine   n1      {22k*rscale}
C1    n1      0       {3p*cscale}
C2    vfine   0       {0.15p*cscale}
Rdu   vdd     vfine   {200k*rscale}
Rdd   vfine   0       {200k*rscale}
Cc    vcoarse 0       {20p*cscale}

.ic v(vfine)=0.35 v(n1)=0.35 v(vcoarse)={0.35+0.002/0.8}
.option method=trap
.tran 2p 300n uic
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata loop_study.txt v(ref) v(div) v(vfine) v(vcoarse)
.endc
.end

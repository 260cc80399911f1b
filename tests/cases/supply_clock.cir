* supply_clock.cir : 1 GHz clock and a 1 kOhm supply load for the measure tests
*
* Regenerate supply_clock.txt from this folder with: ngspice -b supply_clock.cir

vsupply vdd 0    dc 0.7
rload   vdd 0    1k
vclock  in  0    pulse(0 0.7 0.2n 20p 20p 0.48n 1n)
rdrive  in  out  1k
cload   out 0    20f

.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 10p 6n
wrdata supply_clock.txt v(out) i(vsupply)
.endc
.end

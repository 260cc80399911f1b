* ==============================================================================
* beh_pump.sp : behavioural charge pump, for loop studies only
* ==============================================================================

.subckt beh_pump vdd vss up dn en out icp=100u
Bpump vss out i = {icp} * (v(en) > v(vdd)/2 ? 1 : 0) *
+ ((v(up) > v(vdd)/2 ? 1 : 0) - (v(dn) > v(vdd)/2 ? 1 : 0))
.ends beh_pump

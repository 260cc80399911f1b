* ==============================================================================
* ring.sp : three-stage starved ring with band bank
* ==============================================================================

.subckt ring vdd vss vcoarse vfine vmid b0 b1 b2 b3 b4 en out

* Starving bias
Xtune vdd vss vcoarse vfine vmid en enb vbp vbn ring_tune

* Stages
* en low forces n1 and n3 high and n2 low, so the ring stops in a state it can start from.
Xs1 vdd vss n3 n1 vbp vbn b0 b1 b2 b3 b4 en  vss ring_stage
Xs2 vdd vss n1 n2 vbp vbn b0 b1 b2 b3 b4 vdd enb ring_stage
Xs3 vdd vss n2 n3 vbp vbn b0 b1 b2 b3 b4 en  vss ring_stage

* Output buffer
Xbuf vdd vss n3 out ring_buf

* Wire loads
Cw1 n1  vss {cwire}
Cw2 n2  vss {cwire}
Cw3 n3  vss {cwire}
Cw4 vbp vss {cwire}
Cw5 vbn vss {cwire}
Cw6 enb vss {cwire}

.ends ring

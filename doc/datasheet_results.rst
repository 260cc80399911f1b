.. This file is written by python -m ermis.datasheet from the sign-off run of
   commit 57c9506, bash .ci/run in a clean clone with an empty HOME under /usr/bin/time -v, started 06:20 UTC on 23 December 2026.
   It is not edited by hand.

.. <part run>

Every figure in these tables comes from the sign-off run of commit 57c9506, bash .ci/run in a clean clone with an empty HOME under /usr/bin/time -v, started 06:20 UTC on 23 December 2026, and signoff gave the verdict FAIL. Of its 36 binding rows 32 were met at every corner that they read. A margin is the distance from the worst corner's figure to the nearer limit, in the row's unit and as a share of that limit, and it is negative where the row is missed. A figure that the run did not give is written as not in this run, and the figures of a bench run that failed are left out of every table. These bench runs failed: hold at ff temp=125, hold at tt.

.. </part run>

.. <part limits>

=====================  ===============  ===============  ===============  ===============  ========================  ============================================================  =====================
Row                    Limit            tt               ss               ff               Least margin              Source                                                        Status
=====================  ===============  ===============  ===============  ===============  ========================  ============================================================  =====================
range_low              at most 4 GHz    1.651            1.044            2.926            1.074 GHz (26.8%) at ff   transistors                                                   met
range_high             at least 7 GHz   12.81            8.664            19.2             1.664 GHz (23.8%) at ss   transistors                                                   met
band_overlap           at least 3 %     45.46            34.2             50.45            31.2 % (1039.9%) at ss    transistors                                                   met
loop_bw_low            at least 5 MHz   8.641            5.687            12.82            0.6874 MHz (13.7%) at ss  model, fitted to transistor block runs                        met
loop_bw_high           at most 15 MHz   9.706            6.634            13.9             1.099 MHz (7.3%) at ff    model, fitted to transistor block runs                        met
phase_margin           at least 55 deg  63.36            65.17            60.79            5.794 deg (10.5%) at ff   model, fitted to transistor block runs                        met
relock                 at most 1000 ns  156              252              68               748 ns (74.8%) at ss      model around the RTL in Icarus                                met
cold_start             at most 5 us     2.096            2.356            1.992            2.644 us (52.9%) at ss    model around the RTL in Icarus                                met
jitter                 at most 5 ps     2.447            3.218            1.821            1.782 ps (35.6%) at ss    model estimate from simulated sensitivities and device noise  met
jitter_stretch         at most 4.5 ps   2.447            3.218            1.821            1.282 ps (28.5%) at ss    model estimate from simulated sensitivities and device noise  met, stretch
wake_drift (at 125 C)  -0.3 to 0.3 %    not in this run  not in this run  not in this run  not in this run           transistors                                                   not measured
standby_power          at most 50 uW    not in this run                                    not in this run           transistors                                                   not measured, stretch
runt_free              at most 0        0                0                0                0 at tt                   transistors                                                   met
lock_typical           at most 10 ps    0.1332                                             9.867 ps (98.7%) at tt    transistors, settling run (tt)                                met
lock_corners           at most 10 ps    0.1332           0.3428           0.1717           9.657 ps (96.6%) at ss    transistors, settling run (tt, ss), whole loop (ff)           met
ref_spur               at most -35 dBc  -68.86           -73.97           -64.17           29.17 dBc (83.4%) at ff   transistors, settling run (tt, ss), whole loop (ff)           met
power                  at most 10 mW    2.208                                              7.792 mW (77.9%) at tt    transistors, run B (tt)                                       met
model_agreement        at most 20 %     8.964            9.786            9.145            10.21 % (51.1%) at ss     transistors, settling run (tt, ss), whole loop (ff)           met
divide_ratio           at most 0        0                0                0                0 at tt                   transistors                                                   met
mismatch_offset        at most 10 ps    9.259                                              0.741 ps (7.4%) at tt     transistors                                                   met
logic_bench            at most 0        0                                                  0 at tt                   RTL in Icarus                                                 met
logic_reset            at most 0        0                                                  0 at tt                   RTL in Icarus                                                 met
flow_routing           at most 0        0                                                  0 at tt                   routed netlist                                                met
flow_setup             at least 0 ps    232.3                                              232.3 ps at tt            routed netlist                                                met
flow_hold              at least 0 ps    19.86                                              19.86 ps at tt            routed netlist                                                met
=====================  ===============  ===============  ===============  ===============  ========================  ============================================================  =====================

.. </part limits>

.. <part own>

==========================  ==================  ===============  ===============  ===============  =======================  ===================================================  ============
Row                         Limit               tt               ss               ff               Least margin             Source                                               Status
==========================  ==================  ===============  ===============  ===============  =======================  ===================================================  ============
coarse_zero                 -2 to 2 ps          1.457            1.705            0.9704           0.295 ps (14.8%) at ss   model, fitted to transistor block runs               met
loopgain_bw_low             at least 5 MHz      8.744            5.824            12.82            0.824 MHz (16.5%) at ss  model, fitted to transistor block runs               met
loopgain_bw_high            at most 15 MHz      9.762            6.602            13.91            1.09 MHz (7.3%) at ff    model, fitted to transistor block runs               met
loopgain_margin             at least 55 deg     63.37            65.2             60.79            5.792 deg (10.5%) at ff  model, fitted to transistor block runs               met
loopgain_relock             at most 1000 ns     156              248              68               752 ns (75.2%) at ss     model around the RTL in Icarus                       met
model_settling              -20 to 20 %         -3.802           -2.998           -2.26            16.2 % (81.0%) at tt     transistors, settling run (tt, ss), whole loop (ff)  met
loop_correction             at least 1          1                1                1                0 (0.0%) at tt           transistors, settling run (tt, ss), whole loop (ff)  met
preset_settle               at most 200 ns      112.3            167.6            69.92            32.39 ns (16.2%) at ss   transistors                                          met
servo_tracking              at least 0.5        0.8887           0.6717           0.9106           0.1717 (34.3%) at ss     transistors                                          met
follower_tracking           at least 0.5        0.9339           0.7924           0.958            0.2924 (58.5%) at ss     transistors                                          met
wake_release (at 125 C)     at least 10 cycles  not in this run  not in this run  not in this run  not in this run          transistors                                          not measured
wake_pfd_start (at 125 C)   4 to 4.15 ns        not in this run  not in this run  not in this run  not in this run          transistors                                          not measured
wake_correction (at 125 C)  at least 1          not in this run  not in this run  not in this run  not in this run          transistors                                          not measured
==========================  ==================  ===============  ===============  ===============  =======================  ===================================================  ============

.. </part own>

.. <part standby>

==============================================  ======  ===============  ===============  ===============  ===============
Figure                                          Unit    tt, 125 C        ss, 125 C        ff, 125 C        tt, 25 C
==============================================  ======  ===============  ===============  ===============  ===============
Ring restart to the divider's release           cycles  10               10               not in this run  not in this run
Release edge to the PFD's first pulse           ns      4.026            4.033            not in this run  not in this run
First phase error after the release             ps      153.1            356.4            not in this run  not in this run
First fine correction on vfine                  mV      84.34            116.3            not in this run  not in this run
First correction takes the error's sign (1)             1                1                not in this run  not in this run
Ring frequency on wake against the held target  %       not in this run  not in this run  not in this run  not in this run
Frequency after 10 us of standby                %       0.0568           0.0598           not in this run  not in this run
Relock after the wake                           ns      not in this run  not in this run  not in this run  not in this run
Standby power of the whole IP                   uW      6.547            4.944            not in this run  not in this run
==============================================  ======  ===============  ===============  ===============  ===============

.. </part standby>

.. <part power>

================================================  ===============  =======  =======
Block                                             tt               ss       ff
================================================  ===============  =======  =======
Whole analog IP (mW)                              2.208            1.552    3.225
Divider at N = 28 (mW)                            0.03434          0.02978  0.04084
Output buffer into 20 fF (mW)                     0.1178           0.1179   0.117
Output buffer's clock (GHz)                       7.281            7.448    7.116
Ring, bias, pumps, PFD and reference buffer (mW)  2.056            1.404    3.067
Standby, whole IP (uW)                            not in this run
================================================  ===============  =======  =======

.. </part power>

.. <part jitter>

===================================  ========  ========  ========
Source (model estimate)              tt (ps)   ss (ps)   ff (ps)
===================================  ========  ========  ========
Ring (stages and starving bias)      2.245     3.061     1.577
Fine node (R1, divider, attenuator)  0.9216    0.9357    0.8669
Fine pump                            0.2845    0.2905    0.2649
Coarse pump                          0.105     0.1191    0.08822
Divider                              0.0597    0.07979   0.04108
Reference buffer                     0.01673   0.02386   0.01098
Reference source                     0.001352  0.001222  0.001287
Total                                2.447     3.218     1.821
===================================  ========  ========  ========

.. </part jitter>

.. <part supply>

=================================================  ====  ======  ======  ======
Figure                                             Unit  tt      ss      ff
=================================================  ====  ======  ======  ======
Supply pushing at the 7.0 GHz lock point           %/V   249.8   247     224.1
Band of the lock point                                   4       0       13
vcoarse of the lock point                          V     0.3355  0.3157  0.3575
Frequency at the corner's supply                   GHz   7       7.001   7.001
Supply after the 5% drop                           V     0.665   0.6318  0.6982
Frequency after the 5% drop                        GHz   6.388   6.426   6.424
Frequency move for a 10 mV step, from the pushing  %     2.498   2.47    2.241
=================================================  ====  ======  ======  ======

.. </part supply>

.. <part cpu>

=================================  ===========  ========  ========  ============
Run                                tt (min)     ss (min)  ff (min)  In all (min)
=================================  ===========  ========  ========  ============
divider                            5.8          5.5       6.3       17.5
flow                               not printed                      not printed
glitch                             1.7          1.7       1.9       5.3
hold at 125 C                      23.2         22.9      16.2      62.3
hold                               5.9                              5.9
logic                              not printed                      not printed
loop                               23.1         24.2      30.5      77.8
loopgain                           4.2          3.9       4.4       12.5
mismatch                           4.7                              4.7
model                              19.4         20.6      20.7      60.6
preset                             0.1          0.1       0.1       0.3
vco                                13.1         12.8      14.3      40.2
fault coarse_preset_fins, preset   0.1          0.1       0.1       0.3
fault filter_c1_unit, loopgain     4.3          4.1       4.2       12.7
fault flow_div_period_ns, flow     not printed                      not printed
fault logic_entry_count, logic     not printed                      not printed
Every bench that printed its time                                   300.0
=================================  ===========  ========  ========  ============

The spec check took 51.3 minutes of wall time and the faults check 6.1, as signoff gave them. The whole run took 323.0 CPU-minutes and 58.9 minutes of wall time under GNU time.

.. </part cpu>

.. <part faults>

==================  ====================  ======
Fault               Must fail             Result
==================  ====================  ======
logic_entry_count   spec:logic_bench      caught
filter_c1_unit      spec:loopgain_margin  caught
coarse_preset_fins  spec:preset_settle    caught
flow_div_period_ns  spec:flow_setup       caught
==================  ====================  ======

.. </part faults>

.. <part pending>

.. list-table::
   :header-rows: 1

   * - Item
     - In this run
     - Reason
   * - hold
     - 
     - the hold bench runs entry on the whole top with the logic, 10 us of static standby and eight reference cycles on the analog top, and the wake, at both ends of the locked range (failure note 33.3), but the model's relock from the vcoarse and vfine that it holds is not built, and it takes 932 to 1474 CPU-s a corner at 125 C against a budget of about 540 (failure note 33.5); one reference run a corner and a wake that stops at the frequency read at the second end are still to be done
   * - wire_loads
     - 
     - with every wire load doubled the loop bench met every row at every corner (make wire-loads on e21ba69, doc/wire_loads.rst); on the final circuits (a322363) the divider counts every ratio at tt, ss and ff (failure note 37.1) and the coarse pump's zero-charge point is +1.43, +1.84 and +1.19 ps (failure note 35.3), but mismatch_offset at tt is 10.53 ps against 10 ps (signoff sim signoff/ermis.toml mismatch --corner tt --at cwire=3e-16; 10.6 ps on e21ba69, failure note 31.2, no mend tried for the wire loads), and the whole wire-load sweep has not been remade on the final circuits
   * - crossing_mismatch_cold
     - 
     - at ss and -40 C the mismatch bench gives a worst static phase offset of 14.4 ps against the 10 ps of mismatch_offset, which is held at tt alone (signoff sim signoff/ermis.toml mismatch --corner ss --at temp=-40 on a322363; 14.29 ps on dda40ce); the rest comes from source-to-replica mismatch and from output and dump switches barely on at -40 C; 32-fin sources (14.41 ps), lvt switches (15.53 ps), slvt switches (15.66 ps), 64-fin sources (failure note 27.2) and the coarse pump's 4-fin switch drivers with a 2-fin replica down switch (failure note 35) were tried; at ff with R and C 20% high the same bench now gives 9.82 ps
   * - hold_standby_27c
     - 
     - at tt and 27 C the static standby deck's operating point does not converge (gmin and source stepping fail, "trouble with node ref_in"), so the hold bench prints no standby_uw for the stretch row standby_power; rshunt, 10 fF on ref_in, Gear, Sparse, free held nodes, a .nodeset from the 125 C point and uic starts were tried (failure note 33.4); at 125 C it gives 4.9 to 8.6 uW
   * - ci_time
     - 
     - the CI run of 57c9506 took 58.9 minutes and 323 CPU-minutes (19 252 s user and 125 s system under /usr/bin/time) against the budget of 200; the flow bench and its fault add about 7 CPU-minutes each, the hold bench in parts took 354 to 1394 CPU-s a corner, and the model and vco benches took 19 to 21 and 13 to 14 CPU-minutes a corner against 14 and 8 to 11 in the run of 7b52227, with the machine's load up to 19 on 8 cores; the cuts tried found about 1.5 CPU-minutes (failure notes 34.1 to 34.4), and the hold bench's single reference run a corner and its shorter second wake are not done

.. </part pending>

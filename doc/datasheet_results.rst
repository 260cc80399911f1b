.. This file is written by python -m ermis.datasheet from no sign-off run.
   It is not edited by hand.

.. <part run>

No sign-off run has been read into these tables, so every figure is written as not in this run. They are rewritten from the output of a whole signoff run by python -m ermis.datasheet.

.. </part run>

.. <part limits>

=====================  ===============  ===============  ===============  ===============  ===============  ============================================================  ========================
Row                    Limit            tt               ss               ff               Least margin     Source                                                        Status
=====================  ===============  ===============  ===============  ===============  ===============  ============================================================  ========================
range_low              at most 4 GHz    not in this run  not in this run  not in this run  not in this run  transistors                                                   not in this run
range_high             at least 7 GHz   not in this run  not in this run  not in this run  not in this run  transistors                                                   not in this run
band_overlap           at least 3 %     not in this run  not in this run  not in this run  not in this run  transistors                                                   not in this run
loop_bw_low            at least 5 MHz   not in this run  not in this run  not in this run  not in this run  model, fitted to transistor block runs                        not in this run
loop_bw_high           at most 15 MHz   not in this run  not in this run  not in this run  not in this run  model, fitted to transistor block runs                        not in this run
phase_margin           at least 55 deg  not in this run  not in this run  not in this run  not in this run  model, fitted to transistor block runs                        not in this run
relock                 at most 1000 ns  not in this run  not in this run  not in this run  not in this run  model around the RTL in Icarus                                not in this run
cold_start             at most 5 us     not in this run  not in this run  not in this run  not in this run  model around the RTL in Icarus                                not in this run
jitter                 at most 5 ps     not in this run  not in this run  not in this run  not in this run  model estimate from simulated sensitivities and device noise  not in this run
jitter_stretch         at most 4.5 ps   not in this run  not in this run  not in this run  not in this run  model estimate from simulated sensitivities and device noise  not in this run, stretch
wake_drift (at 125 C)  -0.3 to 0.3 %    not in this run  not in this run  not in this run  not in this run  transistors                                                   not in this run
standby_power          at most 50 uW    not in this run                                    not in this run  transistors                                                   not in this run, stretch
runt_free              at most 0        not in this run  not in this run  not in this run  not in this run  transistors                                                   not in this run
lock_typical           at most 10 ps    not in this run                                    not in this run  transistors                                                   not in this run
lock_corners           at most 10 ps    not in this run  not in this run  not in this run  not in this run  transistors                                                   not in this run
ref_spur               at most -35 dBc  not in this run  not in this run  not in this run  not in this run  transistors                                                   not in this run
power                  at most 10 mW    not in this run                                    not in this run  transistors                                                   not in this run
model_agreement        at most 20 %     not in this run  not in this run  not in this run  not in this run  transistors                                                   not in this run
divide_ratio           at most 0        not in this run  not in this run  not in this run  not in this run  transistors                                                   not in this run
mismatch_offset        at most 10 ps    not in this run                                    not in this run  transistors                                                   not in this run
logic_bench            at most 0        not in this run                                    not in this run  RTL in Icarus                                                 not in this run
logic_reset            at most 0        not in this run                                    not in this run  RTL in Icarus                                                 not in this run
flow_routing           at most 0        not in this run                                    not in this run  routed netlist                                                not in this run
flow_setup             at least 0 ps    not in this run                                    not in this run  routed netlist                                                not in this run
flow_hold              at least 0 ps    not in this run                                    not in this run  routed netlist                                                not in this run
=====================  ===============  ===============  ===============  ===============  ===============  ============================================================  ========================

.. </part limits>

.. <part own>

==========================  ==================  ===============  ===============  ===============  ===============  ======================================  ===============
Row                         Limit               tt               ss               ff               Least margin     Source                                  Status
==========================  ==================  ===============  ===============  ===============  ===============  ======================================  ===============
coarse_zero                 -2 to 2 ps          not in this run  not in this run  not in this run  not in this run  model, fitted to transistor block runs  not in this run
loopgain_bw_low             at least 5 MHz      not in this run  not in this run  not in this run  not in this run  model, fitted to transistor block runs  not in this run
loopgain_bw_high            at most 15 MHz      not in this run  not in this run  not in this run  not in this run  model, fitted to transistor block runs  not in this run
loopgain_margin             at least 55 deg     not in this run  not in this run  not in this run  not in this run  model, fitted to transistor block runs  not in this run
loopgain_relock             at most 1000 ns     not in this run  not in this run  not in this run  not in this run  model around the RTL in Icarus          not in this run
model_settling              -20 to 20 %         not in this run  not in this run  not in this run  not in this run  transistors                             not in this run
loop_correction             at least 1          not in this run  not in this run  not in this run  not in this run  transistors                             not in this run
preset_settle               at most 200 ns      not in this run  not in this run  not in this run  not in this run  transistors                             not in this run
servo_tracking              at least 0.5        not in this run  not in this run  not in this run  not in this run  transistors                             not in this run
follower_tracking           at least 0.5        not in this run  not in this run  not in this run  not in this run  transistors                             not in this run
wake_release (at 125 C)     at least 10 cycles  not in this run  not in this run  not in this run  not in this run  transistors                             not in this run
wake_pfd_start (at 125 C)   4 to 4.15 ns        not in this run  not in this run  not in this run  not in this run  transistors                             not in this run
wake_correction (at 125 C)  at least 1          not in this run  not in this run  not in this run  not in this run  transistors                             not in this run
==========================  ==================  ===============  ===============  ===============  ===============  ======================================  ===============

.. </part own>

.. <part standby>

==============================================  ======  ===============  ===============  ===============  ===============
Figure                                          Unit    tt, 125 C        ss, 125 C        ff, 125 C        tt, 25 C
==============================================  ======  ===============  ===============  ===============  ===============
Ring restart to the divider's release           cycles  not in this run  not in this run  not in this run  not in this run
Release edge to the PFD's first pulse           ns      not in this run  not in this run  not in this run  not in this run
First phase error after the release             ps      not in this run  not in this run  not in this run  not in this run
First fine correction on vfine                  mV      not in this run  not in this run  not in this run  not in this run
First correction takes the error's sign (1)             not in this run  not in this run  not in this run  not in this run
Ring frequency on wake against the held target  %       not in this run  not in this run  not in this run  not in this run
Frequency after 10 us of standby                %       not in this run  not in this run  not in this run  not in this run
Relock after the wake                           ns      not in this run  not in this run  not in this run  not in this run
Standby power of the whole IP                   uW      not in this run  not in this run  not in this run  not in this run
==============================================  ======  ===============  ===============  ===============  ===============

.. </part standby>

.. <part power>

================================================  ===============  ===============  ===============
Block                                             tt               ss               ff
================================================  ===============  ===============  ===============
Whole analog IP (mW)                              not in this run  not in this run  not in this run
Divider at N = 28 (mW)                            not in this run  not in this run  not in this run
Output buffer into 20 fF (mW)                     not in this run  not in this run  not in this run
Output buffer's clock (GHz)                       not in this run  not in this run  not in this run
Ring, bias, pumps, PFD and reference buffer (mW)  not in this run  not in this run  not in this run
Standby, whole IP (uW)                            not in this run
================================================  ===============  ===============  ===============

.. </part power>

.. <part jitter>

===================================  ===============  ===============  ===============
Source (model estimate)              tt (ps)          ss (ps)          ff (ps)
===================================  ===============  ===============  ===============
Ring (stages and starving bias)      not in this run  not in this run  not in this run
Fine node (R1, divider, attenuator)  not in this run  not in this run  not in this run
Fine pump                            not in this run  not in this run  not in this run
Coarse pump                          not in this run  not in this run  not in this run
Divider                              not in this run  not in this run  not in this run
Reference buffer                     not in this run  not in this run  not in this run
Reference source                     not in this run  not in this run  not in this run
Total                                not in this run  not in this run  not in this run
===================================  ===============  ===============  ===============

.. </part jitter>

.. <part supply>

=================================================  ====  ===============  ===============  ===============
Figure                                             Unit  tt               ss               ff
=================================================  ====  ===============  ===============  ===============
Supply pushing at the 7.0 GHz lock point           %/V   not in this run  not in this run  not in this run
Band of the lock point                                   not in this run  not in this run  not in this run
vcoarse of the lock point                          V     not in this run  not in this run  not in this run
Frequency at the corner's supply                   GHz   not in this run  not in this run  not in this run
Supply after the 5% drop                           V     not in this run  not in this run  not in this run
Frequency after the 5% drop                        GHz   not in this run  not in this run  not in this run
Frequency move for a 10 mV step, from the pushing  %     not in this run  not in this run  not in this run
=================================================  ====  ===============  ===============  ===============

.. </part supply>

.. <part cpu>

=================================  ========  ========  ========  ============
Run                                tt (min)  ss (min)  ff (min)  In all (min)
=================================  ========  ========  ========  ============
Every bench that printed its time                                0.0
=================================  ========  ========  ========  ============

The spec check took not in this run minutes of wall time and the faults check not in this run, as signoff gave them. The CPU and wall time of the whole run under GNU time are not in this run.

.. </part cpu>

.. <part faults>

==================  ====================  ===============
Fault               Must fail             Result
==================  ====================  ===============
logic_entry_count   spec:logic_bench      not in this run
filter_c1_unit      spec:loopgain_margin  not in this run
coarse_preset_fins  spec:preset_settle    not in this run
==================  ====================  ===============

.. </part faults>

.. <part pending>

.. list-table::
   :header-rows: 1

   * - Item
     - In this run
     - Reason
   * - ermis:spec:wake_drift
     - not in this run
     - the hold bench runs the wake from held codes on transistors, but not yet the 10 us of standby at 125 C with vcoarse at both ends of its locked range, so it prints no wake_error_pct
   * - ermis:spec:flow_routing
     - not in this run
     - the logic's OpenROAD flow script is not built yet
   * - ermis:spec:flow_setup
     - not in this run
     - the logic's OpenROAD flow script is not built yet
   * - ermis:spec:flow_hold
     - not in this run
     - the logic's OpenROAD flow script is not built yet
   * - hold
     - not in this run
     - hold bench: 10 us standby at 125 C with the reference running, vcoarse at both ends of its locked range, wake frequency read before the pumps act, standby power; the wake from held codes is built
   * - flow
     - not in this run
     - the logic through the ASAP7 OpenROAD flow by one short script
   * - faults
     - not in this run
     - three of the four planted faults are built (logic_entry_count on the logic bench, filter_c1_unit on the loopgain bench, coarse_preset_fins on the preset bench); the fault in the logic's layout flow is not built
   * - wire_loads
     - not in this run
     - with every wire load doubled (make wire-loads on e21ba69, doc/wire_loads.rst) the loop bench meets every row at every corner, ss included, but the divider at ss counts 28 at N = 27 with its input at 7.43 GHz, mismatch_offset at tt is 10.6 ps against 10 ps, and coarse_zero is +2.16, +2.02 and +2.23 ps at tt, ss and ff against 2 ps (failure notes 31.1 and 31.2); no mend tried yet
   * - crossing_mismatch_cold
     - not in this run
     - at ss and -40 C the mismatch bench gives a worst static phase offset of 14.29 ps against the 10 ps of mismatch_offset, which is held at tt alone (make crossings on dda40ce); the coarse servo and dump follower now track vcoarse from 0.15 to 0.55 V with complementary slvt input pairs, and the rest comes from source-to-replica mismatch and from output and dump switches barely on at -40 C, whose share grew with the junction capacitance; 32-fin sources (14.41 ps), lvt switches (15.53 ps), slvt switches (15.66 ps) and 64-fin sources were tried (failure note 27.2)
   * - crossing_mismatch_rc_high
     - not in this run
     - at ff with R and C 20% high the mismatch bench gives a worst static phase offset of 10.12 ps against 10 ps (make crossings on dda40ce), with the same causes and attempts as at ss and -40 C (failure note 27.2)
   * - datasheet
     - not in this run
     - the datasheet, after standby entry, hold and wake are measured at every corner
   * - crossing_cold_start_cold
     - not in this run
     - at ss and -40 C the model bench's cold start at N = 28 ends on band 0 with the ring one band step and a count (14.0%) fast of the map, band 0 falls only 9.4% from vcmid to vcoarse 0.2 V there, cal_fail rises and lock comes at 10.98 us against 5 us (model, signoff sim model --corner ss --at temp=-40 on e21ba69, failure note 30.1); no mend tried yet
   * - crossing_loop_bw_rc_low
     - not in this run
     - at ss with R and C 20% low the model bench's least fine-loop bandwidth is 4.99 MHz against 5 MHz, and the pull-in gear's margin 45.6 degrees (model, on e21ba69, failure note 30.2); no mend tried yet
   * - crossing_coarse_zero_rc_high
     - not in this run
     - at ff with R and C 20% high the coarse pump's zero-charge point at vcoarse 0.2 V is +2.57 ps against the 2 ps of coarse_zero (transistors, model bench on e21ba69, failure note 30.3); no mend tried yet

.. </part pending>

===============================
ERMIS design review of the plan
===============================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the
specification, the plan and the limits, and who reported only faults that they
could show with a worked case. The table below lists each finding with its
severity, the fix that the plan now carries, and the test or run that covers it.
A test that belongs to a part not yet built is named with that part, and the
part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - In lock vfine sits at Vmid + Icp_f Rd dt/T_ref. With Icp_f Rd = 100 V, pump
       mismatch and coarse-node leakage moved vfine 0.4 V, past its swing, so a
       wake that reset vfine missed the 0.3% row.
     - Breaks wake drift, lock and relock
     - Rd = 100 kOhm and Icp_c = 8 uA (Icp_f Rd = 10 V), coarse leakage at most
       4 nA, and vfine held in standby by opening the divider (filter ``hold``).
     - Hold bench from a settled lock with the worst mismatch seed at 125 C
       (not built); model run of 1 ms with the measured leakage (not built).
   * - R2
     - A binary bank gives steps from about 8% at band 0 to 2% at band 31, so a
       search one band and one count off left up to 9.1%, beyond an 11% span.
     - Breaks cold start
     - Every band's coarse span is at least twice the largest step plus 3%.
     - vco bench prints ``step_max_pct`` and ``span_min_pct`` at every corner;
       model cold start from the largest step plus one count, both signs
       (model bench, ``coldstart_us``).
   * - R3
     - At 2 uA the coarse pump pulled in 5.6% in 3.3 to 3.6 us, and cold start
       came to 5.0 to 5.3 us; a cal_fail timer from reset flagged good parts.
     - Breaks cold start
     - Icp_c = 8 uA, and the cal_fail timer starts when the presets open.
     - Model cold start at every corner (model bench); logic bench case
       ``slow_pull_in``, a healthy pull-in at half the coarse current that must
       not set cal_fail.
   * - R4
     - vfine was not preset for the band search, so the search decided with the
       ring 1 to 2.4% slow after power-up.
     - Breaks cold start
     - The filter ties vfine to vmid while ``preset`` is high.
     - Model and logic-bench cold start at ss from discharged capacitors (not
       built).
   * - R5
     - A valid wake had no time limit, and a slow relock reran the search.
     - Breaks an invariant
     - A wake is valid only within the HOLD register's time, and a valid wake
       that misses relock keeps its band and sets WAKE_FAIL.
     - Logic bench cases ``hold_limit`` (a wake at the limit and one cycle past
       it) and ``wake_fail`` (a valid wake that does not relock keeps its
       band).
   * - R6
     - The search judged bands 0 and 31 at vcmid while the range rows measure
       them at the ends of the coarse range, so cal_fail fired on a part that
       could lock.
     - Breaks cold start at ss and ff
     - A search ending at band 0 or 31 closes the loop, and only the lock
       timeout sets cal_fail.
     - Logic bench cases ``band_zero_reaches`` and ``band_zero_short`` around
       the model's plant, with band 0 topping out at 7.0 and 6.9 GHz.
   * - R7
     - The output gate latch took an enable from the reference domain, which
       could clip a pulse inside the latch aperture.
     - Risk to the runt-free invariant
     - out_en passes two flip-flops on the clock's falling edge before the latch.
     - glitch bench, enable swept in 1 ps steps over +/-20 ps of a rising edge,
       both ways, at every corner.
   * - R8
     - At ff the zero moved to 3.77 MHz with the crossover near 8.7 MHz, leaving
       1.3 degrees of phase margin to spare.
     - Risk to phase margin
     - C1/C2 of 20 or more (C2 = 0.15 pF).
     - Model phase margin on every ratio at its own band at every corner
       (``pm_min_deg``).
   * - R9
     - Run in series, the typical corner took 59 CPU-minutes and a 1 ps transistor
       loop alone 34 minutes.
     - Risk to CI time
     - Every bench at every corner runs as its own job, the loop runs 300 ns at a
       2 ps maximum step, and the CPU time of each bench is recorded.
     - CPU time of every bench from a whole ``signoff run`` in a clean clone
       (section 5 of the README).

2. Cases from a second reading
==============================

A second reading of the plan raised five more cases, none of them simulated at
the time. Their status is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A RATIO write before lock changed N without a new search, so a write of
       N = 16 during pull-in from a 7 GHz band ended in cal_fail until reset.
     - Breaks cold start after a ratio change
     - Every accepted RATIO write outside standby restarts the search and clears
       cal_fail, whatever the lock state.
     - Logic bench cases of writes during search, during pull-in and after
       cal_fail (logic bench cases ``ratio_writes`` and
       ``ratio_write_after_cal_fail``).
   * - S2
     - With the PFD enabled by pump_en after the divider's release, the PFD
       could miss the reference edge and read almost a whole cycle of error on
       wake.
     - Breaks relock
     - The analog top has its own ``pfd_en``, which the logic releases on the
       same reference edge as the divider, before the next edge pair.
     - Logic bench case ``valid_wake`` (one release edge, 10 cycles after the
       ring restarts); the wake on transistors with the logic through d_cosim
       is not built.
   * - S3
     - Standby requested right after the lock flag kept a vfine offset of up to
       80 mV, whose 32 ps static error needs 3.6 us to centre.
     - Breaks relock
     - Standby entry waits until centring has finished, and the relock run
       starts from the largest vfine offset that entry allows.
     - Model relock from the static vfine offset after centring and the
       measured 10 us droop at 125 C (``relock_ns``); logic bench cases
       ``standby_after_new_search`` and ``standby_when_not_locked``.
   * - S4
     - A hold bench run at vcoarse = vcmid sees no voltage across the preset
       switch and balanced pump leakages, so it hides the leakage in use.
     - Hides a wake-drift failure
     - The hold bench runs with vcoarse at both ends of its locked range and
       measures the wake frequency before the pumps act.
     - Hold bench (not built).
   * - S5
     - Nothing bounded the time for Cc to settle from 0 V to vcmid before the
       band search decides.
     - Breaks cold start
     - vcmid comes from a divider of 2 kOhm or less, and the preset switch is
       1 kOhm or less, so 20 pF settles within 0.2 us.
     - preset bench, coarse node from 0 V on transistors, held by the project's
       own row preset_settle (at most 200 ns) at every corner.

3. Second review of the plan
============================

When the first loop had landed, the logic, the model, the budgets and the
benches of the plan were reviewed again from the specification, the limits and
the plan alone, with each case worked by hand and in a small per-cycle loop
model. The five findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R10
     - Standby entry waited 4096 cycles after the first lock only. After a new
       search lock rose at ss with vfine 50 mV off Vmid, and a standby request
       then was taken at once, so the next wake started 22 ps off. A request
       after cal_fail waited for a count that never started.
     - Breaks relock, leaves a state stuck
     - The 4096-cycle count restarts at every rise of lock, and a request while
       not locked enters standby at once.
     - Logic bench cases of standby at the first cycle of lock after a new
       search and after cal_fail; model relock from the largest vfine offset
       that entry allows.
   * - R11
     - At ff R1 and C1 both fall by 20%, so the zero moves to 3.8 MHz while the
       crossover stays near 7 MHz. With the measured fine gain share of 0.081 /V
       and coarse share of 1.44 /V the margin came to 51.5 to 52.8 degrees.
     - Breaks phase margin
     - C1 of 4.5 pF. The margin came to 59.9 degrees at ff with Cc at 20 pF,
       and to 56.8 degrees with the 10 pF that the cold start needs.
     - Model phase margin on every ratio at its own band at every corner
       (``pm_min_deg``).
   * - R12
     - The ring's first nanoseconds after a restart run 0.2 to 0.3% fast, and
       the pumps started on the next edge, so the wake error plus droop came to
       0.37% against 0.3%. Two different caps were given for vcoarse leakage.
     - Risk to wake drift
     - The divider and PFD are released at least 10 cycles after the ring
       restarts, and the vcoarse leakage cap is 2.8 nA.
     - Logic bench wake case (release edge counted from ring_en); hold bench
       (not built).
   * - R13
     - A model with 1.4 or 0.7 times the true loop gain stays within 16 to 17%
       of the step, inside the 20% agreement row, while its settling time is
       27 to 30% off.
     - Risk that a wrong model passes
     - The loop bench also prints the settling-time difference, held by a
       project row at 20%.
     - Row ``model_settling``; a pytest case with 1.4 times the gain, which
       must fail it.
   * - R14
     - The benches alone came to 195 of 200 CPU-minutes, and every fault reruns
       its row at every corner.
     - Risk to CI time on two cores
     - The loop bench is cut to about 22 CPU-minutes a corner, the other benches
       are trimmed, and faults are counted in the budget.
     - CPU time of every bench and fault from the CI run (README).

4. Review of the first loop
===========================

The first transistor loop was reviewed from its netlists, its benches and its
CI run, with short block simulations where a suspicion needed one. Findings L1
to L10 were repaired with the logic and the model, and L11 to L14 with the
margins.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The vco bench and the loop's preset timed the ring from 0.8 ns over as
       few as four periods, 0.2 to 0.3% fast, so the ss preset sat 0.3% off
       and took most of the 18.2 ps that missed lock_corners.
     - Breaks lock at ss
     - The ring is timed only once its period drifts less than 0.01% over the
       window, and the run fails otherwise.
     - pytest case with a settling ring record; vco and loop benches at every
       corner.
   * - L2
     - phase_error_ps was the worst of the last 20 cycles with no check that
       the error had stopped moving.
     - False pass of lock rows
     - The loop bench fails if the error moves by more than 1 ps over those
       cycles.
     - pytest case with a drifting lock record.
   * - L3
     - cp_coarse's dump node was held at mid-rail and did not follow the
       output, so its zero-charge point moved from -16 to +15 ps over vcoarse
       0.2 to 0.5 V at tt.
     - Breaks lock at every corner
     - The dump node follows the output through a follower, as in cp_fine.
     - Project row ``coarse_zero``, within 2 ps at vcoarse 0.2, 0.35 and
       0.5 V, at every corner (model bench).
   * - L4
     - ring_tune's attenuator was a 2 um device, 95 times the only gate length
       that the models are fitted at, and the fine gain share moved to 0.158
       and 0.074 /V at the crossings.
     - Risk to phase margin and bandwidth
     - An ideal resistor, and no device longer than 84 nm.
     - Model bandwidth and margin at every corner; vco bench.
   * - L5
     - The ring draws 0.14 mW of its 1.5 mW budget, so its thermal floor alone
       is near 1.2 ps, and the attenuator adds an estimated 1.3 to 1.9 ps.
     - Risk to jitter
     - The ring's starving-bias chain runs eight times its current and the
       attenuator a quarter of its impedance, because the model's jitter by
       source showed the bias mirrors' white noise to dominate.
     - Model jitter by source at every corner, and the phase noise plot.
   * - L6
     - 13 of 45 single mutations of the measurement code survived its tests.
     - False pass of any row
     - Drifting, nonlinear, non-monotonic and one-sample cases, and a
       known-answer test for every figure that a bench computes.
     - The project's mutation script (``tests/mutate.py``) and pytest.
   * - L7
     - The ring drove an inverter and 3 fF, and the divider an inverter, in
       place of their next stages.
     - Optimistic range and count figures
     - The real next stages: the divider's input and the output buffer with
       20 fF after the ring, the PFD after the divider.
     - vco and divider benches.
   * - L8
     - settle_ns was measured against vcoarse's own final value, not vcmid.
     - False pass of preset_settle
     - Measured against vcmid, failing when the final value is more than 20 mV
       from it.
     - preset bench; pytest case with a final value off vcmid.
   * - L9
     - signoff runs only benches that a row reads, so the frontend bench never
       ran in CI and the leakage figures were checked nowhere.
     - Unchecked figures
     - The frontend bench leaves the configuration, and the model bench
       measures what the model needs.
     - The CI run's folders hold a run of every bench.
   * - L10
     - .ci/run installed python3-venv only when python3 was missing, and the
       README quoted an older commit's run.
     - CI fails on a bare machine
     - python3-venv is installed whenever ``python3 -m venv`` fails, and the
       README quotes the landing commit's run.
     - ``.ci/run`` in a clean clone with an empty HOME.
   * - L11
     - The pumps' current sources ran near 0.5 uA a fin in weak inversion, so
       over ten seeds the coarse pump's up/down mismatch had a sigma near 27%,
       and with the 51 ps overlap two seeds gave 38 and 13 ps of static
       offset against 10 ps.
     - Breaks mismatch_offset
     - The second cut's coarse mirror legs are 32 fins at 84 nm in stronger
       inversion, and the PFD's overlap is 28 ps at tt.
     - mismatch bench over ten fixed seeds at tt (mismatch_offset).
   * - L12
     - With cwire doubled the PFD's reset loop slowed while the window chain
       did not, so slip fired at 20 ps at ss and the lock count never
       completed with 15 to 20 ps of static error.
     - Breaks cold start with doubled wire loads
     - A window chain of stacked RVT inverters with small gate loads, whose
       delay tracks the reset loop, and 2-fin samplers.
     - The model bench prints slip_window_ps at every corner, and the
       doubled-wire-load sweep gives it with cwire 0.30 fF.
   * - L13
     - runt_free is about standby entry and exit, but the glitch bench only
       toggled out_en on a running ring, and counted a runt only below 0.4 of
       the half period.
     - False pass of runt_free
     - The glitch bench adds the logic's standby entry and exit, recorded
       from the RTL in Icarus, with the ring stopping and restarting, and
       counts a runt below 0.8 of the half period or short of 10% or 90% of
       the supply.
     - glitch bench at every corner.
   * - L14
     - The divider ran at 1.1 times its target only, while the band search
       presents up to 8.4 GHz, and never below nominal at 125 C.
     - Risk to divide_ratio
     - The divider bench sweeps N = 16 and 28 from 0.9 times the target to
       1.05 times band 0 at the middle of the coarse range, at the PFD's
       load, beside every N at 1.1 times its target.
     - divider bench at every corner.

5. Review of the model, the logic and the corners
=================================================

When the model, the logic and every corner had landed, the first cut was read
again from its leaf cells, its benches, its RTL and a whole CI run in a clean
clone, with block runs at single corners and the model on that run's fitted
parameters. Findings M1 to M5 are answered by the second cut of the ring and
the coarse path, and M6 to M14 by repairs of the model, its benches and the
logic. The table lists each finding.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - With cwire doubled, band 0 at ss and vcoarse 0.50 V ran at 6.09 GHz
       against 7.0, because about 1 fF of wire load on each ring node was a
       large share of a 0.5 mW ring's node capacitance.
     - Breaks range_high with doubled loads
     - The ring at four times the current, with the stages, the tuning bias
       and the band bank scaled together and Cfx re-centred at 4.5 fF.
     - vco bench at ss and ff with ``--at cwire=3e-16`` (band 0 at ss at least
       7.7 GHz, band 31 at ff at most 3.6 GHz).
   * - M2
     - At ss with R and C 20% low the phase margin was 47.7 degrees and the
       jitter 6.31 ps, and at the two ff crossings 52.4 and 55.4 degrees.
     - Breaks phase_margin and jitter at the crossings
     - Cc back to 20 pF and C1 from 4.5 to 6.75 pF.
     - Model bench at tt, ss, ff and the four crossings (least margin 62.6
       degrees at the corners and 57.9 at the crossings, jitter at most
       3.41 ps at the crossings, model estimate).
   * - M3
     - The coarse pump's up/down mismatch had a sigma of 34% from quarter-size
       replica mirrors and weakly inverted main mirrors, or 18 ps sigma of
       static offset over a 54 ps overlap.
     - Breaks mismatch_offset
     - Full-size replica, mirror legs at 84 nm and 32 fins, and the PFD's
       reset through sense inverters and two NAND gates (overlap 28 ps at tt).
     - Mismatch bench over ten fixed seeds (``offset_ps`` 8.27 ps at tt).
   * - M4
     - Band 0 at ss ends the search a band short, the loop locks where Kc is
       half its tt value, and coarse centring made cold start 5.23 us.
     - Breaks cold_start at ss
     - A pull-in gear of three times the coarse bias current (2.6 to 2.9
       times at the pump), from the opening of the presets until lock rises
       (logic output ``gear``, bias block and analog top), carried by the
       model's plant and its geared margin. The plant's vfine and vcoarse are
       bounded by the supply, as on transistors.
     - Preset bench (``icp_c_ua``, ``gear_ratio``); model bench cold start and
       ``pm_gear_deg`` at every corner and crossing (2.0 to 2.4 us, at least
       47.7 degrees geared); logic case ``pull_in_gear``; unit tests of the
       geared plant and of the supply bound.
   * - M5
     - The ring gave 4.38 of the 4.48 ps of jitter at tt while the IP used
       0.84 of 10 mW.
     - Thin margin on jitter
     - The second cut's ring, at about 2 mW.
     - Model bench jitter and jitter by source at every corner.
   * - M6
     - The agreement figure divided by the first transistor error, so a
       frequency step from zero error read 276.6%.
     - The row could not judge a step from near zero error
     - Divided by the largest transistor error, and the loop bench runs a
       frequency step of the ring 0.2% fast from zero error at every corner
       and prints the worse agreement.
     - Unit test of a response from zero error; loop bench at every corner.
   * - M7
     - The coarse pump's noise was shaped through the fine pump's path, which
       understates it 17 to 150 times in power below 1 MHz.
     - Wrong equation, small effect
     - Each pump through its own path.
     - Unit test of the coarse pump's shaped density at 10 kHz.
   * - M8
     - jitter_stretch passed at ss by 0.0005 ps, finer than the estimate
       resolves.
     - A claim finer than the method
     - 50 kicks with a periodic spline, a shaping grid of at least 200 points
       a decade, the double-kick linearity checked, and a stretch row within
       1% of its limit reported as within the estimate's resolution.
     - Model bench; unit test of the interpolated ISF against a known sine.
   * - M9
     - The lock figures accepted a divider that stopped 120 ns before the end.
     - A dead divider reads as lock
     - The last paired reference edge must lie within one reference period of
       the record's end.
     - Unit test with a divider that stops early.
   * - M10
     - 1-G in place of 1+G and a source table without the pump passed every
       model and noise test.
     - Tests miss a sign and a source
     - The transfers are tested against the closed-form second-order loop at
       its crossover, and every source is required.
     - Unit tests, each failing on its mutation.
   * - M11
     - A RATIO write during the wake changed p while the sequencer entered
       TRACK on the old band, and the loop stuck with vcoarse at 0 V.
     - Breaks the wake rule, and the loop sticks
     - A write during the wake, or a ratio that differs from the locked one
       at the wake, restarts the band search, and the cal_fail clear includes
       the wake.
     - Logic cases ``ratio_write_during_wake`` and
       ``ratio_write_during_wake_limited``, with the other register cases.
   * - M12
     - Reset had no synchroniser, and reset while running dropped ring_en and
       out_en together.
     - Risk of a metastable start and of a runt on reset
     - Two-flop reset synchronisers on ref_clk and div_clk (asynchronous
       assertion, synchronous release). The gate cannot close before the ring
       stops on reset, and the output's behaviour on reset is stated.
     - Reset test in Icarus with release 10 ps either side of a clock edge and
       on it; logic case ``reset_during_wake``.
   * - M13
     - The ring moved from 7.002 to 6.585 GHz at tt for a 35 mV supply drop.
     - The loop can lose lock on a supply step; no row names it
     - The pushing is printed at the 7.0 GHz lock point at every corner. The
       starving-bias variants tried cost a row or gained little, and none was
       kept.
     - vco bench ``push_pct_per_v`` at every corner.
   * - M14
     - At ss and -40 C the cold start raised cal_fail (15.9 us) with a 28.9 ps
       slip window, and a noise deck found no operating point.
     - Breaks cold_start at a crossing, and the bench cannot judge it
     - The pull-in gear, a slip window that tracks the reset loop with 2-fin
       samplers, and noise decks that start from the trip sweep's node
       voltages.
     - Model bench at ss with ``--at temp=-40``, run to its end (cold start
       2.20 us, slip window 69.0 ps).

6. Review of the margins
========================

When the second cut's margins had landed, a clean clone of it was run through CI
with an empty HOME, and its benches, pending list and logic were read with the
failure notes that the pending rows cite. Findings P1 to P7 are listed below
with their repairs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - Every ngspice run went through a run cache keyed by its expanded deck,
       and a fault's copy of the project held the main run's store, so the C1
       fault made 19 of its 92 runs afresh and read 73 back.
     - The faults' evidence
     - The cache is removed, and every bench and every fault's rerun makes its
       own simulations.
     - The CI run of 58d9064 in a clean clone, with no store in the tree:
       the three faults caught in 146 s of wall time, each on simulations of
       its own.
   * - P2
     - Without the cache the C1 fault reran the whole model bench, about 23
       CPU-minutes a corner, because the phase margin came from the bench that
       also scans the bands and runs the noise.
     - CI time
     - The model script runs as several benches. ``loopgain`` measures the
       loop's values at the lock points alone and gives bandwidth, margins and
       relock, and the C1 fault is aimed at its margin row. The model bench's
       band search reads a bank law fitted to a few bands. The model bench
       still holds the noise runs and the cold start besides the lock point,
       because the locked rows of jitter and cold start read their figures
       from it; separate noise and cold-start benches wait on a change of
       those rows.
     - In the CI run of 58d9064 the C1 fault's rerun took 152, 202 and 166
       CPU-s of the loopgain bench at tt, ss and ff (8.7 CPU-minutes) and gave
       margins of 7.80, 13.26 and 1.94 degrees; the whole CI run of 58d9064 took 191.0
       CPU-minutes and 38.2 minutes of wall time under ``/usr/bin/time``.
   * - P3
     - The loop bench's harness took the logic into pull-in 60 ps before the
       first compared edge, so the PFD was enabled 44 ps ahead of it. With
       doubled wire loads at ss the PFD missed that edge and the lock flag
       never rose, and at normal loads the fine pump's first pulse took the
       wrong sign at tt and ss.
     - A lock row at the wire-load margin, and a start the IP never makes
     - A reference edge takes the logic into pull-in, and the divider's
       release and the PFD's enable follow it as in the logic's own sequence,
       so the first compared pair is whole.
     - Row ``loop_correction`` at every corner (met at tt, ss and ff in the
       CI run of 58d9064, first errors 104, 113 and 91 ps), and the loop
       bench at ss with ``--at cwire=3e-16`` (``make wire-loads`` on e21ba69:
       lock at cycle 40, 1.32 ps after settling, -91.1 dBc, 12.8% agreement,
       -4.3% settling difference, first correction of the error's sign).
   * - P4
     - The coarse pump's replica servo and dump follower took lvt input pairs
       whose gates follow vcoarse, and at 0.2 V (ss and -40 C, ff with R and C
       high) they left their range, giving 32.5 and 29.3 ps of static offset.
     - Offset at two crossings
     - Complementary slvt input pairs in both amplifiers, which track vcoarse
       from 0.15 to 0.55 V at every corner.
     - Rows ``servo_tracking`` and ``follower_tracking`` (least slopes 0.67
       and 0.79 at ss in the CI run of 58d9064), and the mismatch bench at
       both crossings (``make crossings`` on dda40ce): 14.29 ps at ss and
       -40 C and 10.12 ps at ff with R and C high, both still over 10 ps and
       listed in the pending list with their attempts.
   * - P5
     - The logic's flops but the edge counter ran on the reference, so a lost
       reference froze the lock flag high while the PFD drove both control
       nodes to the bottom of their range.
     - A system that trusts the lock flag runs on a wrong clock
     - A reference monitor on the divider clock drops lock, stops both pumps,
       reports REF_LOST in the LOSS register, and takes the wake path when the
       reference returns.
     - Logic bench reference-loss cases, and ``make ref-loss`` (the whole
       transistor loop at tt through a 200 ns loss).
   * - P6
     - The vco bench gave about 250% per volt of supply pushing at the lock
       point, so a 10 mV step slips the loop.
     - Margin in a real supply, held by no row
     - A regulated ring supply is the first design change after the
       specification. The pushing is printed meanwhile.
     - vco bench ``push_pct_per_v`` at every corner.
   * - P7
     - No device line passed junction geometry, so every drain carried its
       overlap capacitance alone.
     - A clause of the specification unmet, and the range margins unproven
     - Junction areas and perimeters on every device from its fins, the 27 nm
       fin pitch and the 25 nm source and drain, with the bank's switches
       halved and Cfx at 3.6 fF to keep band 0 at ss above 7.0 GHz.
     - ``tests/test_junction.py`` (an AC run of the drain), the netlister's
       check of every device, and the vco, divider and glitch benches at every
       corner.


7. Review of the crossings
==========================

When the model and the blocks had been run at the crossings of the operating
ranges and with every wire load doubled, each miss was worked back to its cause
in the circuit, and each repair was run again at the crossing that showed it and
at the CI corners. Findings X1 to X4 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - At ss and -40 °C band 0 fell only 9.4% below vcmid, less than its own
       12.1% step to band 1. A search that ends on band 0 with band 1 just
       under the target leaves the fine path holding the frequency with a
       static error past the slip window, so cal_fail rose and lock came at
       11 us.
     - Breaks cold start at a legal operating point
     - The tuning cell's fixed floor (Nfx) goes from 32 to 24 fins, so the
       coarse input carries more of the starving current at cold and band 0
       falls 14.6% below vcmid there. On every band, corner and crossing the
       coarse range below vcmid must exceed that band's step plus a count.
       A band step in the logic was rejected, because the divider gives
       exactly 64 edges a window in that state.
     - Model bench at ss and -40 °C (failure note 36), and the vco and model
       benches at every corner in CI.
   * - X2
     - With R and C 20% low at ss the least fine-loop bandwidth was 4.99 MHz,
       and the 24-fin floor of X1 raised the fine gain share by about 16%,
       which took ff towards 15 MHz.
     - Bandwidth at two crossings
     - The fine pump's mirrors at 58 and 60 fins (94 uA at vmid), which
       centres the bandwidth between ss with R and C low and ff with R and C
       high.
     - Loopgain bench at ss with R and C 20% low (5.35 to 6.31 MHz, 55.3°),
       at ff with R and C 20% high (12.81 to 13.94 MHz, 56.1°), and at every
       corner in CI.
   * - X3
     - The coarse pump's zero-charge point at vcoarse 0.20 V was +2.57 ps at ff
       with R and C high and over 2 ps with doubled wire loads, because each
       switch's source follows vcoarse and its 10 to 15 ps gate edge reaches
       the moved threshold late.
     - Thin margin on coarse_zero
     - Switch drivers at 4 fins, and the replica's down switch at 2 fins.
     - coarse_zero at every corner in CI, and the model bench at ff with R and
       C high (failure note 35).
   * - X4
     - At ss with doubled wire loads the divider counted 28 at N = 27, because
       the first cell's bn1 could not recover in the 34 ps of clk1 low after
       the second cell's late modout, and the cell swallowed twice.
     - Wrong ratio at the top of the range
     - Nbp2 and Nbp3 at 3 fins and the modout pull-down at 4 fins in every
       TSPC cell.
     - Divider bench at tt, ss and ff with doubled loads (failure note 37.1),
       and at every corner in CI.

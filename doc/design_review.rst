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
       model cold start from the largest step plus one count (not built).
   * - R3
     - At 2 uA the coarse pump pulled in 5.6% in 3.3 to 3.6 us, and cold start
       came to 5.0 to 5.3 us; a cal_fail timer from reset flagged good parts.
     - Breaks cold start
     - Icp_c = 8 uA, and the cal_fail timer starts when the presets open.
     - Model cold start at every corner (not built); logic bench case of a slow
       but healthy pull-in (not built).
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
     - Logic bench waking at the limit and one cycle past it (not built).
   * - R6
     - The search judged bands 0 and 31 at vcmid while the range rows measure
       them at the ends of the coarse range, so cal_fail fired on a part that
       could lock.
     - Breaks cold start at ss and ff
     - A search ending at band 0 or 31 closes the loop, and only the lock
       timeout sets cal_fail.
     - Logic bench around the model at 6.64 and 6.9 GHz tops (not built).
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
     - Model phase margin on every band and ratio at ff (not built).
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
       cal_fail (not built).
   * - S2
     - With the PFD enabled by pump_en after the divider's release, the PFD
       could miss the reference edge and read almost a whole cycle of error on
       wake.
     - Breaks relock
     - The analog top has its own ``pfd_en``, which the logic releases on the
       same reference edge as the divider, before the next edge pair.
     - Wake on transistors with the logic through d_cosim (not built).
   * - S3
     - Standby requested right after the lock flag kept a vfine offset of up to
       80 mV, whose 32 ps static error needs 3.6 us to centre.
     - Breaks relock
     - Standby entry waits until centring has finished, and the relock run
       starts from the largest vfine offset that entry allows.
     - Model relock from that offset and logic-bench entry timing (not built).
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

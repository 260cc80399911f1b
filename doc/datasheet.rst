=========================
ERMIS clock generator IP
=========================

1. Description
==============

ERMIS is an integer-N charge-pump PLL that multiplies a 250 MHz reference by N = 16 to 28 to give a 4.0 to 7.0 GHz clock for a system on chip. It is a pre-layout design on the ASAP7 predictive FinFET models and runs at 0.7 V ±5% from -40 to 125 °C. It can be parked in standby with its band and control voltages held, and a valid wake relocks without a new band search.

Tuning has two paths. A slow coarse pump drives a node that carries only a capacitor (vcoarse), and vcoarse sets the starving current of a three-stage ring. A fast fine pump drives an RC filter whose node (vfine) is held at mid-supply by a resistive divider, and vfine steers a fixed share of the ring's starving current. The fine gain is therefore a fixed fraction of the output frequency, and the fine loop's bandwidth stays put on every band and ratio. In lock the coarse pump integrates the static phase error until vfine is centred again. A five-bit capacitor bank in each ring stage (the band) is chosen by a binary search in the control logic at start-up.

The block diagram is shown below.

::

   ref_in ─► refbuf ─► pfd ─┬─► cp_fine ───► filter (R1 C1 C2, divider to vmid) ─► vfine ──┐
                       ▲    └─► cp_coarse ─► Cc ─────────────────────────────────► vcoarse ─┤
                       │                                                                    ▼
                       └──── divider (4 × TSPC ÷2/3) ◄────────────── ring (3 stages, band[4:0])
                                                                            │
                                      outbuf (glitch-free enable) ◄─────────┴──► clk_out (20 fF)
   bias: ibias_f, ibias_c (three times in the pull-in gear), vmid, vcmid
   logic (ermis_ctrl, on the buffered reference): sequencer, band search, lock detect,
         standby, reference monitor, registers

The blocks are listed in the next table. The leaf cells are xschem schematics, and the ring, the divider and the analog top are SPICE subcircuits built from them.

============  ==========================================================================
Block         Function
============  ==========================================================================
refbuf        Inverter chain that squares the reference
pfd           Tri-state phase detector with a reset delay and a slip window flag
cp_fine       Current-steering fine pump into the filter
cp_coarse     Current-steering coarse pump into Cc, tri-stated in standby, with a preset
              to vcmid and a pull-in gear
filter        R1, C1, C2, the vmid divider (opened in standby) and Cc
ring          Three starved CMOS stages, a binary capacitor bank on each stage
divider       Four TSPC divide-by-2/3 cells, N = 16 + p
bias          Resistor-referenced currents, vmid and vcmid, and the gear leg
outbuf        Output gate that opens and closes on whole pulses only
ermis_ctrl    Sequencer, band search, lock and loss-of-lock detection, standby control,
              reference monitor and registers (SystemVerilog)
============  ==========================================================================

2. Ports
========

2.1 Analog top
--------------

The analog top is the subcircuit ``ermis_analog``. Its ports are given in the next table. The buffered reference (ref) and the divider output (div), which clock the logic, are internal nets of the subcircuit, and the benches reach them by their hierarchical names.

=======================  =========  ============================================================
Port                     Direction  Function
=======================  =========  ============================================================
vdd, vss                 supply     0.7 V ±5%
ref_in                   in         250 MHz reference, driven through 50 Ω
b0 to b4                 in         Band code (band[4:0] of the logic)
p0 to p3                 in         Divider modulus, N - 16 (p[3:0] of the logic)
bias_en                  in         Bias enable
ring_en                  in         Ring enable, low stops the ring in a known state
div_rst                  in         Holds the divider in reset
pfd_en                   in         PFD enable
pump_en                  in         Fine pump enable
coarse_en                in         Coarse pump enable, low tri-states the pump
gear                     in         Coarse pump current three times higher (pull-in gear)
preset                   in         Ties vfine to vmid and vcoarse to vcmid
hold                     in         Opens the vmid divider so that vfine is held
out_en                   in         Output gate enable
clk_out                  out        Output clock, 4.0 to 7.0 GHz into a 20 fF clock-tree load
slip                     out        High when the phase error passed the PFD's window
=======================  =========  ============================================================

2.2 Control logic
-----------------

The control logic is the module ``ermis_ctrl``, clocked by the buffered reference. Its ports are given in the next table.

=====================================  =========  ==================================================
Port                                   Direction  Function
=====================================  =========  ==================================================
ref_clk                                in         Buffered reference (net ref of the analog top)
rst_n                                  in         Reset, asserted at once, released through two
                                                  flip-flops in each clock domain
standby                                in         Standby request, synchronised to ref_clk
reg_addr[2:0], reg_wdata[7:0], reg_we  in         Register write on ref_clk
reg_rdata[7:0]                         out        Register read
div_clk                                in         Divider output (net div of the analog top)
slip                                   in         PFD window flag
band[4:0], p[3:0]                      out        Band code and divider modulus
preset, hold, gear                     out        Analog controls, as in section 2.1
pfd_en, pump_en, coarse_en             out        Detector and pump enables
ring_en, div_rst, out_en, bias_en      out        Ring, divider, output gate and bias controls
lock                                   out        Lock flag
cal_fail                               out        Calibration failure flag
ref_lost                               out        Reference lost, from the divider-clocked monitor
=====================================  =========  ==================================================

3. Registers
============

The registers are eight bits wide and are written on ref_clk. Writes in the first two reference cycles after reset release are lost, and writes to addresses 6 and 7 are ignored. The registers are listed in the next table.

=======  ======  =====  ==============================================================================
Address  Name    Reset  Contents
=======  ======  =====  ==============================================================================
0        RATIO   28     N. A write outside 16 to 28 is ignored and sets ERR. An accepted write
                        outside standby entry and standby restarts the band search and clears
                        cal_fail, and so does one accepted during a wake.
1        CTRL    0x01   Bit 0 run enable, bit 1 forced band enable
2        BAND    16     The band in use (read), or the forced band (write)
3        HOLD    70     Longest valid standby, in units of 256 reference cycles (1.024 us)
4        STATUS         {state[3:0], WAKE_FAIL, ERR, cal_fail, lock}, read only. A write clears ERR
                        and WAKE_FAIL.
5        LOSS    0      {6'b0, REF_LOSS, REF_LOST}. REF_LOST is live, and REF_LOSS is set when a loss
                        is seen and cleared by a write.
=======  ======  =====  ==============================================================================

The state field of STATUS takes the codes in the next table.

====  ======  ===========================================================================
Code  State   Meaning
====  ======  ===========================================================================
0     PARKED  Standby, or run disabled. Bias, ring, divider and pumps off, hold high
1     BIAS    Bias settling for 50 reference cycles, presets on
2     SEARCH  Binary band search, presets on
3     ALIGN   Divider held for 10 cycles, then released with the PFD on one reference edge
4     TRACK   Pull-in and lock, both pumps on
5     ENTRY   Standby entry
6     WAKE    Ring restarted at the held codes, divider held for 10 cycles
7     LOST    Reference lost, pumps tri-stated, ring and output gate running
====  ======  ===========================================================================

A loss of lock in TRACK keeps the band and N. The search runs again only after a RATIO write, a standby request, a run disable, a reset or a loss of the reference, so the system writes RATIO when lock stays low.

HOLD resets to 70 (71.7 us). The model bench at ff on commit e10d6c1 gave a worst standby droop of 0.0276% of the frequency in 10 us at 125 °C, and 0.1% is kept for the ring's own wake error, so a wake at the HOLD limit stays within 0.298% of its frequency before standby.

4. Operating conditions
=======================

The IP is specified over the conditions in the next table.

==============================  ==========================================================
Parameter                       Value
==============================  ==========================================================
Supply                          0.7 V ±5% (0.665 to 0.735 V)
Temperature                     -40 to 125 °C
Reference                       250 MHz, 0 V to vdd with 30 ps edges, through 50 Ω
Divide ratio N                  16 to 28, in steps of 1 (250 MHz)
Output load                     20 fF clock-tree load on clk_out
Wire load                       0.15 fF on every local net (cwire)
Resistors and capacitors        Ideal, ±20% over the corners (rscale, cscale)
Device models                   ASAP7 BSIM-CMG, junction areas and perimeters on every device
==============================  ==========================================================

The band found by the search holds lock only near the supply at which the search ran. At ss and 125 °C, when the search at 0.665 V ends on band 0 for N = 26, that band cannot reach N × 250 MHz once the supply is at 0.735 V. After the supply moves, write RATIO to rerun the search.

Every row is judged at the three corners in the next table, and each corner sets the process, supply, temperature and passives together. ss is the slow corner, with slow devices at the low supply and the high temperature and with R and C 20% high. ff is the fast corner, with fast devices at the high supply and the low temperature and with R and C 20% low.

======  =======  ======  ===========  ======  ======  =======
Corner  Process  Supply  Temperature  rscale  cscale  cwire
======  =======  ======  ===========  ======  ======  =======
tt      tt       0.700   25 °C        1.0     1.0     0.15 fF
ss      ss       0.665   125 °C       1.2     1.2     0.15 fF
ff      ff       0.735   -40 °C       0.8     0.8     0.15 fF
======  =======  ======  ===========  ======  ======  =======

The wake rows are read at 125 °C at each corner, where the standby droop is largest. Power, standby power, the lock on transistors at the typical corner and the mismatch offset are read at tt alone, and the logic rows at one corner, because no transistor corner bears on them. The crossings of the ranges that no corner covers (ss at -40 °C, ff at 0.665 V and 125 °C, and each extreme with its passives the other way) are run outside the sign-off run and given in section 7.

5. Electrical characteristics
=============================

A figure marked transistors comes from the leaf schematics with junction areas on every device, ideal R and C scaled with the corner and cwire on every net. On ASAP7 nothing analog is drawn, so no figure comes from an extracted layout. A figure marked model comes from the phase-domain model, whose every parameter is fitted to block simulations that the model and loopgain benches make at the same corner. At tt and ss the closed loop takes two runs in place of one, because the whole transistor loop would need over 30 minutes of one thread there. The settling run has the reference buffer, PFD, pumps, filter and bias on transistors, with the ring and divider fitted at the corner, and run B is ten reference cycles of the whole transistor top from the settling run's final state. At ff the whole loop runs on transistors. Random jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient.

.. include:: datasheet_results.rst
   :start-after: .. <part run>
   :end-before: .. </part run>

5.1 Specification rows
----------------------

The rows of the specification's limits file are given in the next table, each at the corners it is read at.

.. include:: datasheet_results.rst
   :start-after: .. <part limits>
   :end-before: .. </part limits>

5.2 Project rows
----------------

The project holds the further rows in the next table, which guard the margins that the specification's rows rest on.

.. include:: datasheet_results.rst
   :start-after: .. <part own>
   :end-before: .. </part own>

6. Doubled wire loads
=====================

Because no analog block is drawn, the effect of layout is estimated by doubling cwire to 0.30 fF on every net and reporting how each margin moves. ``make wire-loads`` runs every bench that a row reads, except the logic and loopgain benches, at every corner with that load. The rest of this section is the file ``doc/wire_loads.rst`` that it writes, whose first paragraph names the runs.

.. include:: wire_loads.rst
   :start-after: ==================

7. Crossings
============

The shortest bench of each block is run once at each crossing of the operating ranges through ``make crossings``. The file ``doc/crossings.rst`` that it writes follows, and its first paragraph names the runs.

.. include:: crossings.rst
   :start-after: =================================

The model bench was run once at each crossing on commit e21ba69, whose circuits, benches and model equal those of the CI run of 58d9064, with ``signoff sim signoff/ermis.toml model`` and the corner and conditions in the next table. Its figures come from the model, and the cold start of each crossing is the worst of four cases around the RTL (N = 16 and 28, each with the ring one band step and a count fast and slow of the band map).

========================  ===============  ============  =================  =====================  ===========  ===============
Crossing                  Bandwidth (MHz)  Margin, lock  Margin, pull-in    Cold start             Jitter (ps)  coarse_zero (ps)
========================  ===============  ============  =================  =====================  ===========  ===============
ss, -40 °C                7.11 to 7.98     65.3°         59.0°              10.98 us, missed       2.88         +1.91
ff, 0.665 V, 125 °C       6.98 to 7.77     61.3°         50.9°              2.10 us                2.41         +1.55
ss, R and C 20% low       4.99 to 5.81,    57.0°         45.6°              2.25 us                3.34         +1.28
                          missed
ff, R and C 20% high      12.07 to 13.16   57.9°         54.3°              2.12 us                1.90         +2.57, missed
========================  ===============  ============  =================  =====================  ===========  ===============

At ss and -40 °C the cold start at N = 28 ended its search on band 0 in the case where the ring runs one band step and a count fast of the map, and band 0 cannot come down that far at that corner, so cal_fail rose. With R and C 20% low at ss the least bandwidth is 0.2% short of 5 MHz. With R and C 20% high at ff the coarse pump's zero-charge point at vcoarse 0.20 V passes 2 ps. The jitter figures are model estimates from simulated sensitivities and device noise. The three misses were mended afterwards (design review findings X1 to X3): the ring's tuning floor went from 32 to 24 fins, the fine pump's mirrors to 58 and 60 fins, and the coarse pump's switch drivers to 4 fins with a 2-fin replica down switch. The benches that showed them were run again on commit a322363, whose circuits are those of the sign-off run of section 12, one at a time with ``signoff sim signoff/ermis.toml BENCH --corner C --at ...``. Their figures are given in the next table. The loopgain bench reads the model at the lock points of N = 16 and 28 alone, with parameters from its own transistor block runs, and the mismatch bench is transistors over ten fixed seeds.

===================================  ========  ===========================================================================
Run                                  Source    Result
===================================  ========  ===========================================================================
model, ss, -40 °C                    model     cold start 2.19 us (met), bandwidth 7.43 to 8.36 MHz, margin 63.5°, pull-in
                                               gear 56.0°, relock 172 ns, jitter 2.87 ps (estimate), coarse_zero +1.35 ps
loopgain, ss, R and C 20% low        model     bandwidth 5.35 to 6.31 MHz, margin 55.3°, pull-in gear 43.2°, relock 224 ns
loopgain, ff, R and C 20% high       model     bandwidth 12.81 to 13.94 MHz, margin 56.1°, pull-in gear 52.0°, relock 68 ns
mismatch, ss, -40 °C                 trans.    worst static offset 14.4 ps, missed against 10 ps (open item)
mismatch, ff, R and C 20% high       trans.    worst static offset 9.82 ps
===================================  ========  ===========================================================================

The crossing tables above and the wire-load table of section 6 were made on the circuits before these mends and have not been made again. The divider was run with doubled wire loads at tt, ss and ff after its own mend (design review finding X4, on commit aa13792, before the ring and pump mends) and counted every ratio.

8. Standby and wake
===================

A standby request is taken 4096 reference cycles (16 us) after the latest rise of the lock flag, so that coarse centring has finished and vfine is close to vmid. A request while the loop is not locked is taken at once, and its wake runs the band search. Entry closes the output gate first, while the ring still runs, and two cycles later tri-states both pumps, lowers pfd_en and opens the vmid divider (hold). It then holds the divider in reset, stops the ring and last turns the bias off. vcoarse is held on Cc and vfine on C1 and C2, and the band and N stay in the logic. The reference keeps running, and the logic counts the standby time.

On wake the bias comes on and the ring restarts at the held band, vcoarse and vfine. Exactly 10 reference cycles later the divider and the PFD are released on one reference edge, and the pumps start with them. A wake is valid when N equals the ratio it locked at, the loop was locked at entry and standby lasted no longer than HOLD allows. A valid wake keeps the gear low and never reruns the band search, and if it has not relocked within 500 cycles it sets WAKE_FAIL and keeps its band. The output gate opens when the lock flag rises. Any other wake reruns the search.

The hold bench measures entry, 10 us of standby at 125 °C and the wake on transistors at each corner, once with vcoarse at each end of its locked range (the band search leaves it within a band step and a count of vcmid). ngspice cannot take large steps through the reference buffer's edges, and 10 us at the 3 ps step of the ring would take about 3.3 million steps, so the standby is run in parts. The whole analog top with the logic through d_cosim runs from lock through the logic's own entry, and its ring frequency is read before entry. The analog top then holds for 10 us from the held nodes where that run ended, with every control at its standby level as a fixed source (the logic holds its outputs constant in standby) and the reference input at 0 V. Eight reference cycles with real edges through 50 Ω give each held node's change per cycle and the supply power against the static run over the same whole cycles, and that change is scaled to the 2500 cycles of 10 us and added to the static droop. The top with the logic then wakes from the held nodes after the standby, and its frequency is read in the settled window before the divider and PFD are released, against the frequency before entry. The filter's zero node follows vfine's droop, because the standby decks do not record it. At tt at its own 27 °C the static standby deck's operating point does not converge, so no standby power is printed there (failure note 33.4). The bench's figures are given in the next table.

.. include:: datasheet_results.rst
   :start-after: .. <part standby>
   :end-before: .. </part standby>

In that sign-off run the hold bench stopped at ff and 125 °C, because the ring's period was still drifting in the lock state before entry (failure note 33.7), so its rows have no figure there and the tables above leave the hold rows out. The harness was then given eight reference cycles of lock before entry in place of four, and the bench was run again at 125 °C at each corner on commit 49c0fdd with ``signoff sim signoff/ermis.toml hold --corner C --at temp=125``. Those runs are transistors with the logic through d_cosim, and are given in the next table.

==========  ======================  ======================  ============  =============  ==============  ==========  ===========
Corner      Wake error, low end     Wake error, high end    wake_drift    Standby power  wake_release    PFD start   bench CPU
==========  ======================  ======================  ============  =============  ==============  ==========  ===========
tt, 125 °C  +0.0722%                +0.0689%                +0.0722%      6.55 uW        10 cycles       4.026 ns    1400 s
ss, 125 °C  +0.0727%                +0.0718%                +0.0727%      4.94 uW        10 cycles       4.033 ns    1409 s
ff, 125 °C  +0.1297%                +0.1265%                +0.1297%      8.60 uW        10 cycles       4.022 ns    1474 s
==========  ======================  ======================  ============  =============  ==============  ==========  ===========

Every first correction took the sign of the first phase error. The limit of wake_drift is ±0.3%. standby_power is read at tt at its own 27 °C, where the bench gives no figure (failure note 33.4), so the standby powers above are at 125 °C and are not the row's.

9. Power by block
=================

The whole analog IP's power is the mean supply power over the last 100 ns of the loop bench, at 7.0 GHz with clk_out into 20 fF, and leaves out the logic. It comes from run B at tt and ss and from the whole loop at ff. The divider at N = 28 and the output buffer come from their own benches, the buffer at the glitch bench's clock, and the ring, bias, pumps, PFD and reference buffer are the remainder. Standby power is the hold bench's at tt. The figures are given in the next table.

.. include:: datasheet_results.rst
   :start-after: .. <part power>
   :end-before: .. </part power>

10. Jitter by source
====================

Jitter is integrated from 10 kHz to 125 MHz at 7.0 GHz and N = 28. Every figure in this section is a model estimate from simulated sensitivities and device noise, not a measured random jitter. The ring's share comes from its impulse sensitivity function, taken from charge kicks in one transient, with the device noise from .noise at the cycle's bias points. The pumps, the fine node, the reference buffer and the divider come from .noise, and each source is shaped through its own path to the output. The sources add in root-sum-square to the total. The estimates are given in the next table.

.. include:: datasheet_results.rst
   :start-after: .. <part jitter>
   :end-before: .. </part jitter>

11. Supply pushing
==================

The vco bench runs the ring at the band and vcoarse that give 7.0 GHz and again with the supply 5% lower, and prints the pushing as a share of the frequency per volt. No row of the specification holds it. The frequency move for a 10 mV supply step is that pushing times 10 mV, which assumes that the ring's frequency is linear in its supply over the step. A closed-loop supply step is listed with the loop bench's name when that bench prints one. The figures are given in the next table.

.. include:: datasheet_results.rst
   :start-after: .. <part supply>
   :end-before: .. </part supply>

12. Sign-off run and CPU time
=============================

The sign-off run builds the netlists, runs the unit tests and then ``signoff run`` on ``signoff/ermis.toml`` through ``.ci/run``. signoff runs every bench at every corner that a row reads as its own job, one job a core, and then the planted faults. Every ngspice run is single-threaded, and no result is shared between benches or read back from an earlier run. Each bench prints the CPU time of itself and its simulators (bench_cpu_s), and the next table gives it for each bench and corner.

.. include:: datasheet_results.rst
   :start-after: .. <part cpu>
   :end-before: .. </part cpu>

Each planted fault is a patch on a copy of the project that must turn a passing row into a failing one. The faults and their results are given in the next table.

.. include:: datasheet_results.rst
   :start-after: .. <part faults>
   :end-before: .. </part faults>

13. Plots
=========

The three plots below are drawn by ``python -m ermis.plots`` (``make plots``) from the tables that the vco, loop and model benches wrote at tt in the CI run of commit 57c9506.

.. figure:: ../plots/tuning.png

   Tuning curves at tt, every band against vcoarse at mid-range vfine (transistors, vco bench).

.. figure:: ../plots/lock.png

   Lock transient at tt, phase error and control voltages of the settling run, with the model's phase error on the same step.

.. figure:: ../plots/phase_noise.png

   Output phase noise by source at 7.0 GHz and tt, a model estimate from simulated sensitivities and device noise.

.. figure:: ../plots/routed_logic.png

   The routed control logic (ermis_ctrl) on asap7, drawn by ``make flow`` from OpenROAD-flow-scripts' final routing picture.

14. Open items
==============

The items that are not yet built or met stand in ``signoff/pending``, and the next table gives them with their reasons and with what the sign-off run gave for each row.

.. include:: datasheet_results.rst
   :start-after: .. <part pending>
   :end-before: .. </part pending>

=====================
ERMIS design failures
=====================

Each note gives what was seen, its cause and the fix. Notes are in the order in
which the failures were met.

1. Behavioural loop
===================

1.1 Behavioural ring ran backwards
----------------------------------
The first behavioural loop study locked, but its divider edges came 2 ns early
and the phase error swung through a whole cycle before settling. The current
source that integrates the ring's phase on node ``ph`` had its sign reversed, so
the phase fell with time and the loop locked with inverted detector polarity.
The source now charges ``ph`` with a positive current.

1.2 Initial phase set beyond one divider cycle
----------------------------------------------
With the phase offset ``ph0`` chosen to place the first divider edge 4.1 ns into
the run, the divider still fired at 0.1 ns, because the first edge comes when
the phase crosses the next multiple of N, which is never more than N cycles
away. The reference now starts at time zero and ``ph0`` places the first divider
edge 100 ps after the first reference edge.

2. Netlisting and simulation set-up
===================================

2.1 Subcircuit line commented out
---------------------------------
Netlists came out with ``**.subckt``, so the cells could not be instantiated.
xschem keeps only the last ``--tcl`` option on its command line, and the second
option (``set undo_type memory``) dropped ``set top_is_subckt 1``. Both settings
now go in one option in ``ermis/build.py``, which also fails when a netlist has
no ``.subckt`` line.

2.2 Wire loads silently dropped
-------------------------------
The wire-load symbol wrote ``CW1 net 0 cwire``, which ngspice reads as a
capacitor model name. It printed only a warning and left every cwire load out of
the first block runs. The symbol now writes ``c='cwire'``, the levels above use
``{cwire}``, and ``ermis/build.py`` refuses a netlist with a bare ``cwire``.

2.3 Device models not loaded outside signoff
--------------------------------------------
A loop deck run by hand failed with "unable to find definition of model
nmos_rvt", because the BSIM-CMG plug-in is loaded by the start-up file that
signoff points ``SPICE_USERINIT_DIR`` at. Hand runs now set that variable to a
folder with the same start-up lines.

2.4 No operating point at -40 C
-------------------------------
At the ff corner the operating point of the ring, the divider and the PFD gave
NaN or a singular matrix, because stopped oscillators and dynamic nodes float
at DC. The block benches ramp the supply over 50 to 100 ps with ``uic`` and hold
the oscillator or divider until it is up, and the PFD has weak keepers (l = 63
nm) on its dynamic nodes.

3. Blocks
=========

3.1 Ring band drifted after start-up
------------------------------------
Band 0 at tt fell from 10.42 to 10.19 GHz over 4 ns, because the bottom plates
of the open bank capacitors floated and were held only by leakage. Each open bit
now holds its bottom plate near vdd through a PMOS and a resistor scaled so that
R C is the same on every bit. A first attempt with a bare 1-fin PMOS loaded
every ring node with a few kOhm and stopped the ring, so the resistor is needed.

3.2 Ring coarse span too small at ss
------------------------------------
An early ring met the range rows but its smallest coarse span at ss was 21.2%
against the 23.6% that twice the largest step plus 3% asks. The lightly starved
ring had a low frequency-to-current slope at ss. Smaller starving devices, a
14-fin low-threshold coarse device, a 0.9 fF fixed stage load and band
capacitors trimmed by 5% brought it to 30.3%. The vbn mirror PMOS also ran in
triode at ss and was enlarged.

3.3 Divider miscounted at ss after charge sharing
-------------------------------------------------
At ss, 125 C, with a 4.0 GHz input and N = 16, the counts ran 16, 10, 14, 10,
14. With p low, the node between the two swallow pull-downs floated and shared
charge onto the held-low first-stage node, and the error crept down the chain.
The device gated by p now sits next to that node, so p low isolates the stack.

3.4 Output gate clipped a pulse at ss
-------------------------------------
With clocked-inverter latches of one fin, the second synchroniser stage and the
gate latch, both open while the clock is low, settled only 3 ps before the
clock reached the gate at ss, and a 41 ps pulse came out against a 66 ps half
period. Transmission-gate latches with the enable inverted at the input, and
2-fin LVT devices in the last two latches, give 37 ps of setup at ss.

3.5 Fine pump short of current
------------------------------
The fine pump gave 74 and 87 uA instead of 100 uA, and 61 uA at 0.5 V, because
its sources ran at a high current density and its 8-fin RVT switches dropped
110 mV with only about 0.4 V of gate drive. Lower-density mirrors at l = 42 nm
and 16-fin SLVT switches fixed it.

3.6 Extra down charge on every pulse
------------------------------------
Both pumps put about -1 fC of extra down charge into every cycle, because the
NMOS steering broke before it made and the sink's source node collapsed while
both switches were off. The dump gate now comes from the output switch's gate,
so both sides make before they break.

3.7 slip always high
--------------------
The PFD's slip flag was high in every cycle, because its 60 ps window delay ended
before the 70 ps up pulse did. The delay chain now uses l = 84 nm devices
(about 120 ps), and the reset path lost two inverters, so the up pulse is 47 ps
and the window sits near 50 ps at tt.

3.8 Hold leakage at ss
----------------------
With bias off at 125 C the coarse node leaked 5.6 nA and the fine node 16.7 nA,
because vcmid and the pumps' inner nodes floated up and left the off switches
with no reverse bias. Always-on 1 and 2 MOhm dividers now hold those nodes, and
the leakage is 0.47 nA on the coarse node and 0.66 nA on the fine node.

3.9 Fine pump charge at ff depended on the operating point
---------------------------------------------------------
At ff the first fine pump gave +1.62 fC at zero phase error under signoff and
-0.28 fC in a hand-built deck of the same circuit. The signoff run's operating
point started with the dump-node divider's enable off and the dump node at
0.57 V, and stayed there. The cause inside the old pump was not found. The
follower that now holds the dump node replaced that divider, and the new pump
gives -0.015 fC at ff under signoff.

4. Benches
==========

4.1 Enable sweep drifted off the clock
--------------------------------------
The glitch bench planned its enable edges from a 2.2 ns probe of the clock, and
with the transistor ring the edges drifted up to 22 ps off their places, because
the ring's frequency settles over 3 to 5 ns after start. An 8 ns calibration
run now sets the period from its last 16 cycles, and the bench fails if any gap
in the swept offsets inside +/-20 ps exceeds 1.5 ps.

4.2 Fine gain from runs of unequal length
-----------------------------------------
One fine-gain pair of the vco bench gave 0.005 per volt, because its two runs
had different lengths and the ring's start-up drift biased the shorter one. Both
runs of a pair now share one run length.

4.3 Divider edge on reset release
---------------------------------
The first open-loop alignment run put the first divider edge 0.2 ns after the
reset was released, not after a whole count, so aligning the reference to it
would have started the loop almost a whole cycle off. The loop bench now aligns
on the first divider edge that ends a whole count, and enables the PFD after the
release edge.

4.4 Fine pump held the phase 13 ps off
--------------------------------------
The first transistor loop at tt locked from its 100 ps error within 180 ns, but
then drifted to 12.9 ps as vfine centred, against the 10 ps row. In lock the
fine pump's net charge must vanish, so its zero-charge point sets the static
phase error, and the fine pump's lay at +10 ps at tt and -25 ps at ff. The dump
node was held only by about 10 kOhm and swung at every edge, the switches broke
before they made at turn-off, and the up and down gate paths had different
depths. A follower now holds the dump node at the output, the final drivers are
skewed so that both sides make before they break, and both gate paths have the
same stages. The zero-charge point is now within 1.2 ps at every corner.

4.5 slip fired at 20 ps at ff
-----------------------------
The long-channel delay of the slip window slowed by 2.0 times from ff to ss,
while the reset loop slowed by 1.55 times, so at ff the window closed 11 ps
after the up pulse and slip fired at 20 ps of error. The window is now six
minimum-length SLVT inverters with gate loads, which track the reset loop.

4.6 Power window past the end of the record
-------------------------------------------
A loop run at tt finished with a 7.2 ps phase error but printed no power or
spur, and the bench failed, because the deck printed its stop time to seven
digits and the record ended 12 fs short of the window that the bench asked for.
The window now ends at the record's last sample, and a record that stops more
than 1 ps short of the stop time fails with its own reason.

4.7 Operating point at ff in the loop run
-----------------------------------------
The open-loop alignment run failed at ff with a singular matrix on the PFD's
inner nodes, as the block benches had. The loop decks now start from a 100 ps
supply ramp with ``uic`` at every corner, and the reference buffer's delay is read
from a reference edge after the ramp, because the first edge, taken during the
ramp, had put the loop 142 ps from lock instead of 100 ps.

4.8 ss holds a static phase error
---------------------------------
At ss the loop settled within 300 ns to 16.6 to 18.2 ps, against 10 ps, with vfine
26 mV above vmid. The band and vcoarse are chosen on the ring alone, and in the
loop the ring runs about 0.2% slower at that vcoarse, so the leaky fine path
holds vfine off centre and the phase with it until the coarse path centres it,
over microseconds. The fix planned is to trim vcoarse in the open-loop run of the
whole top before the loop is closed. The row stands in the pending list.

5. Fine gain
============

5.1 Fine gain was a fixed step, not a share
-------------------------------------------
The first ring's fine gain share ran from 0.073 to 0.270 per volt at tt and fell
three times over the coarse range, so the fine loop's bandwidth would have moved
with band and ratio. Its fine pair was resistively degenerated, which gives a
current step of about dV/R rather than a share of the starving current. The pair
now works undegenerated in weak inversion, where the steered share depends on
the gate difference alone, behind an attenuator of about 0.34 that keeps it
linear over vmid +/- 0.1 V.

5.2 The ring stops following its current at the top of the range
----------------------------------------------------------------
With a fixed share the fine gain still ran from 0.022 to 0.115 per volt, because
at vcoarse 0.50 V the fixed switching delay is most of the period and the
frequency no longer follows the current. The pair's tail now grows with vcoarse
through two extra devices that switch in from mid-range and at the top, and the
coarse device was cut from 14 to 8 fins. A first version took the extra tail
from the coarse device's source node and ran out of headroom, and an LVT device
switched in too early and raised the gain at mid-range to 0.157.

5.3 Weak-inversion gain falls with temperature
----------------------------------------------
With a resistor attenuator the fine gain share was 0.055 to 0.090 at ss and 0.107
to 0.156 at ff, because the pair's transconductance per current falls as the
temperature rises. The attenuator's lower leg is now an SLVT device in triode,
whose resistance rises when hot and slow, and the share is 0.081 to 0.125 over
the three corners.

6. Model
========

6.1 Matrix exponential too slow
-------------------------------
The time-step model first advanced the fine filter with ``scipy.linalg.expm`` at
every pump event. On a loaded machine a call took about 8 ms, because the
threaded LAPACK underneath spun, and 400 reference cycles took 26 s. The
propagator is now built from the RC network's own eigenvalues, at about 0.6 ms a
step, and a test holds it to ``expm`` within 1e-9.

6.2 Tests blind to values in seconds and coulombs
--------------------------------------------------
``pytest.approx`` allows 1e-12 absolute by default, so a test on a value of
1e-14 s or 1e-16 C passed whatever the code returned, and mutations of the model
survived. Every such comparison now sets its own absolute tolerance.

6.3 Divider early after a negative start
----------------------------------------
With a negative initial phase error the divider's starting phase was computed
for time zero but applied at the error's time, so the first edges came 30 ps
early. The starting phase is now taken at the model's own start time.

6.4 vfine ran past the supply
-----------------------------
Without a compliance limit, vfine ran to -0.78 V during pull-in and lock took
far longer than it could on silicon. The model now clamps both control nodes to
the supply, which is cruder than the pumps' real compliance.

6.5 Half a reference period of delay in G
-----------------------------------------
The time-step loop differed from the continuous-time G(s) by 14% of the step,
until it was seen to behave as G with the divider delay alone, sampled half a
cycle later. G keeps the T_ref/2 of the plan as an allowance, which makes its
margin about 5 degrees more pessimistic than the time-step loop at 7 MHz.

7. Logic
========

7.1 Icarus refused enum assignments from a ternary
--------------------------------------------------
``state_next = force_band ? ALIGN : SEARCH`` failed in Icarus 13 with "This
assignment requires an explicit cast", although slang read it. Such assignments
are now written as if and else. The Gray-to-binary loop in ``always_comb`` drew
a "sorry" about constant selects, so it moved into a function.

7.2 Reset test saw 25 unknown outputs
-------------------------------------
The reset testbench declared ``rst_n`` with an initial value of 0, so no flop
ever saw a falling edge of the asynchronous reset and none was reset.
``rst_n`` now starts unknown and falls after time zero.

7.3 A band 0 with a weak top did not lock before the timer
----------------------------------------------------------
A band 0 running linearly from 6.64 GHz at vcmid to 7.0 GHz at 0.5 V has a
coarse gain share of only 0.34 /V there. The loop reached 7.0 GHz but held vfine
0.25 V high with about 100 ps of static error, and coarse centring (about 7 us)
could not bring that under the 50 ps slip window within the 1000 pull-in
cycles, so cal_fail rose on a band that can reach the target. Whether a search
that ends at band 0 locks therefore depends on the coarse gain near the top of
the range, not only on the range. The bench's case of a band 0 that must lock
now uses a band that is flat to 0.45 V and steep to 7.0 GHz at 0.5 V, and it
locks 252 cycles into pull-in.

7.4 The short band 0 case has little margin
-------------------------------------------
With band 0 topping out at 6.9 GHz the steady phase error is 58 ps against the
50 ps slip window, and it came within 2 ps of the window near 4 us. A change in
the fine gain or in Icp_f Rd could let that case lock, so it is kept as a case
to watch when either moves.

8. Noise runs
=============

8.1 Operating points that are not physical
------------------------------------------
Gates with a pmos stack near a supply rail converged to nonsense (up to 1e47 V,
and 1.7e7 A through a held node) when ``alter`` was used between noise runs,
when a DC sweep started near a rail, and at ff at -40 C. Each bias point now has
its own deck seeded by ``.nodeset`` from the transient, sweeps run outward from
mid-supply, a failed point is retried with a 1 GOhm shunt on every node, and
every deck checks its held-node current or output level and fails otherwise.

8.2 Trip point of the whole reference buffer
--------------------------------------------
The four-gate chain's DC gain is about 3e5, so a noise run of the whole chain
sat at 0.017 V instead of mid-supply. Each gate is now held at its own trip
point, and its noise is divided by its own edge slope.

8.3 Kick phase read against the reference run
---------------------------------------------
Earlier kicks shift the kicked run by up to 2.3 ps, 1.6% of a cycle, which
biased each later kick's phase, and the harmonic-oscillator test showed a 4%
error. Each kick's phase is now read from the kicked run's own last edge a
quarter period before it. Gamma_dc at tt moved from 0.058 to 0.115.

8.4 vfine noise referred through a series source
------------------------------------------------
Referring the fine node's noise through a series source gave the filter's
Thevenin noise, 1.19 times too high. It is now referred through the measured
gain from the fine-input voltage, so it is the node's own voltage noise.

8.5 Stage noise in one deck
---------------------------
Sixteen held copies of a stage with sixteen noise runs in one deck grew to
3.2 GB and 36 s. One deck per bias point takes 30 MB and 5 s.

8.6 Jitter dominated by the starving bias
-----------------------------------------
The first estimate of integrated jitter came to 7.97, 6.37 and 8.31 ps at tt,
ss and ff against 5 ps. The three ring stages alone give 2.2 to 3.6 ps. The
starving-bias mirrors of ``ring_tune`` carry a few microamperes each, and their
white noise on vbp and vbn moves the current of all three stages together
(-66.3 dBc/Hz at 1 MHz at tt, against -75.6 dBc/Hz for the stages' white
noise). The fine-input attenuator adds 1.4 to 1.9 ps through the full fine gain.

The whole bias chain now has eight times its fins, which keeps every bias
voltage and the fine share where they were, and the attenuator is a quarter of
its impedance (180k and 112.5k), with the filter's divider legs raised from
200k to 300k so that the resistance at vfine stays near 100k. The estimate fell
to 3.7 to 4.1 ps with the planned loop, and the ring with its loads draws about
0.7 mW at tt near 7 GHz, against 0.24 mW before and a budget of 1.5 mW. The
stages' own white noise now sets the ring's noise.

9. Circuits after the first loop
================================

9.1 Coarse zero-charge point moved with vcoarse
-----------------------------------------------
cp_coarse's dump node was held at mid-rail by two 100 kOhm resistors, so the
switched sources jumped between two voltages and the zero-charge point ran from
-15 to +23 ps over vcoarse 0.2 to 0.5 V at tt. A follower now holds the dump node
at the output, as in cp_fine.

9.2 The follower alone left -4.5 ps at ss
-----------------------------------------
The up and down currents of the 42 nm sources drift apart by 16% over the coarse
range, and that mismatch over the 72 ps reset overlap still moved the zero. A
quarter-size replica of the source, switches and sink now has its node held at
the output by a small amplifier that steers the pbias diode current, so the two
currents match at the output voltage.

9.3 The servo overcorrected with 8-fin switches
-----------------------------------------------
With 8-fin output and dump switches the servoed pump gave +5.9 and -6.6 ps at ss,
because the switches' charge injection changes with the output voltage. At 4 fins
every corner lies within 1.6 ps in the pump's own skew sweep.

9.4 The resistor attenuator lost the temperature correction
-----------------------------------------------------------
With the 2 um attenuator device replaced by resistors, the fine gain share falls
about 27% at 125 C, because the weak-inversion pair's gain goes as 1/T. It now
spreads from 0.071 /V (ss) to 0.176 /V (ff), against 0.081 to 0.125 /V before.
The ratio was chosen so that the fine-loop bandwidth stays above 5 MHz at ss and
below 15 MHz at ff. A correction that tracks temperature and not process needs a
resistor-referenced current brought into ring_tune, which is not built.

9.5 Cold start held up by coarse centring
-----------------------------------------
With Cc at 20 pF the model around the RTL took 5.30, 8.88 and 3.67 us from reset
release to lock at tt, ss and ff, and raised cal_fail at ss on a part that
locks. After pull-in from a residual of one band step and one count, vfine sits
near a rail, and the divider's leak then holds a static phase error beyond the
slip window until the coarse path has centred vfine, with a time constant near
(Kf/Kc) Icp_f Rd Cc / Icp_c, or 1.5 to 2 us. Cc is now 10 pF, which halves that
time and gives 3.41, 5.29 and 2.58 us, at the cost of the least phase margin at
ff, from 59.9 to 56.8 degrees. The ss figure still misses the 5 us row.

10. Benches after the first loop
================================

10.1 Drift check near the simulator's own noise
-----------------------------------------------
Settled rings showed up to 1e-4 of period drift in 2 ns windows at 3 to 5 ps
steps, and a first divider cell set to divide by 3 put a three-cycle load
pattern on the ring. The ring is now timed over 2.5 ns windows at steps of at
most 3 ps with the cell dividing by 2, and the drift is read from a fit with an
alternating term.

10.2 "timestep too small" at the final time
-------------------------------------------
Some ring runs stopped with "timestep too small" exactly at their stop time
(44.17 and 44.20 ns), while stops between 44.177 and 44.25 ns ran cleanly. Such a
run is repeated with the stop moved by 7 ps, at most twice.

10.3 Parallel runs raced on the start-up file
---------------------------------------------
Runs in parallel threads that shared a folder rewrote ``.spiceinit`` under each
other, and ngspice failed with "Unable to find definition of model". The vco
bench now uses one folder a band, and the start-up file is replaced whole.

10.4 Preset read from the ring alone
------------------------------------
Even with settled timing, the ring alone ran 0.07 to 0.10% faster than the ring
inside the analog top, which leaves several picoseconds of static error in the
loop run. vcoarse is now trimmed on the whole top through the fitted coarse gain,
in two runs at every corner.

10.5 The trim chased vfine's start-up dip
-----------------------------------------
Starting each trim run's vfine from the last run's end value walked vfine down
1 to 1.5 mV a run at ss, because the supply ramp dips vfine every time, and the
trim hit its cap of three runs. Every run of the top now starts vfine at vmid,
as the closed loop does.

10.6 Slow tail of the phase step
--------------------------------
With C1 at 4.5 pF the closed-loop pole near the R1 C1 zero keeps the error moving
by more than 1 ps over 20 cycles until 81, 100 and 57 cycles after the step at
tt, ss and ff, so the old 300 ns run would have failed the settling rule at ss.
The run length is now set a corner, paid for by a 3 ps step, KLU and saving only
the vectors that the bench reads.

10.7 Divider load read as ring drift
------------------------------------
The divider loads the ring in a pattern that repeats every 28 ring periods, and a
6 ns window split by edge count read 0.010% of drift at ff. The ring in the top
is now timed over two spans of exactly 28 periods.

10.8 Lock point missed by 3.2%
------------------------------
A quadratic in vcoarse over a whole band missed the ring at the lock point by up
to 3.2% at tt, because the ring's coarse gain rises from 2 to 14 GHz/V between
0.25 and 0.35 V. The model bench now adds grid points at 0.25 and 0.30 V, fits
through the three points around the crossing, and checks the result against the
ring there.

10.9 Model bench decks without a DC path at -40 C
-------------------------------------------------
The divider deck of the model bench did not converge at ff, because the TSPC
dynamic nodes and the idle PFD had no DC path. It now has the 10 GOhm node shunt
that the other decks use.

10.10 A bench read a netlist while it was rebuilt
-------------------------------------------------
A model bench run failed when build/netlist was rewritten under it, and reported
it only 14 minutes later after its ring runs. The bench now stops at the first
failed run.

10.11 Preset settled against its own end value
----------------------------------------------
``settle_time`` took vcoarse's last sample as the target, so a node that settled
away from vcmid still gave a short, passing time. The target is now the final
vcmid, and the preset bench fails when vcoarse ends more than 20 mV from it or
when vcmid itself still moves.

10.12 A step limit that grew with the input period
--------------------------------------------------
The divider bench first limited its step to a 50th of the input period, 4.5 ps at
N = 16, and at ff and -40 C ngspice stopped with "timestep too small" on the
input driver. A fixed 2.6 ps limit, a 50th of the period at N = 28, runs at every
corner.

10.13 Measurement tests let mutations through
---------------------------------------------
130 of 596 single mutations of ``ermis/measure.py`` survived its tests, among
them the spur's default settling share, a runt as the last excursion of a
record, coarsely sampled edges and missing command-line options. Each now has a
test, and the project's mutation script (``tests/mutate.py``) lists 26 survivors,
all of which change a result only on exact ties, on thresholds that a
rail-to-rail signal crosses anyway, or in rounding margins.

10.14 Closed loop at ss past 30 minutes in CI
---------------------------------------------
The ss loop run took 29.7 minutes alone on the machine and 31.3 minutes in the CI
run, where it shares the cores with the other benches. Its length was set from
a run with the 20 pF coarse capacitor, and with 10 pF the error settles 13
cycles before the end, so the run can be cut by about a tenth. Until it is, the
two-run form of the specification is owed.

11. Run length and the coarse pump's zero
=========================================

11.1 CI over its CPU budget
---------------------------
The CI run of 7e11b42 took 59.4 minutes on 8 cores, and its jobs added up to
well over the 200 CPU-minutes of the budget. Each bench paid a 3 ns ring start-up
for every point it read, the divider bench started thirteen transients, and the
loop bench ran the whole transistor loop at ss for 420 ns. The benches now read
many points in one sweep, the divider steps through its ratios in two
transients, and the loop runs only as long as settling needs, with the two-run
form at ss.

11.2 Whole transistor loop at ss past 30 minutes
------------------------------------------------
The whole run at ss needs about 93 reference cycles before the error stops
moving by 1 ps over 20 cycles, 31.3 minutes in CI. Settling at ss now comes from
the two-run form (a fitted ring and divider around the transistor pumps, PFD and
filter, then ten cycles of the whole transistor top from lock), and ``make
loop-whole`` runs the whole loop outside CI.

11.3 Settling run stopped at a 10 ps step
-----------------------------------------
With a 15 or 20 ps step limit the settling run stopped with "timestep too small"
on ref_in at the first source edge at ss, after singular-matrix warnings at
internal PFD nodes, and gear integration failed during the supply ramp. A 10 ps
limit ran at ss but stopped the same way at tt and ff, at 0.2 ns, and at ff a 5 ps
limit still stopped at 47 ns on the reference buffer, with and without KLU, with
rshunt and with a larger iteration limit. The cause was not found. The settling
run steps at 5 ps, which runs at tt and ss, and ff keeps the whole transistor
run. Against a 3 ps run at ss the 10 ps step moved the settled phase error by
0.2 ps.

11.4 Ring fit read slow against the top
---------------------------------------
The ring-alone sweep steps at about 2.9 ps, which reads the ring slightly slow,
so the fitted preset put the whole top 0.24% fast at tt and a second trim run
followed. The trim on the top corrects the preset exactly, so the fit was left
as it is.

11.5 Coarse zero tilted 3 ps over vcoarse
-----------------------------------------
With 4-fin output and dump switches the coarse pump's zero-charge point ran from
+2.0 ps at vcoarse 0.2 V to -1.0 ps at 0.5 V at tt. The switches' edges left
about -15 aC a cycle at 0.2 V and a positive charge at 0.5 V, following the
switch size, which points at channel charge. 2-fin switches were flat at tt but
reached +6.8 ps at ss and 0.5 V. 3-fin switches with 84 nm replica switches keep
every corner and vcoarse within 1.1 ps.

11.6 The replica switches set a small up surplus
------------------------------------------------
The 84 nm replica switches drop 10 to 25 mV more than the output switch, so the
servo leaves an up surplus of 0.1 to 1.6%, which offsets the net down charge of
the switch edges. At ss and 0.5 V the source is nearly out of saturation, and
the zero there moves about 3 ps with the replica PMOS switch's length, so
mismatch will show there first.

11.7 A 2 ps step overstated the coarse zero
-------------------------------------------
At the model bench's 2 ps step the zero at tt and 0.2 V read 0.17 to 0.2 ps high
against 1 ps and 0.5 ps steps, which explains part of the 0.4 ps between the
bench and the pump's own earlier sweep at 1 ps. The step stays at 2 ps, which
costs half the CPU time, and the bias is on the side of a larger reading.

11.8 Divider counted 25 then 23 at ss
-------------------------------------
In the one-transient divider bench the count read 25 and then 23 at ss and
N = 24, with the divider working. Its output lagged an input rising edge by
151.56 ps against a 151.5 ps input period, so a sub-picosecond shift moved an
output edge across an input edge. Each period is now counted on the rising or
the falling input edges, whichever lie farther from the output edges.

11.9 Trapezoid input forced short steps
---------------------------------------
One divider transient with a trapezoid input took 237 CPU-s at tt, because each
corner of the source forced short steps. A sine sharpened through tanh, with the
slope of a 15 ps edge at mid-supply, took 37.4k time points against 44.5k, and
each group of ratios takes its own step limit (3.46 ps for N = 16 to 21, 2.6 ps
for 22 to 28), because 4.55 ps at ff and N = 16 stopped on the input driver.

11.10 A step test passed the wrong step
---------------------------------------
``pytest.approx`` has a default absolute tolerance of 1e-12, so a 2.6 ps step
passed a test that expected 2.0 ps. Tests of times now give ``abs=0`` and a
relative tolerance.

11.11 Ring scan stalled on a vcoarse step down
----------------------------------------------
ngspice cut its step to the minimum exactly on a 0.5 to 0.2 V control step in a
ring scan (vco bench, bands 24 to 27 at tt and 4 to 7 at ff), with both solvers
and with a 200 ps ramp. Moving the step by 7 ps cleared it at tt but not at ff.
The step is now moved twice, and then the scan is split there and the later
points run from a fresh start.

11.12 ISF kicked run stalled on a kick
--------------------------------------
The kicked ring run stalled on a kick's pulse at ss under KLU, and at tt with the
default solver after the N = 28 lock point moved by 0.06 mV. The ISF decks stay
on the default solver, and a stalled run is made again with that kick moved by
50 fs.

11.13 A rerun too coarse by rounding
------------------------------------
Rounding the step up (2.187 ps) left a 9.15 GHz point just under 50 steps a cycle
after a resize, and the bench failed. The step is now rounded down and sized 3%
above the fastest expected frequency.

11.14 The first scans cost more than single runs
------------------------------------------------
The first version of the model bench's scans took 15.6 CPU-minutes at tt against
13.6 for single runs, because band 3's fast points at 0.5 V forced a 2.25 ps step
on a 19-point scan. Scans are now split between faster and slower points where
the total number of steps is least.

11.15 KLU slower on the PFD and pumps
-------------------------------------
KLU ran the ring decks 17% faster but the PFD-and-pump clock deck 17% slower
(31.2 against 26.6 s). The clock and divider decks use the default solver.

11.16 Whole transistor loop at tt past 30 minutes in CI
-------------------------------------------------------
Alone on the machine the tt closed loop took 20.8 minutes, but in the CI run of
38dbeb5, with every core busy, it took 32.6 minutes, and the loop job started
only after the first benches freed a core. That run took 53.5 minutes in all. tt
now takes the two-run form, and ff, whose whole run took 25.2 minutes, keeps it.

11.17 Two scans of one band wrote over each other
-------------------------------------------------
The model bench names a scan by its lowest and highest band. Split three ways, a
lock retry's fine pair on band 15 at ff became two one-point scans of the same
name in the same folder, each read the other's output, and N = 25 missed its
target by 0.81% after three attempts. A scan's name now carries its place in the
split.

11.18 More simulators a bench did not shorten CI
------------------------------------------------
The model bench went from two simulators to three and the vco bench from two to
four, so that each would finish sooner. Alone on the machine the model bench took
9.5 minutes at tt and the vco bench 3.6. In the CI run of cb85c6e, with 23
simulators sharing 8 cores at the start, the vco jobs took 10.7 to 15.0 minutes
against 9.3 to 12.7 before, the ff loop job started 10.7 minutes in against 9.3,
and the run took 49.5 minutes against 46.3. Only the faults, which run after the
benches on an idle machine, gained, from 11.0 to 8.1 minutes.

11.19 Larger steps for the settling run and the ff loop
-------------------------------------------------------
The settling run at a 10 or 20 ps largest step, with trap or gear, with the
reference source direct or through its 50 ohm, and with itl4 = 100, rshunt or a
larger gmin, stopped with a time step too small in the reference buffer within
the first few nanoseconds. The ff whole loop at a 5 ps step stopped the same way
in its first trim run, and reltol = 2e-3 saved only 6% of its closed loop. The
settling run keeps 5 ps and the whole loop 3 ps.

11.20 Three-way split sized points by other points' frequencies
----------------------------------------------------------------
The three-way split of the model bench's scans put each candidate scan in scan
order but passed the expected frequencies in speed order, so where the two orders
differed a point was sized by another point's frequency and the cut was chosen on
wrong lengths. The runs themselves took their own frequencies, so no figure moved.
Both lists now follow scan order, and a unit test checks the pairing.

12. Ring of the second cut
==========================

12.1 Band 0 at ss below 7.0 GHz with doubled wire loads
-------------------------------------------------------
With cwire at 0.30 fF the first cut's band 0 at ss and vcoarse 0.50 V fell from
7.56 to 6.09 GHz (``signoff sim signoff/ermis.toml vco --corner ss --at
cwire=3e-16`` on 6586443 gave f_high_ghz = 6.0884), because the wire load on
each ring node was a large share of a 0.5 mW ring's node capacitance. The
stages, ring_tune and the band bank now have four times the fins and the
capacitance, the keeper resistors a quarter of their value, and Cfx was
re-centred. Single ring scans of the vco bench's deck with cwire at 0.30 fF
gave band 0 at ss and 0.50 V and band 31 at ff and 0.20 V as follows.

========  ==============  ===============
Cfx       band 0, ss      band 31, ff
========  ==============  ===============
3.6 fF    8.770 GHz       3.461 GHz
4.5 fF    8.167 GHz       3.408 GHz
5.0 fF    7.867 GHz       3.380 GHz
5.6 fF    7.535 GHz       3.348 GHz
========  ==============  ===============

Cfx is 4.5 fF, which leaves about 6% on both targets (at least 7.7 GHz and at
most 3.6 GHz).

12.2 Scans read too early after a step of the controls
------------------------------------------------------
With the fine pair at 256 fins every point reached by a step of vcoarse ran
again, and the vco bench at tt took 12.1 minutes against 7.4. A vcoarse step
from 0.2 to 0.5 V moves the pair's common source by 75 mV, which kicks the
pair's gate by 50 mV through its gate capacitance, and the gate recovers
through the attenuator's 69 kOhm with a time constant near 0.55 ns, against
0.15 ns with 64 fins. The ring was still 0.4% slow 1.2 ns after the step and
within 0.01% only after about 3 ns. A pair of 128 or 64 fins settles faster but
runs in moderate inversion, and the fine gain share at tt fell from 0.114 and
0.101 per volt (vcoarse 0.35 and 0.50 V) to 0.103 and 0.083, or 0.089 and
0.065. The pair keeps 256 fins, and a scan now waits CONTROL_SETTLE_S (3 ns)
after any step of vcoarse or vfine.

12.3 The pushing run missed its lock point at ff
------------------------------------------------
At ff with cwire doubled the vco bench stopped with band 15 still 3.43% off
7.0 GHz after three runs (``signoff sim signoff/ermis.toml vco --corner ff --at
cwire=3e-16`` on 4e98566). Each run moved vcoarse along the log slope between
the band's ends, 1.47 per volt, while the local slope between 0.35 and 0.40 V
was 2.85 per volt, so vcoarse swung between 0.350, 0.396 and 0.362 V. After the
first run the step now follows the slope through the last two runs, and four
runs are allowed.

12.4 Supply pushing left at about 250 %/V
-----------------------------------------
The vco bench gives 252.9, 256.4 and 230.3 %/V at tt, ss and ff on d660128
(``signoff sim signoff/ermis.toml vco --corner tt``, and the same at ss and ff).
Measured the same way, with en, the band bits, the loads, vmid and vfine all on
the stepped supply, the first cut gives 259.4 %/V at tt (band 3, vcoarse
0.324 V, 7.011 to 6.374 GHz). With en held at 0.700 V it gives 169.9 %/V, the
figure of the review of the model, the logic and the corners.

The starving bias was varied at tt on band 5 at vcoarse 0.33 V, from two settled
runs at 0.700 and 0.665 V with the vco bench's deck and variants of ring_tune of
c29755a. The results are listed below.

==============================================  ============  ============
Starving bias                                   f at 0.700 V  Pushing
==============================================  ============  ============
As built, Nfx of 32 fins with its gate on en    6.727 GHz     258.3 %/V
Nfx at 84 nm, 64 fins                           7.144 GHz     280.3 %/V
Nfx SLVT at 84 nm, 96 fins, gate on vmid        5.747 GHz     241.1 %/V
Nfx of 20 fins                                  6.108 GHz     229.3 %/V
Nfx replaced by a 560 ohm resistor              6.698 GHz     222.4 %/V
Nfx removed                                     4.564 GHz     119.9 %/V
vbp and vbn from sources at their bias points   6.700 GHz     116.8 %/V
==============================================  ============  ============

The stages alone push about 117 %/V, because the starving devices run at the
edge of saturation, with xp within 0 to 0.15 V of the supply. Nfx gives most of
the rest, because its gate follows the supply through en and it carries about
40% of the current at 0.33 V. A floor current that does not follow the supply
needs a reference that does not, and the IP has none. The resistor, the best
of the floors, took band 0's coarse span at ss from 38.6 to 26.8% against
26.4% needed (twice its 11.7% step plus 3%), and the 20-fin floor took band 5's
span at tt from 49 to 88%, which nearly doubles the coarse gain share that the
loop is set for. Neither was kept.

12.5 Ring bias noise run without an operating point at ff
---------------------------------------------------------
At ff the model bench stopped in its ring bias noise run with "Transient op
failed" and "trouble with node vbps" (``signoff sim signoff/ermis.toml model
--corner ff`` on d660128). The same deck found its operating point with
``.option rshunt=1e9``, and not with source stepping alone, a larger gmin or
more iterations. The bias run now tries the shunt next, as the stage run does
(1a8c34d), and the ff model bench then ran to its end.

12.6 Jitter at ss above the ring's budget
-----------------------------------------
The model bench gives the jitter below (``signoff sim signoff/ermis.toml model
--corner tt``, and the same at ss and ff, tt and ss on d660128 and ff on
1a8c34d). It is an estimate from simulated sensitivities and device noise.

=======  ==========  ==========  =========  ======================
Corner   Total       Ring        Loop       Lock point (N = 28)
=======  ==========  ==========  =========  ======================
tt       2.463 ps    2.276 ps    8.5 MHz    band 4, 0.315 V
ss       3.295 ps    3.148 ps    5.7 MHz    band 0, 0.291 V
ff       1.735 ps    1.493 ps    12.5 MHz   band 14, 0.352 V
=======  ==========  ==========  =========  ======================

The ring's share at ss is above its 2.5 ps budget. At ss the loop locks on band
0 near the bottom of the coarse range, where the ring draws 1.34 mW against 1.98
mW at tt and holds 9.2 fC of node charge against 13.5 fC, and the loop is
narrower. At 1 MHz the free-running ring gave 5.9e-8 rad^2/Hz at ss against
4.6e-8 at tt, of which the stages' white noise was 3.2e-8 against 1.8e-8 and the
starving bias 2.5e-8 against 2.7e-8. Bringing ss to 2.5 ps needs about 1.9 times
the ring's power, or a slower band 0 at ss that locks higher up its range, which
the target of 7.7 GHz with doubled wire loads does not leave room for. Neither
was done.

12.7 Cold start at ss longer with the wider range
-------------------------------------------------
The model bench at ss on d660128 gave a cold start of 6.196 us against 5.29 us
for the first cut. The largest band step at ss grew from 10.2 to 12.0%, so the
search's worst residual, the largest step and one count, grew from 11.8 to
13.6%. The step follows the range that the doubled-wire targets need, since a
binary bank's largest step is about the range ratio less one over 31. The
pull-in gear of the second-cut coarse path is the planned answer.

13. Coarse path of the second cut
=================================

13.1 Small 84 nm mirror legs ran out of headroom
------------------------------------------------
With the coarse pump's mirror legs at 84 nm and 8 fins, in stronger inversion,
the pump sourced 6.07 uA against 6.58 uA sunk at ss and vcoarse 0.50 V, because
the source left the servo no range there. Their up/down mismatch sigma from DC delvtrand
sensitivities of every pump device at tt (one run per device, each at its own
sigma) was 14.9%, against 11.4% for 32 fins at 84 nm,
because in these models the threshold spread falls with gate area faster than
the gain per current rises. The legs are now 32 fins at 84 nm, full size in
the replica as well, and the sensitivities give 10.9 to 11.4% at tt.

13.2 Larger pump switches tilted the coarse zero
------------------------------------------------
Switches large enough for the geared current moved the coarse zero-charge point
over the coarse range, in the model bench's PFD and pump deck run by hand: from +3.6 to -2.6 ps at tt with 8 fins at 21 nm, and from
+2.8 to -1.8 ps with 6 fins at 42 nm. The tilt follows the switch width, as in
note 11.5. The output, dump and replica switches are 3 fins at 21 nm, which
keeps the zero within 0.8 ps at tt, ss and ff and halves the drop of the 42 nm
switch.

13.3 The geared pump's up current at the top of the range
---------------------------------------------------------
In the pull-in gear at ss, with 3-fin 42 nm switches, the pump sourced 20 uA
against 23 uA sunk at vcoarse 0.35 V and 15 against 24 uA at 0.50 V. The up
switch dropped 0.24 V at that current, the source fell into triode and the
servo's tail ran out of headroom. With 21 nm switches the shortfall is 4% at
0.35 V and 30% at 0.50 V. A 0.665 V supply leaves 165 mV for the source and its
switch at 0.50 V, so the geared offset stays there, and it lasts only until the
lock flag drops the gear. The locked pump is within 0.2% at every corner.

13.4 The gear switch cut the locked coarse current
--------------------------------------------------
The bias block's coarse leg first had a 2-fin always-on switch at its source,
to match the gear switch of the geared leg, and the locked coarse current fell
from 7.8 to 4.9 uA. Even at 16 fins the switch dropped 4.6 mV and took 8% of
the current, because the leg runs near gm/Id of 17 /V. The switches are 18 and
54 fins and the legs 9 and 27 fins, so the locked leg gives 10.2 uA and the
geared legs exactly four times that.

13.5 A one-gate reset nearly doubled the detector's gain near lock
------------------------------------------------------------------
An OAI gate driving rst straight from upb, dnb and en cut the overlap from 54 to
24 ps at tt, but the up and down pulse widths then moved by 18 ps for a 10 ps
phase error, and the coarse pump's charge rose at 22 uA per ps of error near
zero against 8.7 uA between 10 and 20 ps. The gate's series PMOS stack drove the whole rst
load, and its middle node was charged or not according to which input had
fallen first and how long before, so the reset came up to 6 ps sooner after
the later input. The reset now goes through small sense inverters, a NAND with
a stack of each order and a NAND with en, so that the stack drives one small
gate, and the width difference follows the phase error within 10%.

13.6 Short pulses raised the pumps' gain near zero error
--------------------------------------------------------
With that reset and the 4-fin output inverters, the overlap was 25 ps at tt, and
the pumps' charge per ps of phase error within 2 ps of zero was 20 to 25% above
their charge per ps at 20 ps (10.8 against 9.0 uA for the coarse pump, 137
against 110 uA for the fine pump). The lagging pulse was still slewing when the
reset came, so the side that had been high longer reset later. The first cut
showed 9% and 8% at tt. 8-fin output inverters and 3-fin evaluation stacks give
28 ps of overlap at tt, 39 at ss and 21 at ff, with 5% and 9% at tt and 10% and
17% at ff, where the first cut showed 4% and 13%.

13.7 The shorter overlap tilted the coarse zero
-----------------------------------------------
With the 28 ps overlap the coarse zero-charge point ran from +0.22 to -1.13 ps
at tt and from -0.18 to -1.38 ps at ss over vcoarse 0.20 to 0.50 V, because the
small up surplus that the 54 ps overlap had turned into a positive offset now
counted for less against the switch edges' charge. A 6-fin replica up switch
leaves the main pump a down surplus of 0.6% and gives +0.57 to -0.83 ps at tt,
+0.39 to -0.31 ps at ss and +0.87 to -0.68 ps at ff.

13.8 The slip window collapsed with doubled wire loads and at ss and -40 C
--------------------------------------------------------------------------
The first cut's window chain (six SLVT inverters, each loaded by 40 fins of
gate) gave a window of 41.4 ps at tt but 21.3 ps at ss with cwire doubled and
28.9 ps at ss and -40 C (the model bench's PFD deck and bisection, run by hand at each
corner). Its big gate loads hid the wire load that slows the
reset loop by 1.67 times at ss with doubled wire loads, and SLVT devices slow
less in the cold than the loop's RVT devices. The chain is now six stacked RVT
inverters with 4-fin gate loads, whose delay moves by 1.27, 0.77, 1.47, 1.16
and 1.17 times at ss, ff, ss with doubled wires, ss at -40 C and tt with doubled
wires, against 1.35, 0.76, 1.67, 1.20 and 1.22 for the reset loop, and the
samplers have 2 fins. In the same runs the window is 61.4 ps at tt, 75.1 at ss,
47.7 at ff, 68.8 at ss and -40 C, and 78.5 at ss and 52.5 at ff with doubled wire
loads. The model bench gives 61.6, 74.9, 47.5 and 69.0 ps at tt, ss, ff and ss at
-40 C on commit 2cee613.

13.9 Cold start reads long until the model carries the gear
-----------------------------------------------------------
With Cc at 20 pF the model bench's cold start, whose plant does not yet switch
the coarse pump to its geared current, took 4.09, 6.00 and 3.18 us at tt, ss and
ff (``signoff sim signoff/ermis.toml model`` on commit 2cee613), and 8.86 us at
ss and -40 C, where both cases that start 12% fast raised cal_fail and searched
again. The slip window there is 69.0 ps, so the lock count is no longer held up
by the window. The gear is built in the bias block and the analog top, and the
row stays pending until the model and the logic use it.

14. Logic of the second cut
===========================

14.1 A RATIO write during the wake kept the old band
----------------------------------------------------
On the logic bench's plant with every band flat outside 0.20 to 0.50 V, N = 28
was locked, parked for 500 cycles, and RATIO = 20 was written four cycles after
the bias came on. The logic of 6586443 kept band 4, never searched and never
locked in 3000 cycles, vcoarse ran to 0 V, WAKE_FAIL rose 500 cycles after the
wake, cal_fail stayed low and the output stayed off. The write changed p, but a
restart was taken only in the search, alignment and tracking states, and the
cal_fail clear left out the wake. An accepted write during the wake, or a ratio
that differs at the wake from the one locked, now finishes the bias step and
runs the search, and the clear includes the wake. The same case now searches
and locks at N = 20 on band 8 (cases ratio_write_during_wake and
ratio_write_during_wake_limited, which fail on the old logic).

14.2 The pull-in gear locked on the way to a band that is short
---------------------------------------------------------------
With the geared plant, band_zero_short (band 0 topping out at 6.9 GHz) raised
lock 134 cycles into pull-in and never set cal_fail. With vfine near 0.5 V the
fine path holds 7.0 GHz at a static error of 58 ps, just past the slip window,
and the faster coarse sweep passed through 32 quiet cycles on the way there, so
lock rose once and the pull-in timer stopped. Band 0 in that case and in the two
others built on it now tops out at 6.70 GHz, which even vfine at the supply
leaves 1% short. Note that the logic raises no flag for a loop that locked once
and then stays unlocked.

14.3 Writes in the first cycles after reset release were lost
-------------------------------------------------------------
After the reset synchroniser went in, cold_start_16 searched for N = 28 (band 4,
p = 12). The bench wrote RATIO on the first edge after releasing rst_n, while
the synchroniser still held the logic in reset. The harness now waits the
synchroniser's two edges before its first write, and writes in those two cycles
are lost by design.

14.4 The slow pull-in case was no longer slow
---------------------------------------------
slow_pull_in locked 546 cycles after reset release, inside the 1000 cycles that
the case needs in order to test where the pull-in timer starts, because the gear
took its 4 uA coarse pump to 16 uA. The case now gives the pull-in gear 4 uA and
the low gear 1 uA.

14.5 The gear fell two cycles before the pumps stopped
------------------------------------------------------
A standby request after cal_fail dropped gear on the edge that closed the gate,
while the pumps ran for two more cycles. gear is now loaded with the other pump
controls and falls with them at entry.

14.6 Reset broke the band rule
------------------------------
The harness rule that the band changes only with preset high failed in
reset_during_wake, where reset returns the band to 16 as it stops the ring. The
rule now also allows a change while the ring is off.

14.7 A synchronous reset assertion passed the reset case
--------------------------------------------------------
With the reset synchroniser's assertion made synchronous on a copy,
reset_during_wake still passed, because the harness sampled only after clock
edges, by which time the reset had taken effect. The case now reads the controls
100 ps after the assertion and fails that copy. The Icarus reset test also
failed it.

14.8 The lock-count check passed on the old count
-------------------------------------------------
The check that lock waits for 32 cycles of PFD data passed with the count
started on the pfd_en edge, because the valid wake in that case slips in its
first two compared cycles and so locks late either way. The case now reports no
slip for the wake's first 100 cycles, and lock must rise exactly 34 cycles after
pfd_en; the old count gives 31.

15. Model and benches of the second cut
=======================================

15.1 Reference buffer noise deck without an operating point at ss and -40 C
---------------------------------------------------------------------------
``signoff sim signoff/ermis.toml model --corner ss --at temp=-40`` stopped on the
reference buffer's noise deck with "trouble with node x1_g0", so the bench printed
nothing. Run alone at that crossing, the fine trip sweep of the first gate started
exactly at the trip that the coarse sweep had found, and every operating-point
method failed there. Started from the ends instead, the sweep ran, but the noise
deck's own operating point at the trip still found no solution from a cold start,
because there the whole four-gate chain sits at its highest gain. A start from the
node voltages of a sweep point 0.34 mV away failed as well, while those of the
finest sweep at the trip itself converged. The noise deck of each gate now starts
its operating point from the finest sweep's node voltages at the trip (commit
c273278), and the model bench at ss and -40 C ran to its end.

15.2 Frequency step judged against its first error
--------------------------------------------------
The loop bench's new frequency step at tt (ring 0.2% fast from zero phase error,
settling run's form, commit c273278) gave a first error of 1.42 ps and a peak of
-33.39 ps, with the model 3.94 ps away at most. Divided by the first error, as the
agreement figure was, that reads 276%. The figure now divides by the transistor
response's largest error and reads 11.79%.

15.3 Run B's correction read from the dip's recovery
----------------------------------------------------
In run B at tt vfine, read a quarter cycle before each reference edge, rose by
0.35 mV over the ten cycles, which passed the sign check. It was the recovery from
the supply ramp's dip. The error crosses zero in the sixth cycle, and vfine's
level before the edges first rises and then falls back with it. The check now reads
vfine's peak in the half cycle after the first compared edge, against its level
20 ps before the edge, which is +9.82 mV for +15.3 ps at tt, and fails unless the
dip's own recovery over the same span (0.01 mV there) is within a tenth of it.

15.4 Pull-in gear margin below 45 degrees at tt
-----------------------------------------------
The least phase margin over N with the coarse pump at four times Icp_c is 43.06
degrees at tt (``signoff sim signoff/ermis.toml model --corner tt``, commits
c273278 and f3e73f2) against the plan's 45 degrees. At the crossings of commit
1eb9fbd it is 45.54 degrees at ss and -40 C, 28.92 at ss with R and C 20% low,
33.65 at ff, 0.665 V and 125 C, and 46.66 at ff with R and C 20% high. The
circuits are those of the first cut, with Cc at 10 pF. On the tt run's fitted
parameters the model gives 52.7 degrees with Cc at 20 pF and 55.1 degrees with C1
also 1.5 times larger, which is the second cut. That is a model study, not a
built circuit.

15.5 Ring ISF not resolved by 30 kicks
--------------------------------------
With the periodic spline in place of straight lines between the kicks, the ring's
Γ_rms at the tt lock point went from 1.1571 to 1.1624 with the same 30 kicks, and
to 1.1652 with 50 kicks in one transient, which moved the jitter estimate by
+0.25% and then by a further +0.26% (kicked runs made alone at the N = 28 lock
point of the tt model run of c273278, with that run's other sources). Thirty kicks
do not resolve the ISF's edges to the figure's last few tenths of a percent. The
model bench now takes 50 kicks through the spline, which costs about 36 s more of
one thread a corner for the two longer transients.

15.6 Trip sweep from the window's ends at ss with R and C 20% low
-----------------------------------------------------------------
The first repair of 15.1 swept the finer trip windows inwards from their ends.
``signoff sim signoff/ermis.toml model --corner ss --at rscale=0.8 --at cscale=0.8``
(commit a52db4d) then stopped on the divider input gate's second stage: started
20 mV from the trip, one side of the sweep kept a non-physical solution (400 of 801
points), and with the 1 Gohm shunt the coarse sweep did too. Every sweep now starts
at mid-supply, where the coarse sweep has always converged, and runs outwards past
the window around the trip found so far, so that the simulator reaches the trip by
small steps from a known solution. The reference buffer and divider input decks at
ss and -40 C and at ss with R and C 20% low then ran through.

15.7 Jitter stretch row at tt within the estimate's resolution
--------------------------------------------------------------
With the ISF from 50 kicks through the spline, the 200-point-a-decade shaping grid
and each pump through its own path, the tt jitter estimate went from 4.476 to
4.502 ps (``signoff sim signoff/ermis.toml model --corner tt`` at 6586443 and at
f3e73f2), 0.05% over the 4.5 ps stretch row. The circuits did not change. The
figure lies within 1% of the row, which is within the estimate's resolution, and no
attempt was made on the circuits here.

15.8 Frequency step at ff stopped on the reference buffer's input
-----------------------------------------------------------------
``signoff sim signoff/ermis.toml loop --corner ff`` (commit 52cd824) ran its whole
loop, and then the frequency step, the first settling-run deck at ff, stopped
19.1 ns in with a time step too small on ref_in at the settling form's 5 ps largest
step. The whole loop at ff had already stopped the same way at 5 ps (11.19). The
settling form now takes 3 ps at ff and at any corner not listed, and keeps 5 ps at
tt and ss.

16. Pull-in gear and cold start
===============================

16.1 vfine pulled past the supply in the model bench's plant
------------------------------------------------------------
With the gear in the plant, the model bench at ss (``signoff sim
signoff/ermis.toml model --corner ss`` on commit 5670df4) gave a cold start of
2.952 us, set by N = 28 with the search left 13.6% slow. Traced on that run's
parameters, vfine rose to 1.65 V in the first 10 cycles of pull-in and then held
the ring at 7.0 GHz from 0.8 V, above the 0.665 V supply, with a static phase
error near 90 ps, past the 74.9 ps slip window, while the coarse path centred.
The model bench's parameters left the plant's voltage range unbounded, while the
loop bench's model stops both nodes at the rails. The model bench now gives the
plant 0 V to the corner's supply. On the same parameters the case then locks at
2.348 us, and the worst of the four cases at ss and -40 C goes from 3.092 to
2.160 us, because the coarse path now takes the residual itself.

16.2 Geared margin below 45 degrees at ss with R and C 20% low
--------------------------------------------------------------
With the bias block's gear at four times, the least geared margin over N was
44.91 degrees at ss with R and C 20% low (``signoff sim signoff/ermis.toml model
--corner ss --at rscale=0.8 --at cscale=0.8`` on commit 5670df4), where the pump
gave 3.16 times its low gear. At tt, ss, ff, ss and -40 C, and ff at 0.665 V and
125 C the same commit gave 55.65, 57.11, 53.83, 56.98 and 48.75 degrees. Once
the plant stops vfine at the supply (16.1), the gear moves the cold start little:
on the parameters of that run, with the geared current taken from 4 to 2.5 times,
the worst of the four cases at ss went from 2.35 to 2.44 us. The geared leg
of the bias block is now 18 fins and its switch 36, so the bias gives three
times the low gear. The model bench's pump deck, run by hand on the new bias at
ss with R and C 20% low, gave 2.61 times (23.1 against 8.85 uA at vcoarse
0.32 V) and 2.83 times at tt, and the open-loop gain on the run's other
parameters gives 47.7 degrees there. GEAR, the plant's default for a loop
without a measured geared current, is 3.

The model bench on commit e10d6c1 (``signoff sim signoff/ermis.toml model`` at
each corner and crossing) gives the figures below. The pump gives 2.61 to 2.90
times its low gear.

=============================  ============  ==========  ============
Corner                         Geared        Locked      Cold start
=============================  ============  ==========  ============
tt                             58.42 deg     64.95 deg   2.116 us
ss                             59.63 deg     66.57 deg   2.388 us
ff                             56.46 deg     62.61 deg   2.004 us
ss, -40 C                      59.50 deg     65.26 deg   2.200 us
ff, 0.665 V, 125 C             52.04 deg     61.98 deg   2.088 us
ss, R and C 20% low            47.68 deg     58.32 deg   2.240 us
ff, R and C 20% high           54.69 deg     57.88 deg   2.124 us
=============================  ============  ==========  ============

16.3 Preset bench stopped at ff after the gear leg was resized
-------------------------------------------------------------
In the CI run of 45004aa the preset bench at ff stopped 12 ps in with a time
step too small at the bias block's enable inverter (xbias.enb). The deck starts
from every node at 0 V under the full supply (uic) and had run at every corner
before the gear leg went from 54 to 36 fins (16.2). With trap integration it
stopped at ff for enable edges of 20, 50 and 200 ps, with KLU, and with the
supply ramped alongside, and at tt for a 100 ps edge, and the operating point
with the bias off did not converge at ff at all. The deck now integrates with gear. At tt, ss and ff it
gives 112.34, 167.61 and 69.91 ns, against 112.34, 167.61 and 69.92 ns with trap
on 61386c5 (``signoff sim signoff/ermis.toml preset --corner C``).

16.4 Preset bench stopped at ff on a resized preset gate
-------------------------------------------------------
With the coarse preset gate drawn at 4 fins (the circuit fault of the preset
bench), the deck stopped at ff 11.6 ps in with a time step too small at
xbias.enb, as in 16.3 but now with gear integration. The same deck ran with
enable edges of 50 and 100 ps and stopped again with 200 ps, so no one edge can
be trusted on every circuit. A run that stops now takes the next of 20, 50 and
100 ps, and the bench prints the edge it used (``enable_edge_ps``). On 9be7130's
circuits every corner runs on the first edge and gives the figures of 16.3.

17. Loop bench on the second cut
================================

17.1 The model settled 23% sooner from the preset's vcoarse
-----------------------------------------------------------
On the merged second cut the tt loop bench read settle_diff_pct at -23.3%, with
the transistor record undershooting to -15.1 ps and the model to -11.3 ps. The
supply ramp lifts vcoarse from the preset's 0.34878 V to 0.34891 V before the
first compared edge, and at 14.05 GHz/V those 0.13 mV are 1.8 MHz. The model
started from the preset vcoarse and the trim run's vfine, and the settling run's
fitted ring gave the trim run's frequency to the preset vcoarse, so run A's ring
ran 1.8 MHz fast of the top while the model's did not. Rerun on that run's own
record and parameters with the model of efa80a7, the model read as follows.

=========================================  ===============  ==========
Model start                                settle_diff_pct  Undershoot
=========================================  ===============  ==========
Preset vcoarse, trim run's vfine (as run)  -24.0%           -11.25 ps
Record's vcoarse, trim run's vfine         -4.7%            -14.74 ps
Preset vcoarse, record's vfine             -26.3%           -10.94 ps
Record's vcoarse and vfine                 -5.9%            -14.43 ps
=========================================  ===============  ==========

The figure was wrong in the model's inputs, not fragile. The fitted ring is now
anchored at the vcoarse that the trim run read over its window, and both of the
model's steps start from vcoarse and vfine read a quarter cycle before the
record's first compared edge (commit ece773b). With that change and the run
lengthened to 460 ns (17.3), ``signoff sim signoff/ermis.toml loop --corner tt``
read settle_diff_pct at -9.16% and model_error_phase_pct at 4.45%, with
undershoots of -11.79 ps (run A) and -11.29 ps (model).

17.2 What is left of the settling difference
--------------------------------------------
The undershoot peaks 1.8 ps past the 10 ps threshold, where the error moves by
about 0.5 ps a cycle, so 1 ps between the two responses there moves
settle_diff_pct by about 10%. Three causes were tried with the model run by hand
on the tt records of 17.3.

- The PFD and pumps. A skew sweep in the model bench's clock deck at tt (vfine and
  vcoarse at 0.349 V, run by hand) gives a fine charge of 112 uA a ps within 5 ps
  of zero error, 107 at 10 ps, 102 at 20 ps and 93.6 at 100 ps, and a coarse charge
  of 8.4 to 9.2 uA a ps near zero and 8.13 at 100 ps, against the 98.9 and 8.11 uA
  DC currents that the model takes. With the fine pump following that curve the
  model's first 40 ns come closer (model_error_phase_pct 2.24% against 4.45%), but
  its undershoot falls to -10.63 ps and settle_diff_pct to -16.8%, so the curve
  does not explain the deeper undershoot.
- The ring's fine pair, with its pole near 400 MHz, is fitted away in run A, so it
  plays no part in the figure at tt and ss. In the ff whole loop a pole at 400 MHz
  costs about 2 degrees at a 13 MHz crossover.
- vcoarse on transistors follows the integral of the coarse pump's charge within
  2 uV for 52 cycles, and then stops falling at an error near -1.5 ps while the
  integral falls a further 30 uV. Some 1 to 3 nA of net charge reaches vcoarse in
  the tail that the loop bench's model leaves out (leak_coarse and t_zero_c are
  zero there), and the filter deck's operating point shows only 0.19 nA out of the
  node. Its source was not found.

With the fine current 10% low the model reads +6.5%, and 10% high -28.6%. A
charge curve over the phase error in the model's pumps would remove most of the
early difference, but not the settling one.

17.3 Phase error at tt still moving at 380 ns
---------------------------------------------
With the fitted ring anchored where the trim run read it, run A at tt ended at
1.03 ps but moved by 1.04 ps over the last 20 cycles at 380 ns (``signoff sim
signoff/ermis.toml loop --corner tt`` on efa80a7 with the run lengthened). The
error no longer decays toward zero at the R1 C1 zero. It drifts almost linearly
through zero (-2.96 ps at 200 ns, -0.19 ps at 360 ns, +0.01 ps at 380 ns) while
vcoarse stands still and vfine falls by 0.13 mV, and then stops within 40 ns.
At 460 ns on the same commit run A first held within 1 ps over 20 cycles 388 ns
after its first edge and ended at 0.17 ps with 0.12 ps of movement. tt now runs
420 ns, 8 cycles past that point, where the same record gives 0.46 ps and 0.61 ps.
The ff whole loop first held at 236 ns (290 ns run on efa80a7 with the run
lengthened, 0.64 ps and 0.40 ps at its end) and now runs 270 ns, where that record
gives 0.78 ps and 0.46 ps. Run A at ss first held at 448 ns in a 640 ns run on
dc747b6 (0.34 ps and 0.10 ps at its end). It moved 0.79 ps 8 cycles later, so ss
runs 500 ns, 13 cycles past that point, where the record gives 0.65 ps and 0.65 ps.

17.4 Frequency step at tt stopped at a 5 ps step
------------------------------------------------
The tt frequency step of 17.1 stopped 25.1 ns in with a time step too small in
the reference buffer (xrefbuf.x2), after singular-matrix warnings at an inner PFD
node, as ff had in 15.8. The frequency step now takes the whole loop's 3 ps at
every corner, and its 40.5 cycles ran at tt in 160 to 212 CPU-s.

17.5 Larger steps between edges did not pay
-------------------------------------------
The settling run at a 5 ps step takes every step at 5 ps, about 6 ms of CPU each,
so a longer step between reference edges would save in proportion. The first 60 ns
of the tt settling deck were run by hand at a 20 ps largest step with a PWL source
whose corners every 5 ps forced short steps during the supply ramp and around the
reference edges. The ramp then passed, but the run stopped on ref_in at the
reference source's falling edge (5.0 ns), and with windows around both edges at
20.3 ns in xrefbuf.x3, between edges. Gear integration and 10 fF on ref_in stopped
at the same falling edge. At a 10 ps largest step with the windows the run went
through, in 65.8 CPU-s against 73.8 s at 5 ps, because after each PWL corner the
simulator restarts at 0.8 ps. The settling run keeps its 5 ps step.

17.6 The ff whole loop stays under 30 minutes
---------------------------------------------
The ff whole loop of 290 ns took 23.1 minutes (1372 CPU-s) with the machine busy
with other benches, about 4.7 CPU-s a simulated nanosecond. In CI the first cut's
230 ns took 12.9 to 23.3 minutes, which puts 270 ns at 15 to 27 minutes. That is
under the 30 minutes that allow the whole loop, so ff keeps it. In the CI run of
96166cd the 270 ns closed loop took 24.4 minutes (1461 CPU-s).

17.7 Settling run at tt stopped once the gear leg was resized
-------------------------------------------------------------
In the CI run of 45004aa the tt settling run stopped 157 ns in with a time step
too small on ref_in, after singular-matrix warnings at the divider node, and
the loop bench failed at tt. The same deck at 5 ps had run to its end on
80ed71f, before the bias block's gear leg went from 54 to 36 fins (16.2), which
only moves the off-state leakage of the coarse bias. The reference buffer's
input edge is the same hazard as in 15.8 and 17.4, and a 5 ps step on it holds
only by chance. The settling run at tt now takes the whole loop's 3 ps step, as
ff and the frequency step do. ss ran to its end at 5 ps in the same CI run and
keeps it.

18. Glitch bench with standby
=============================

18.1 The logic's exit wait took half of the bench's CPU time
------------------------------------------------------------
The first standby run followed the logic's recorded sequence with only the
parked time cut, so the ring ran 44 reference cycles (176 ns) with the gate
closed before the reopening. At tt the bench took 300 CPU-s, of which the
standby run took 151 s and the sweep 108 s. In that record the ring's period
came within 0.3% of its settled 143.0 ps within 12 cycles of the restart, and
the output stayed at 0 V until the reopening. The wait is now cut to 4
reference cycles (112 clock cycles). The bench prints the logic's wait
(``exit_ref_cycles``) beside the one it ran (``exit_run_ref_cycles``), and the
order of the steps and the entry wait of 3 cycles are still the logic's.

The bench then gave the following figures, with the CPU time as user plus
system time of the whole bench.

======  =====  =====  ===============  =================  ================
Corner  CPU-s  Runts  Narrowest sweep  Narrowest standby  Cycles to reopen
======  =====  =====  ===============  =================  ================
tt      151.9  0      0.946            0.949              113
ss      174.3  0      0.929            0.933              113
ff      170.3  0      0.947            0.949              113
======  =====  =====  ===============  =================  ================

The narrowest pulse is given as a share of the half period, and the cycles to
reopen are the clock's rising edges from the restart to the first output
pulse.

In each record the last output pulse before the entry and the first after the
reopening were whole (61 to 75 ps against half periods of 65 to 71 ps), and the
output stayed at 0 V from the closing to the reopening. After the restart the
period settled within 12 cycles at ss and ff as well.

18.2 The ring's last clock pulse is short at ff
-----------------------------------------------
At ff the clock's last low pulse before the ring stops was 28.5 ps, 0.41 of
the half period, after a high pulse of 78.4 ps, because the ring enable stops
the ring part way through a cycle. The gate had been closed for 83 cycles by
then, so the output stayed at 0 V, and ``runt_pulses`` counts the output only.
At tt and ss the last period before the stop was longer than the settled one
(156 and 142 ps). The divider and the gate's flip-flops still receive that
pulse, and this bench does not show whether the divider is held in reset by
then.

19. Divider sweeps
==================

19.1 Periods across a frequency step read the divider's latency
---------------------------------------------------------------
The sweeps of N = 16 and 28 count every output period on the input's phase,
including the periods that span a change of frequency. Read at the output edge,
such a period is left over by the divider's latency times the change of
frequency. On the tt records of 341efc6 (``signoff sim signoff/ermis.toml
divider --corner tt``) the periods across a step were left over by up to 0.205
cycles without the latency (N = 16, 9.19 to 11.08 GHz) and 0.153 cycles at
N = 28, against the 0.3 cycles that count as an error. The latency is longer at
ss, so a working divider would come close to a false count there. Each output
edge is now read on the phase a fitted latency before it (commit a1dc60b). The
fit gave 108.3 to 110.3 ps at tt, and the largest left-over fell to 0.002 cycles.
A wrong count still shows, because a latency shifts every edge alike and cannot
take a whole cycle out of one period.

19.2 Time step of the sweeps
----------------------------
The sweeps first took a 50th of their fastest input period as the largest time
step, 1.8 ps up to 11.08 GHz at tt and 1.2 ps up to 16.55 GHz at ff, and the bench
took 642 CPU-s at tt, 594 at ss and 687 at ff (user and system, with the machine
busy with other runs). Every run now takes 3.4 ps, or a 25th of its fastest
period where that is shorter. Run by hand on the same deck, the tt sweep of
N = 16 from 7.62 to 11.08 GHz took 61.5 CPU-s at 1.8 ps and 26.6 CPU-s at 3.4 ps
(19 845 and 12 005 Newton iterations, no rejected time points). At tt the bench
then held 18% fewer points (49 300 against 60 400), every count was unchanged,
the output edges moved by at most 1.01 ps and the fitted latencies by at most
1.3 ps. The bench's whole CPU time at tt (634 CPU-s) hardly moved, because the
run of N = 16 to 21, whose step only went from 3.46 to 3.4 ps, took 2 min 58 s
against 2 min 0 s. On this shared machine the CPU time of a run follows the load
from other runs by that much, so the whole bench's figures below do not show the
saving.
At ff the output edges moved by at most 1.53 ps and the latencies by at most
1.8 ps, and no count changed at any corner. The ss records of the new step were
not kept, so its edges were not compared there.

The following table gives the CPU time of the bench (user and system) with the
new step.

======  =====
Corner  CPU-s
======  =====
tt      634
ss      508
ff      698
======  =====

20. Logic in the transistor loop
================================

20.1 Pull-in taken on the reference edge
----------------------------------------
The sequencer enters pull-in on a reference edge and raises pfd_en just after
it, so the PFD misses that edge and first sees the divider's edge that follows
the release, with no reference edge to pair with. The loop bench's harness
therefore gives the logic its pull-in edge itself, PULL_IN_LEAD_S before the
first compared reference edge, and then hands ref_clk to the reference buffer.
In the settling runs with the logic (``signoff sim signoff/ermis.toml loop``,
one run a corner) the PFD was enabled 46.5 ps (tt) and 41.3 ps (ss) before that
edge. The harness's own edge is a bench device and is not in the logic.

20.2 The fine pump's first pulse after its enable
-------------------------------------------------
pump_en rises with pfd_en, about 45 ps before the first compared edge. In that
first cycle the up pulse took vfine from 0.349 to 0.311 V at tt and from 0.330 to
0.300 V at ss, the wrong way, and the second up pulse raised it as expected. The
model does not describe the enable, so with the logic acting its phase step
starts at the second compared edge, from the record's vcoarse, vfine and filter
zero node there. The cause in the pump was not traced, and the same step will
appear on every entry into pull-in, including the relock after standby.

20.3 The whole loop stopped at ff when the logic was added
----------------------------------------------------------
The ff whole loop with the logic stopped 0.21 ns in with a time step too small.
Any XSPICE device in a deck makes ngspice lower trtol from 7 to 1 for the whole
circuit ("Reducing trtol to 1 for xspice 'A' devices"), which changes the step
control of every transistor. The loop decks now set ``xtrtol`` to 7, the value
of the runs without the logic, and the same deck then ran past the ring's
enable and the divider's release.

20.4 Gear of the last cycle and the cost of the control drivers
---------------------------------------------------------------
The settling runs at tt and ss then ended with "record ends before the middle of
the last cycle", because a run stops about 100 ps after its last paired edge.
The gear changes only on a reference edge and had settled 23 to 25 ps after it,
so each cycle's gear is now read 60 ps after its edge. On the two records the
schedule is the same as the one read in the middle of each cycle.

The ff whole loop with a pair of kit inverters on each of the 15 control lines
did not finish within the bench's 45 minutes. Run alone for its first 24 ns, the
whole loop took 202 CPU-s with fixed sources, 240 CPU-s with the logic and the
inverters, and 211 CPU-s with the output bridge driving the controls directly,
with 8105 to 8111 time points in each, on a machine shared with other runs. The inverters were removed, and
the pull-in lead was set to 60 ps, so that the PFD's lead on the first compared
edge stays near the 41 to 47 ps measured with them. The loop bench with the
direct drive has not yet been run at the corners.

20.5 The whole loop's first compared edge after the divider's reset change
--------------------------------------------------------------------------
The divider now resets to the state that follows an output edge (21.1), so its
first edge after release ends a whole count and no longer comes about 120 ps
after the release. The whole loop's harness still took the logic into pull-in
60 ps before a reference edge, so the PFD would have paired that edge with a
divider edge one count later, a first error of about 4 ns in place of the
intended 100 ps. In the whole loop the harness now only hands ref_clk over, half
a nanosecond before a reference edge, and that edge takes the logic into
pull-in as in its own sequence. The divider is released just after it and its
first edge pairs with the next reference edge. The settling run keeps the
harness's own edge, because its fitted divider is placed by phase so that one of
its edges follows the first compared reference edge by 100 ps.

21. Wake on transistors
=======================

21.1 The divider's release edge drove vfine to the rail
-------------------------------------------------------
The first hold run at tt (the whole top waking from a valid standby, with the
logic through d_cosim) released the divider, the PFD and the pumps on one
reference edge, as the sequencer does. The divider's output rose 115 ps after
div_rst fell, long before a whole count, and the PFD took it as its first
divider edge. dn stayed high for most of a reference cycle and the fine pump
pulled vfine from 0.350 V to 0.017 V within 1.2 ns. The bench reported a lone
dn pulse 159 ps after the release edge, and ngspice then stopped with a time
step too small. The run at tt and 125 °C failed the same way.

The cause was the divider's reset state. Every cell held fo low with its clock
low, so the first rising input edge after release toggled every cell in turn
and the chain's output rose at once. The loop bench had avoided this by
enabling the PFD after the divider's first count, which the logic cannot do.
The reset now holds every cell clock high (div_in) and pulls an2 and bn2 low
in each cell (tspc_div23), which leaves fo high and modout low. That is the
state that follows an output edge, so the first edge after release ends a
whole count. A divider alone at N = 28 with a 7.0 GHz input, run by hand at tt,
gave its first edge 4.014 ns after release and the next 3.998 ns later, with
no edge at the release. The reset devices now act while the clocks are held
high, when the precharge devices are off, so they fight nothing in standby.

21.2 The wake run stopped on the reference source's falling edge
----------------------------------------------------------------
With the divider mended, the tt run and the run at tt and 125 °C both stopped
at 54.5 ns with a time step too small, on the fine pump's gate node and on a
control source. That is the falling corner of the pulse source that drives the
reference, the first after the pumps were enabled, and the earlier run had
stopped at the same instant in another state. The run now drives the
reference through its 50 ohm source from a sine sharpened through tanh, with
the slope of a 30 ps edge at mid-supply and the same crossing times, so the
source sets no breakpoints.

21.3 The ff run stopped when the ring was enabled
-------------------------------------------------
At ff and -40 °C the wake run stopped 12.55 ns in with a time step too small
on the reference buffer, as ring_en rose from the logic. With the logic's
output delay raised from 10 ps to 50 ps the stop moved by the same 40 ps, so
it followed the control edge and not the reference. The same deck to 14 ns ran
through with the bridges' control edges at 60 ps in place of 20 ps, and the
bench now uses 60 ps. With them every run at tt, ss and ff, each also at
125 °C, passes, and the first phase error moves by up to 28 ps against the
20 ps edges (tt 112.4 ps against 84.5 ps), because the release comes later
within the ring's cycle.

21.4 CPU time of the hold bench
-------------------------------
Each job of the hold bench took 410 to 530 CPU-s on a busy machine, against
about 4 minutes planned. The band search on the ring alone takes 50 to 150 s
and the wake run 300 to 420 s at a 3 ps step. The logic needs ten reference
cycles of running ring before the release and three more before the ring
starts, so the run cannot be much shorter than 57 ns. Note that signoff runs
the bench twice at ss, once for the corner and once for the wake_drift row at
125 °C, which is the ss corner's own temperature.

22. CPU time of the sign-off run
================================

22.1 Shorter runs inside the model bench
----------------------------------------
The model bench took 14.5 to 17.1 CPU-minutes a corner in CI, and the C1 fault
runs it again at every corner, which put the CI run at 235 CPU-minutes against
its budget of 200. Four cuts were made inside the bench. The early side of the
slip window now tries the skews half a resolution either side of the late
side's edge before it bisects, which takes 4 runs instead of 10 when the PFD is
symmetric. The ISF kick run takes 30 kicks instead of 50, so the reference and
kicked ring runs are 17.7 ns long instead of 27.1 ns at 7 GHz. The tuning grid
takes the points of a 5 mV lock margin instead of 15 mV, and its scans visit
the bands of one control setting in turn, so most steps wait for a band to
settle (1.2 or 2 ns) and not for the controls (3 ns).

At tt, on a machine loaded with about nine processes on eight cores, the bench
took 1541 CPU-s before and 1527 CPU-s after (``/usr/bin/time``). The load
inflates CPU time by about half against CI, and the difference lies within the
scatter of such runs. The accepted time points written by the runs fell by 12%,
with the grid scans 14% and the ISF runs 21% shorter. Every grid scan still
needed a second run for a few points, and no lock fit needed a follow-up scan.

The figures at tt moved by less than their resolution. The slip window stayed
at 61.58 ps on both sides. The lock point at N = 28 moved from 0.31522 to
0.31519 V. The jitter estimate went from 2.423 to 2.421 ps (the ring's share
from 2.258 to 2.256 ps), the ISF's rms from 1.1859 to 1.1853, and the double
kick's ratio to twice the single from 0.990 to 0.996, within 5% of one as required.

22.2 vco bench scans by end of the coarse range
-----------------------------------------------
The vco bench now scans each group of bands once at vcoarse 0.20 V and once at
0.50 V, with the fine points of bands 0 and 31 in the scan of the high end. A
scan then steps the band alone between its points, and the low end's scans step
at their own, slower frequency. The supply-pushing run starts from a lock point
that follows the bow of log f at vcoarse 0.35 V, read from the fine pairs of
bands 0 and 31, and took one run at tt instead of three to land within 0.5% of
7.0 GHz.

At tt the bench took 1027 CPU-s before and 936 CPU-s after, on the same loaded
machine. Eight of the nine high-end scans ran a second time for some of their
points, so much of the shorter settling went back into reruns. In each of them
the point run again was the first, the lowest band at 0.50 V right after the
ring's 3 ns start-up, whose period was still drifting. A longer start-up for the
high end's scans was not tried. The band ends
moved by 0.01% or less. The band overlap went from 32.37 to 32.43%, the largest
band step stayed at 10.08% and the smallest span went from 37.52 to 37.57%. The
smallest fine gain share went from 0.1018 to 0.1013 per volt, which is a change
of 0.005% in one frequency of its pair. The pushing went from 252.9 to 253.2%
per volt because its lock point moved from 7.001 to 6.990 GHz, within the 0.5%
tolerance of that search.

22.3 Model bench at ff after the cuts
-------------------------------------
At ff the model bench with the cuts of 22.1 met every row it feeds. It took
2204 CPU-s on the loaded machine, and no run at ff before the cuts was made
here, so the saving at ff is not known. The slip window was 47.48 ps on both
sides, and no lock fit needed a follow-up scan. The jitter estimate was
1.689 ps against 1.69 ps with 50 kicks in the last CI run, the double kick's
ratio 0.978 against 1.012, and the least margin in the pull-in gear 56.4 against
56.5 degrees.

22.4 Model bench at ss after the cuts
-------------------------------------
At ss the model bench with the cuts of 22.1 met every row it feeds, in 1462
CPU-s on the loaded machine. No run at ss before the cuts was made here. The
lock fits of bands 2 and 3 reached past the points of the 5 mV margin, so one
follow-up scan of a point each was run. The slip window was 74.94 ps on both
sides, and the early side took 4 runs. The jitter estimate was 3.255 ps against
3.25 ps with 50 kicks in the last CI run, and the double kick's ratio 0.994.

The cuts of 22.1 and 22.2 do not bring the CI run within its budget. At tt they
gave back about 1% of the model bench and 9% of the vco bench, against the
roughly 50 to 60 CPU-minutes that the model and vco benches and the C1 fault's
reruns must give back together.

22.5 A scan of the high end stopped at ff
-----------------------------------------
In the CI run of 844b46c the vco bench failed at ff. Its scan of bands 24 to 27
at vcoarse 0.50 V stopped 0.11 ns in with a time step too small on the ring's
enable node (xring.enb), while the ring started at its fastest point. The scans
of 22.2 had been run at tt only. The bench went back to its scans of both ends
of the coarse range, which ran at every corner in the earlier CI runs, and keeps
the bowed first guess of the pushing run. On 81ef757 it ran at ff to its end
(``signoff sim signoff/ermis.toml vco --corner ff``), with every row met.

22.6 The whole loop with the logic under a loaded machine
---------------------------------------------------------
The whole loop at ff with the logic, after the change of 20.5, was stopped by
signoff at the bench's 45 minutes while its closed loop was running, on a
machine that ran the CI run beside it (load about 16 on 8 cores). Its filled
deck, run again by hand in its run folder, took 32 minutes of CPU for the closed
loop, and the bench's ring fit and trim runs 9 minutes more. The bench now may
take 60 minutes. From that hand run, the first compared error was 109 ps, the
logic's lock flag rose at cycle 37 and never fell, and the phase error after
settling was 0.17 ps.

22.7 Benches stopped by their time limits in the CI run
-------------------------------------------------------
In the CI run of 81ef757 signoff started the model, vco and hold benches first,
eight jobs at once, with the model bench's three simulators and the vco bench's
two each, so about seventeen simulators shared eight cores for the first twenty
minutes. The vco bench at ff was stopped at its 20 minutes during its pushing
run, after its band scans had ended, and the hold bench's runs at 125 °C for the
wake_drift row were stopped at 15 minutes after their band search. In single
runs on a machine shared with fewer simulators, the vco bench at ff had taken
10.5 minutes on the same commit, and the hold bench 6 to 9.5 minutes a run.
Both limits are now 30 minutes. The share of the CPU time that
the oversubscription itself costs was not measured.

22.8 The C1 fault's reruns and the hold bench's second jobs
----------------------------------------------------------
Two causes of the CI run's 377.7 CPU-minutes were cut without touching what a
bench measures. The C1 fault reruns the model bench at every corner, although
its patch changes only the fine filter, and the wake rows were read at each
corner's own temperature while wake_drift is read at 125 °C, so the hold bench
ran twice a corner.

Every ngspice run now goes through a run cache (``ermis/runcache.py``). A deck's
key is the hash of what the simulator reads: the deck with its includes
expanded, the subcircuits that its instances reach, everything outside
subcircuits, the start-up file and the simulator itself. A run whose key is
stored gets back its log and wrdata files. Decks with d_cosim, or that write
anything but relative wrdata files, are never stored. A fault's copy of the
project holds the cache of the main run, so a rerun makes afresh only the decks
that reach the patched cell. The wake rows are now read at 125 °C.

The model bench at tt took 1064 CPU-s (``/usr/bin/time signoff sim
signoff/ermis.toml model --corner tt``, with about five other simulators on the
machine). In a copy of the project with the C1 patch applied and that run's
cache copied, the same command took 44 CPU-s: 73 of its 92 runs came from the
cache, and phase_margin failed at 7.4 degrees as before, with the bandwidth,
droop and jitter made afresh from the patched filter.

The run cache has since been removed, because benches share no results and a
key that misses an input returns a figure of another circuit. Every fault now
reruns its bench afresh at every corner.

23. Crossings
=============

23.1 Ring scans stopped on the ring's enable
--------------------------------------------
At slow and cold (ss, -40 °C) and at ff with R and C 20% high, the vco bench
failed in ``make crossings`` on 40ef774. A second run of one scan, which opens on
a fast band, stopped with a too-small step on the ring's enable node at 0.11 ns,
during the enable's 20 ps edge. A scan that stops there now runs again with an
enable edge of 60 ps, and then 150 ps (59d8b91). With that change the vco bench
ran to its end at ss and -40 °C (``signoff sim signoff/ermis.toml vco --corner ss
--at temp=-40``), where the second run of the same scan took the 60 ps edge.

At ff with R and C 20% high the bench was then run again on the same circuits
(``signoff sim signoff/ermis.toml vco --corner ff --at rscale=1.2 --at
cscale=1.2``), and every vco row is met. Two scans stopped and ran to their end
on their retries. One stopped on the ring's enable at 0.11 ns and ran on with
the 60 ps edge, and the other stopped on a band input at 23.5 ns and ran on with
the bench's existing nudge. The figures are given in the table below.

=========================  =================  ==========
Figure                     Value              Row limit
=========================  =================  ==========
f_low_ghz                  2.386 GHz          at most 4
f_high_ghz                 17.06 GHz          at least 7
overlap_min_pct            35.4%              at least 3
step_max_pct               10.7%
fine gain share (kappa)    0.138 to 0.178 /V
=========================  =================  ==========

23.2 Static phase offset at slow and cold
-----------------------------------------
At ss and -40 °C the mismatch bench gave a worst static phase offset of 32.5 ps
over its ten seeds, against 10 ps, where the CI corner gives 8.27 ps at tt. Two
seeds make the miss, and both at vcoarse 0.2 V. Seed 1 gave +32.5, -8.0 and
-9.6 ps at vcoarse 0.2, 0.35 and 0.5 V, and seed 8 gave +23.9, +3.5 and +5.2 ps.
Without mismatch the coarse pump's zero-charge point at this crossing is -0.6,
-0.3 and -1.1 ps, so the pump is centred and the miss comes from mismatch alone.
The same two seeds miss at ff, -40 °C with R and C high (note 23.3).

The cause was traced on the bench's deck in a separate run folder, with the
threshold offsets of one device group at a time kept and the rest set to zero.
The results at vcoarse 0.2 V are given in the table below.

========================================  ========  ========
Offsets kept                              Seed 1    Seed 8
========================================  ========  ========
all                                       +32.5 ps  +23.9 ps
coarse pump's sources and mirrors only    +27.0 ps  +30.0 ps
all but the coarse pump's sources         -3.7 ps   -1.9 ps
coarse pump's switches only               -0.5 ps   -5.2 ps
coarse pump's servo amplifier only        -0.9 ps   -1.0 ps
coarse pump's dump follower only          -0.7 ps   +0.5 ps
PFD only                                  -3.1 ps   0.0 ps
bias only                                 -0.7 ps   -0.6 ps
========================================  ========  ========

The servo and follower should remove the sources' mismatch, and their own
offsets barely count, which points at their range. Their inputs are lvt NMOS
pairs with their gates at the output, so at vcoarse 0.2 V and -40 °C they work
at the bottom of their common-mode range. Without mismatch their tail nodes sit
at 2 and 5 mV there, against 71 and 104 mV at 0.35 V, and the replica and dump
nodes still follow the output (0.224 and 0.218 V). With the offsets of seed 1
the replica node falls to 0.045 V, the dump node to 0.068 V and the down
source's node to 0.058 V, so the servo has given up. One device shows it. The
leg that feeds the up sources' bias diode (Nmp, 84 nm and 32 fins, sigma
2.2 mV) has -4.7 mV in seed 1, and on its own it sets the DC up/down ratio to
0.888 at 0.2 V and 0.992 at 0.35 V, where the servo still works. In seed 8 the
bias diode itself (Npd, +4.7 mV) gives 0.914 and 0.992 in the same way.

The DC up and down currents of the coarse pump with its switches held are given
in the table below.

============================  ===============  ===============
Case                          vcoarse 0.2 V    vcoarse 0.35 V
============================  ===============  ===============
tt, no mismatch               7.78 / 7.76 uA   8.09 / 8.14 uA
ss -40 °C, no mismatch        5.33 / 5.32 uA   5.48 / 5.52 uA
tt, seed 1                    0.910            1.070
ss -40 °C, seed 1             0.792            1.095
tt, seed 8                    0.905            0.930
ss -40 °C, seed 8             0.785            0.916
============================  ===============  ===============

The first two rows give the up and the down current, the others their ratio.
The PFD's reset overlap, read as the width of the up and down pulses at half
supply with the edges aligned, is 33.5 ps at ss and -40 °C against 28.0 ps at
tt, so it adds only a fifth. With seed 1 at 0.2 V and aligned edges the pump
leaves -142 aC a cycle against +3.6 aC without mismatch. The DC shortfall of the
up current, 1.02 uA over the overlap, gives about -35 aC of that. The rest is
taken to come from the down source's node, which waits at 0.058 V and is
charged from the output at 0.2 V when the down switch closes. That split is an
estimate and was not measured apart.

As an attempt, the four input devices of the servo and the dump follower
(Nrb, Nrc, Nfb, Nfc) were changed from lvt to slvt on a copy of the cell, with
the same offsets drawn, and the bench's runs were repeated at three crossings.
This circuit change is not committed. The results are given in the table below.

======================  ===============  ===============  ====================
Figure                  ss -40 °C        tt               ff, R and C high
======================  ===============  ===============  ====================
worst offset, before    32.5 ps          8.27 ps          29.34 ps
worst offset, slvt      10.85 ps         8.07 ps          8.90 ps
worst at, slvt          seed 2, 0.5 V    seed 2, 0.5 V    seed 2, 0.5 V
seed 1 at 0.2 V, slvt   +3.4 ps          -3.0 ps          -0.2 ps
======================  ===============  ===============  ====================

The collapse at 0.2 V is gone in charge, but the swap moves the servo's range
down rather than widening it. With seed 1 at 0.2 V the replica node still sits
at 0.062 V, and with seed 4 at 0.5 V it rises to 0.600 V, where seeds 4 and 7
moved from about -1.7 ps to -9.8 and -9.0 ps. The remaining worst, seed 2 at
0.5 V, was -11.45 ps before the swap. With the sources' offsets alone it gives
-10.3 ps, because its replica up source (Npr, -4.4 mV) differs from the output
source, which the servo cannot see. A mend therefore needs a servo and follower
whose input range covers 0.2 to 0.5 V at ss and -40 °C (for example a PMOS
input for the lower part of the range), and closer matching between the replica
and output sources at this corner, which larger sources in stronger inversion
would give. Neither has been tried.

23.3 Mismatch bench stopped at ff with R and C high
---------------------------------------------------
At ff with R and C 20% high (where ff runs at -40 °C) the mismatch bench
stopped at its eighth seed with "Transient op failed, timestep too small". The
deck of that seed, run again alone, failed in the same way on each of the three
skews at vcoarse 0.2 V. Direct Newton iteration from a cold start ran every
node to nan, after which gmin and source stepping met a singular matrix at the
internal nodes of the PFD's MOS capacitors. In the failed make crossings run the
middle skew converged only because it started from the state that the failed
run left behind. Going straight to gmin stepping mended seed 8 but stopped seed
2 in the same way, and a 100 MOhm node shunt mended both but moved the charge
of a cycle by 12 aC, so neither was kept.

The bench now solves its matrix with KLU in place of Sparse 1.3, for every seed
and corner. KLU converges on both seeds, and where Sparse converges it gives the
same charge within 1e-4 aC. With it the bench runs to its end at this crossing
and misses mismatch_offset, with the same pattern as at ss and -40 °C (note
23.2). The tt run gives the CI figure again, and a run at ss and -40 °C
repeats every seed's figure of make crossings, so the change of solver leaves
the measurement where it was. The figures are given in the table below.

=================  ====================  ===================
Figure             ff, R and C 20% high  tt
=================  ====================  ===================
offset_ps          29.34 (missed)        8.269 (met)
worst at           seed 1, 0.20 V        seed 2, 0.50 V
seed 8             19.11 ps              6.268 ps
offset_sigma_ps    10.77                 3.866
offset_mean_ps     0.161                 -1.477
=================  ====================  ===================

The runs were ``signoff sim signoff/ermis.toml mismatch --corner ff --at
rscale=1.2 --at cscale=1.2``, ``signoff sim signoff/ermis.toml mismatch
--corner tt`` and ``signoff sim signoff/ermis.toml mismatch --corner ss --at
temp=-40``.


24. Doubled wire loads
======================

24.1 A divider latency five input cycles long
---------------------------------------------
In ``make wire-loads`` on 4c7dc49 the divider bench counted one wrong period at
ff, in the second run of the N = 28 sweep (12.3 and 15.4 GHz), and divide_ratio
failed. The divider had counted right. The bench fits the divider's latency on
each run alone, and that run holds three periods across its frequency step. A
latency of 426.2 ps, five input cycles past the true 104.5 ps, fitted its
periods as well, with one period read as 27 cycles. The bench now fits one
latency over both runs of a ratio, which gives 102.5 ps and every count right.
A test takes the edges of those two runs (``tests/cases/divider_n28_ff_wire.csv``,
written by ``tests/cases/divider_edges.py``) and checks both the alias of the run
alone and the joint fit, and another keeps a real short period wrong under the
joint fit.

24.2 Trim run still drifting at tt and ss
-----------------------------------------
In the same sweep the loop bench stopped at tt and ss in its trim run, where the
ring inside the top still drifted by 0.011% over the last 8 ns of 12 ns, against
the 0.01% that the run requires. The extra wire load on the bias and control
nets slows their settling after the supply ramp. A trim run whose ring still
drifts is now run again twice as long, and fails if it still drifts there. The
limit on the drift is unchanged.

24.3 The PFD missed the settling run's first reference edge at ss
-----------------------------------------------------------------
With doubled wire loads the loop bench at ss ran its settling run to the end,
but the logic's lock flag never rose in its 500 ns, and the phase error was
57.6 ps over the last window. In the settling run the harness takes the logic
into pull-in 60 ps before the first compared reference edge, so pfd_en reaches
the PFD about 44 ps before that edge. There the PFD's reset had not yet let go
when the reference edge came, so up never rose. The divider's edge 101 ps later
raised down, and with no up to reset it, down stayed on for a whole reference
period. vfine fell from 0.329 to 0.03 V, the ring slowed to 6.58 GHz, the loop
slipped cycles, and the coarse path brought it back to -2.5 ps only at the end
of the run. The wake run of the hold bench, where the logic's own sequence
enables the PFD a reference period ahead of its first pair of edges, took a
first correction of the right sign with doubled wire loads at every corner.
The harness has not yet been changed, and the miss stands in the pending list
with the first fine pump pulse at normal loads, which may share its cause.

24.4 A sweep's run lost its netlist to another sweep's make netlists
--------------------------------------------------------------------
In the same sweep the loop bench at ff closed its loop and met every row it
reads there, but its frequency step stopped because ngspice found no
``build/netlist/cp_coarse.spice``. ``make crossings``, started in the same tree
meanwhile, had removed the netlists and was writing them again. Each netlist is
now written by xschem into a folder of its own, checked, and moved over the old
one in one step, and a failed netlist leaves the old one in place.

25. The model bench split
=========================

25.1 Band map on the drawn capacitors missed the ring by 2.5%
------------------------------------------------------------
The band search of the model bench now reads a band map, fitted through a few
bands to the bank's law f = f0 / (1 + k u), in place of a scan of every band that
the search visits. With u taken from the drawn bank capacitors and f0 and k fitted
through bands 0, 4, 8, 16 and 31, the map missed a scan of every band by up to
2.53% at vcoarse 0.20 V and 2.23% at vcmid (``signoff sim signoff/ermis.toml
bandmap --corner tt`` on the circuits of 3328fa9, with that first form of the map,
which was not committed), and its search put 2 of the 13 ratios on another band
than the ring's. An open bit keeps part of its capacitance, so the low bits weigh
more than drawn, and the stage's delay is not wholly proportional to its load, so
the period bows with the code. Even with every bit's share fitted, that bow left
1.6% at vcmid.

The law is now fitted with each bit's share free and a second-order term in the
code's share, through bands 0, 1, 2, 4, 8, 15, 16 and 31 at vcmid. At the ends of
the coarse range the shares found at vcmid are kept, and f0 and k are fitted
through bands 0 and 31 and the two bands that the model bench runs over the whole
grid. Against every band run on the ring at 0.20 V, vcmid and 0.50 V, the map's
worst error on the circuits with junction capacitance was as follows
(``signoff sim signoff/ermis.toml bandmap --corner X`` on 5e6570b).

======  ==========  ==========  ==========  ==================  ===============
Corner  0.20 V      vcmid       0.50 V      Largest band step   Search residual
======  ==========  ==========  ==========  ==================  ===============
tt      -0.60%      +0.38%      +0.61%      9.44%               8.90%
ss      -0.71%      +0.56%      +1.00%      11.15%              11.82%
ff      -0.54%      +0.31%      +0.43%      7.39%               6.50%
======  ==========  ==========  ==========  ==================  ===============

Every error lies inside one count of the search (1/64, 1.56%) and far inside the
residual of one band step and one count that the coarse span covers. The bench
fails when the map misses its own bands, or the ring's rows at vcmid, by more than
one count.

25.2 The map's search chose another band near a target
-------------------------------------------------------
Inside the map's error a search can still turn the other way. At tt the map put
N = 17 on band 14, which runs 0.24% below 4.25 GHz at vcmid while the map read it
0.34% above, and N = 28 on band 4, where band 5 runs 0.014% above 7.0 GHz and the
map read it 0.095% below. At ff one ratio moved the same way. A band that decides a
search (the band found, or the next slower one) and that the map puts within 1% of
the target now runs on the ring at vcmid, and the ring's frequency decides. That
took 4, 4 and 8 runs at tt, ss and ff, and the search then matched the ring's at
every ratio and corner (bandmap bench on 5e6570b). A ratio whose lock point still
lies above vcmid moves to the next faster band, as the search would.

25.3 Coarse gain low from the tuning grid
-----------------------------------------
The model bench read Kc from the quadratic through three grid points 50 mV apart
about each lock point. Each lock point now comes from three ring runs at its own
vcoarse: vfine at vmid plus and minus 50 mV for the fine gain, and the upper run
again 10 mV higher for the coarse gain, so that the fine curve's bow does not
enter it. At N = 28 the grid gave 13.51, 9.55 and 15.86 GHz/V at tt, ss and ff,
and the runs at the lock point 14.52, 10.21 and 17.84 GHz/V (model bench on
4034936 and on b613211, transistor runs fitted into the model), 7, 7 and 12%
higher. The grid's quadratic smoothed the starving curve's bend, which lies near
the lock points. The least margin in lock moved by -0.30, -0.06 and -0.40 degrees
and in the pull-in gear by -0.62, -0.37 and -0.97 degrees.

25.4 The model bench took more CPU time, not less
-------------------------------------------------
The map was meant to make the model bench cheaper, and it did not. The table
gives the CPU time of ``/usr/bin/time signoff sim signoff/ermis.toml model
--corner X`` with the bench before the split (4034936, the circuits with junction
capacitance) and after it (b613211), each on the same netlists, on a machine where
other designers' simulators kept the load between 4 and 7 on 8 cores.

======  ==========  ==========
Corner  Before      After
======  ==========  ==========
tt      605 s       687 s
ss      664 s       782 s
ff      700 s       873 s
======  ==========  ==========

The map with its guard (8 bands and 4 to 8 guard runs at vcmid) costs about what
the scan of the 13 bands that the searches visit did. The lock points cost more.
Each of the 13 now takes three runs at its own vcoarse, and every run follows a
step of vcoarse or vfine, so each settles for 3 ns where the grid's runs of several
bands at one control setting settled for 1.2 to 2 ns between bands. The rows of the
two landing bands and the ends of bands 0 and 31 add 150 to 190 s. A third of that
at tt was the first point of a scan at vcoarse 0.50 V, which still drifted after its
3 ns of start-up and ran again. At ff the 36 lock runs of the other ratios took 251 s
of the 873. The cost has been left, because the coarse gain at the lock point
(note 25.3) and the map's checks at the ends of the coarse range are the evidence
that it buys, and the C1 fault no longer reruns this bench.

25.5 The loopgain bench and the C1 fault
----------------------------------------
The C1 fault reran the whole model bench at every corner once the run cache was
removed (note 22.8). It now fails the row loopgain_margin of the loopgain bench,
which measures only what the loop's gain and relock need: the filter, the pumps,
the divider's delay, the PFD's overlap, zero-charge points and slip window, the
leakage at 125 °C, the ring's own search for N = 16 and 28 at vcmid, three ring runs
at each of their lock points, and the relock around the logic's RTL about N = 28,
on a table built from that lock point alone. The table gives its runs on b613211.

======  ==============================  ===============================
Corner  loopgain, CPU time and margin   Copy with the C1 patch applied
======  ==============================  ===============================
tt      183 s, 64.70 degrees            195 s, 7.80 degrees, missed
ss      261 s, 66.59 degrees            203 s, 13.26 degrees, missed
ff      221 s, 62.45 degrees            204 s, 1.94 degrees, missed
======  ==============================  ===============================

The patched copy's three runs took 601 s, and the unpatched bench 664 s, against
the 10 CPU-minutes set for the fault. An earlier run of the same bench on 5e6570b,
with the band map in place of the ring's search, took 616 s. After the coarse pump's
new input pairs were merged (be6bbd9) the bench took 148, 204 and 225 s at tt, ss
and ff (577 s), and the patched copy 188, 212 and 212 s (612 s), with margins of
7.80, 13.26 and 1.94 degrees. The figures move by about 10% with the load of the
other simulators on the machine, so the fault's rerun sits at its budget, not
inside it.

The short bench takes the two ends of the ratio range, and the extremes over every
ratio do not always fall there. At tt the least bandwidth was 8.29 MHz against the
model bench's 8.14, at ss 5.30 against 5.13, and at ff the greatest 12.70 against
12.96. The least margin lay within 0.17 degrees of the model bench's at every
corner. The rows of the specification stay on the model bench, which takes every
ratio, and the loopgain rows are a check of the loop alone.

26. Start of the loop runs
==========================

26.1 The PFD enabled 44 ps before the first compared edge
---------------------------------------------------------
In the settling run the harness gave the logic its pull-in edge itself, 60 ps
before the first compared reference edge (20.1), so pfd_en and pump_en reached
the PFD and the pumps 41 to 47 ps before that edge, and the fitted divider was
released just before it. The logic raises them on the reference edge that
releases the divider, a whole reference period ahead of its first pair. The
short lead gave the misses of 20.2 and 24.3.

In both forms of the loop bench the harness now only hands ref_clk over, half a
nanosecond before a reference edge, and that edge takes the logic into pull-in.
The divider is released and the PFD and pumps are enabled about 21 ps after it,
and the first compared pair is the next reference edge and the divider's first
count. The fitted divider of the settling run is held high while div_rst is
high, as the transistor divider is (21.1), and for a quarter of its first count
after that, because its square wave would otherwise rise about 120 ps after the
release. The bench prints the first pair as the hold bench reads it after a
wake, with the pair's error, the PFD's first pulse from the launching edge, the
divider's count from its release and vfine's move, and correction_agrees, which
the row loop_correction reads.

The table gives the first pair in the loop bench's runs
(``signoff sim signoff/ermis.toml loop --corner C``, with ``--at cwire=3e-16``
for 0.30 fF), settling runs at tt and ss and the whole transistor loop at ff. The
runs on 63b63e3 hold the junction capacitance and the resized ring bank of the
main branch. The runs marked 27a2b48 were made on a copy of that commit without
the junction commits it had merged (de09d7c and 8e6fde5), on the circuits of the
CI run of bdb42d0.

===========================  ===========  ===========  ===========  ======  ==========
Run                          First error  First pulse  vfine move   Agrees  Lock cycle
===========================  ===========  ===========  ===========  ======  ==========
tt, 63b63e3                  +103.4 ps    4.025 ns     +56.9 mV     1       38
ss, 63b63e3                  +113.2 ps    4.033 ns     +43.9 mV     1       38
ss, 0.30 fF, 63b63e3         +162.9 ps    4.039 ns     +60.9 mV     1       40
ff, whole loop, 63b63e3      +91.4 ps     4.020 ns     +75.1 mV     1       37
tt, 27a2b48                  +103.6 ps    4.022 ns     +57.5 mV     1       38
ss, 27a2b48                  +101.8 ps    4.028 ns     +39.9 mV     1       37
ss, 0.30 fF, 27a2b48         +136.9 ps    4.035 ns     +52.4 mV     1       39
ff, whole loop, 27a2b48      +79.3 ps     4.017 ns     +67.0 mV     1       37
===========================  ===========  ===========  ===========  ======  ==========

With doubled wire loads at ss the loop now locks, and the lock flag rises at
cycle 40 on 63b63e3 and never falls, with a phase error of 1.16 ps, a spur of
-87.9 dBc, and the model within 12.8% and -4.4%. On 27a2b48 without the
junctions the same run gave 0.59 ps, -83.8 dBc, 9.7% and -2.7%
(``doc/wire_loads.rst``). The first error is not 100 ps at every corner, for the
reason given in 26.2. With the first pulse of the right sign the model's phase
step still starts at the second compared edge, so that model_agreement and
model_settling are measured as before.

26.2 The transistor divider's first count moved by a ring period at ff
-----------------------------------------------------------------------
With the change of 26.1 the whole loop at ff (on 29f9caa, with junction
capacitance) started with a first error of -9.6 ps, and the bench failed,
because the model comparison needs a step larger than its 10 ps tolerance. In
the trim run the divider, released 10 ps later, had counted a ring period more.
The filled deck, run again by hand to 7.4 ns with the divider's input probed,
showed the cause. The divider's input gate opens about 15 ps after div_rst
crosses mid-supply. The release from the logic's
10 ps edge at 3.0005 ns opened it at 3.0154 ns, just before a ring rise at
3.0159 ns, which the divider then counted, while in the trim run the release,
10 ps later and on a 20 ps edge, opened it after that rise. The divider counts
28 ring rises from the first after its gate opens, so a release near a ring
rise moves the first error by a whole ring period.

Both forms now place the release on the ring's phase as the trim run records it.
The ring runs the same course in the trim run and the closed loop until the
release (the ring rise near 3.0 ns lay at 3.0166 and 3.0159 ns at ff). The
release is placed at a phase after a ring rise that gives a first error of
100 ps, from the divider's delay and the release's 21 ps lead, kept at least
25 ps from the earlier ring rise and 50 ps from the next, to leave room for the
gate's opening. The fitted divider's first edge follows the same ring rise by 28
ring periods and the divider's delay, and the settling run fails when its count
from the release lies more than a quarter ring period from that plan. On 63b63e3
the whole loop at ff held the phase at its 25 ps floor, and the plan gave
92.8 ps against 91.4 ps in the run. At ss the divider's delay is 184.5 ps, and
234.7 ps with doubled wire loads, and the phase was held at its 93 ps ceiling,
so the first errors are 113.2 and 162.9 ps. A first error of 100 ps there would
need a release within 50 ps of the next ring rise.

26.3 The ring missed 7.0 GHz at ss with junction capacitance
-------------------------------------------------------------
After the junction areas and perimeters were added to every device (de09d7c),
the loop bench at ss stopped in its ring fit. The band search chose band 0,
which spans 4.802 to 6.646 GHz over vcoarse 0.20 to 0.50 V, and 4.542 to
6.301 GHz with doubled wire loads, so no preset reaches 7.0 GHz
(``signoff sim signoff/ermis.toml loop --corner ss`` on 29f9caa and on 27a2b48,
with and without ``--at cwire=3e-16``). The ring bank was resized on the main
branch for the same cause (29.2), and on 63b63e3, which merges it, the loop bench
at ss met every row it reads, with and without doubled wire loads.

27. Coarse pump servo range
===========================

27.1 Servo and follower out of their input range
------------------------------------------------
The replica servo and the dump follower of the coarse pump had lvt NMOS input
pairs whose gates follow vcoarse (failure note 23.2). The preset bench now sweeps
out from 0.10 to 0.60 V with the switches open and reads how closely the replica
node (rep) and the dump node follow it from 0.15 to 0.55 V, as the worst
distance and the least slope over 20 mV. With the cell of 9c3de0f the servo's
least slope was 0.036 at ss and -40 °C, 0.048 at ff with R and C 20% high and
0.15 at tt, and the replica node stayed 67, 67 and 54 mV from out. The tail
node of the NMOS pair sat within a few millivolts of ground below vcoarse 0.25 V.
On the cell of 51af873, with the junctions, the servo's least slope was 0.036
at ss and -40 °C, 0.37 at ss and 0.45 at ff, 0.665 V and 125 °C.

Both amplifiers now have an NMOS and a PMOS slvt input pair in parallel, each
with its own tail (cac420f). The PMOS pair carries them from 0.15 V to about
0.35 V and the NMOS pair from about 0.3 V up. Every pair's drain goes into a
slvt diode, and mirrors of the diodes give the servo's difference current into
pbias and the follower's into dump, because at vcoarse 0.55 V and 0.665 V the
NMOS pair's source sits above pbias, and at 0.15 V the PMOS pair's source sits
below it. In transients of the cell alone the replica and dump nodes settled
within 1 mV of a 10 mV step of out in 0.9 to 3.8 ns without overshoot, at 0.15,
0.35 and 0.55 V, at tt, ss, ss and -40 °C, and ff with R and C high. The
figures of the cell of 8c5b2b3 are given in the table below, from the command
``signoff sim signoff/ermis.toml preset --corner C`` with the crossings given
by ``--at``.

The columns give the least slope and the worst distance of each node from out,
the up/down ratio of the pump in its low gear and the largest fall of either
current below its value at vcmid, all over 0.15 to 0.55 V.

========================  ==============  ==============  ==============  ==============  ==============  =========
Corner                    Servo slope     Servo error     Follower slope  Follower error  Up/down         Droop
========================  ==============  ==============  ==============  ==============  ==============  =========
tt                        0.897           8.8 mV          0.933           7.5 mV          0.988 to 1.004  7.7%
ss                        0.671           13.7 mV         0.785           15.6 mV         0.924 to 1.010  8.6%
ff                        0.917           7.3 mV          0.951           5.7 mV          0.996 to 1.003  7.8%
ss, -40 °C                0.876           6.8 mV          0.899           8.9 mV          0.984 to 1.000  6.2%
ff, 0.665 V, 125 °C       0.683           12.9 mV         0.788           15.2 mV         0.934 to 1.010  8.9%
ss, R and C 20% low       0.583           20.8 mV         0.713           20.1 mV         0.877 to 1.012  10.5%
ff, R and C 20% high      0.927           7.0 mV          0.959           5.4 mV          0.998 to 1.002  7.7%
========================  ==============  ==============  ==============  ==============  ==============  =========

The least slope at 125 °C comes from the top of the range and not from the input
pairs. At 0.55 V the replica node falls 14 mV (ss) and 21 mV (ss, R and C low)
short of out, because the replica source runs out of headroom there, and the
same corners give the lowest up/down ratio. The pump's current falls by at most
10.5% from its value at vcmid over 0.15 to 0.55 V in the low gear, so the coarse
path still pulls in at both ends. In the pull-in gear the up current falls
further at 0.55 V and 125 °C, as it did before (a ratio of 0.65 at ss, against
0.63 on 51af873).

The new stage's gates on vcoarse add no measurable standby leakage. With the
pump disabled and vcoarse held at 0.2 and 0.5 V at 125 °C, the current into the
coarse node of the cell alone with its bias block was -29.2 and +137.1 pA at tt,
-18.0 and +206.9 pA at ss, and -43.0 and +123.0 pA at ff and 0.735 V. The cell
of 51af873 gave -29.6 and +137.6, -18.9 and +208.3, and -44.1 and +122.6 pA, so
the new stage moves it by 1.4 pA at most. These come from a DC run by hand with
a 1e12 Ohm shunt on every node.

27.2 Static phase offset with the servo in range
------------------------------------------------
With both amplifiers in range the worst static offset at the crossings is set by
mismatch that the servo cannot see. Four designs were run through the mismatch
bench's script by hand, each on a netlist of the cell written in another device
order than the schematic's, so their seeds fall on other devices than the
schematic's do. Before the device junctions were added the figures were those of
the table below.

==========================================  =========  ========  ================
Design (worst of ten seeds, ps)             ss -40 °C  tt        ff, R and C high
==========================================  =========  ========  ================
Complementary inputs, sources at 32 fins    11.35
Sources and replicas at 128 fins            11.14
Sources and replicas at 64 fins             9.03
64 fins, follower pairs at 16 fins          8.73       5.74      7.97
==========================================  =========  ========  ================

In weak inversion at -40 °C each millivolt between a source and its replica
moves the up/down ratio by about 4% (gm/I of 36 to 44 per volt), so the spread
of the DC up/down ratio over 100 draws at ss and -40 °C fell only from 14.5% at
32 fins to 12.0% at 64 and 9.3% at 128. The larger drains also add capacitance
at psrc and nsrc. In seed 6 of the 128-fin design, which gave 11.14 ps, the
switches' offsets alone moved the offset at 0.2 V by +4.6 ps, the follower's by
+2.6 ps and the sources' by +0.3 ps. Source degeneration of 20 mV took the
up/down ratio at vcoarse 0.55 V and 125 °C from 0.94 to 0.89 and left the
replica node 14 mV short of out there, so it was not kept.

The junctions (failure note 29.1) then raised every share. On the merge of
51af873 the 64-fin design of cac420f gave 15.71 ps at ss and -40 °C, 14.66 ps at
ff with R and C high and 10.68 ps at tt (``signoff sim signoff/ermis.toml
mismatch`` at each). The cell of 51af873 gave 47.36 ps at ss and -40 °C and
10.27 ps at tt, so mismatch_offset at tt is missed with either cell once the
junctions are in. The offsets of one device group at a time, kept alone on the
64-fin design at ss and -40 °C, gave the r.m.s. shares over the ten seeds in the
table below.

===========================  ============  ============  ============
Group (r.m.s. of ten seeds)  0.20 V        0.35 V        0.50 V
===========================  ============  ============  ============
Sources and replicas         7.1 ps        5.1 ps        8.2 ps
Output and dump switches     6.3 ps        7.3 ps        6.7 ps
PFD                          2.6 ps        2.6 ps        2.5 ps
Dump follower                3.0 ps        1.4 ps        2.5 ps
Switch drivers               0.7 ps        0.7 ps        0.8 ps
Servo                        0.6 ps        0.1 ps        0.5 ps
===========================  ============  ============  ============

The switches' share comes from switching, not from their DC drop. One sigma on
the output or replica switch moves the DC up/down ratio by 0.4%, while seed 4's
dump switches alone (Ntd -42.9 mV, Nsd +27.5 mV) moved the offset by 5.8 ps. At
ss and -40 °C the rvt switches are barely on (0.07 V of overdrive, the dump
switches drop 70 to 80 mV), and the offset moves by about 0.6 ps for each
percent of up/down ratio, as if each current pulse lasted 60 ps against the
PFD's 33.5 ps reset overlap (note 23.2). Sources at 32 fins (14.41 ps), lvt
switches (15.53 ps) and slvt switches (15.66 ps) did not bring the crossing
within 10 ps, and lower-threshold or larger switches tilted the zero-charge
point without mismatch by 5 to 9.5 ps over the coarse range. On the mismatch
bench's deck without mismatch the 64-fin design also tilted it from +2.9 ps at
0.2 V to -1.0 ps at 0.5 V at tt, against coarse_zero's 2 ps, where the cell of
51af873 gives +0.56, +0.48 and -0.59 ps. That cell's servo stood 20 mV above out
at 0.2 V at tt, which is taken to have offset part of the pump's own tilt there.
That split was not measured apart.

The cell is therefore kept at 32-fin sources with the complementary inputs
(8c5b2b3), which keeps coarse_zero, and mismatch_offset stays missed at both
crossings, with the figures of the last table below. A shorter current pulse,
and source nodes that do not move when the current is steered, have not been
tried.

The figures of the kept cell, from ``signoff sim signoff/ermis.toml mismatch``
at each crossing on 8c5b2b3, are given in the table below beside those of the
cell of 51af873, both with the junctions.

======================  =====================  =====================  =====================
Figure                  tt                     ss, -40 °C             ff, R and C 20% high
======================  =====================  =====================  =====================
offset_ps, 51af873      10.27 (missed)         47.36 (missed)         36.96 (missed)
offset_ps, 8c5b2b3      9.21 (met)             14.29 (missed)         10.12 (missed)
worst at, 8c5b2b3       seed 2, 0.50 V         seed 2, 0.50 V         seed 6, 0.20 V
offset_sigma_ps         4.04                   6.38                   4.57
======================  =====================  =====================  =====================

coarse_zero from ``signoff sim signoff/ermis.toml model --corner C`` on 8c5b2b3
is +1.95, +1.86 and +1.83 ps at tt, ss and ff, each the point at vcoarse 0.2 V
(+0.55, +0.08 and +1.14 ps at 0.35 V, -1.05, -0.59 and -0.80 ps at 0.5 V). It is
met by 0.05 to 0.17 ps only, against -0.83, +0.39 and +0.87 ps on the cell of
bdb42d0 without the junctions. Every other row of the model bench was met at the
three corners.


28. Reference loss
==================

28.1 A stopped reference froze the logic with lock high
-------------------------------------------------------
Every flip-flop of the logic but the divider's edge counter was clocked by the
buffered reference. When the reference stopped, the logic froze as it stood,
with lock high and both pumps enabled, while the PFD saw divider edges alone and
held down on. A whole transistor loop at ff with the reference stopped at
200 ns kept lock high to 500 ns while vcoarse fell from 0.337 to 0.148 V. A
monitor clocked by the divider (``rtl/ermis_ref_monitor.sv``) now samples a
three-bit Gray count of reference edges through two flip-flops and raises its
flag after three divider edges in a row without a new count. The flag gates
lock, pfd_en, both pump enables and the gear at the outputs, and is reported as
ref_lost and in the LOSS register. When the reference returns, the sequencer
stops its own pump enables, holds the divider and releases it with the PFD on
one reference edge, and the flag clears in between. A loss met in lock and
shorter than HOLD allows keeps its band, and any other reruns the search. In
the logic bench on 9c92fb6 (``signoff sim signoff/ermis.toml logic --corner
tt``, the model's plant around the RTL), the flag rose five reference periods
after the first missing edge, vcoarse had fallen 8.0 mV by then and stayed
there, and the ring ran 2.16% slow when the reference came back after 200 ns.
The whole transistor loop at tt with the logic in d_cosim (``make ref-loss``
on 6fbd2f9, the reference stopped for 200 ns at cycle 60, 27 cycles after lock
rose) dropped lock and stopped both pumps 20.5 ns after the first missing
edge. By then vcoarse had fallen from 0.3441 to 0.3358 V and vfine to 0.015 V.
vcoarse then moved by less than 1 uV to the return, while vfine came back to
0.317 V through the divider to vmid, and the ring ran 2.07% slow. The divider
and the PFD were released on the seventh reference edge after the return, the
phase error was within 10 ps 216 ns after the return, and the lock flag rose
again 268 ns after it and held to the end of the run, 1.08 us after the return.

28.2 The return left a coarse error that took 2 us to clear
-----------------------------------------------------------
The first form of the return pulled in with the coarse pump in its low gear, as
a valid wake does. The down current of the five periods before the pumps stop
leaves vcoarse 8.0 mV low, which the fine path holds with vfine about 110 mV
above vmid and a static phase error of about 45 ps, and the coarse path takes
that back with a time constant of about 1.8 us. In the logic bench's
reference_loss case the lock flag came back 90 cycles after the return, but the
phase error was still 20 ps 100 cycles after it, and in the same case run by
hand for 1500 cycles after the return it came within 10 ps only 2.0 us after
it. A wake from standby holds its codes exactly, but a return from a loss does
not, so the return now pulls in with the gear high until lock rises, as a cold
start does. The same case on 9c92fb6 gives lock 71 cycles and a phase error
within 10 ps 184 ns after the return (model around the RTL). The gear-low form
is reproduced by removing ``state == LOST`` from the gear's condition in
``rtl/ermis_sequencer.sv`` and running ``benches/logic.py`` on that copy.


28.3 The glitch bench's standby testbench lost its build
--------------------------------------------------------
The glitch bench's standby testbench connects the controller by name with
``.*``, and it declared no ``ref_lost`` net once the controller had gained that
port, so Icarus refused to elaborate it and the glitch bench stopped at every
crossing of ``make crossings`` on dda40ce. The logic bench's reset test had
been given the new port, and the loop and hold benches reach the controller
through the d_cosim wrapper, which names its ports. The testbench now declares
the net, and a unit test builds and runs it on the RTL as it stands and reads
its entry, parked and exit cycles.

29. Junction capacitance
========================

29.1 No device carried a junction
---------------------------------
No transistor line passed junction areas or perimeters, and the ASAP7 cards
give every junction area and perimeter a default of zero. An off nmos_rvt of
192 fins at 0.35 V then reads 2.166 fF at 1 GHz, exactly 192 fins of 70.5 nm
gate width at the card's overlap of 1.6e-10 F/m, so every drain held its overlap
alone. The cards' junction section is empty, so BSIM-CMG's own coefficients
apply once a geometry is given (5e-4 F/m² and 5e-10 F/m at zero bias, built-in
potential 1 V, grading 0.5 and 0.33, none on the gate edge), the same at every
corner.

Both device symbols now write ASEJ, ADEJ, PSEJ and PDEJ from the fin count.
A fin takes the 27 nm fin pitch (FIN.S.1, Table 3.3.1 of the ASAP7 design rule
manual) times a source or drain 25 nm long. A one-finger device's active area
extends at least 25 nm past its gate (GATE.ACTIVE.EX.2, Table 3.4.1) and must
stay 9 nm from the next gate on the 54 nm pitch (GATE.ACTIVE.S.4), which leaves
exactly 25 nm. The perimeter is the far edge and the two ends, n × 27 nm + 50 nm,
because BSIM-CMG models the gate edge apart. The netlister refuses a transistor
whose four values do not follow its fins. ``tests/cases/junction_ac.sp``, run at
each corner by ``tests/test_junction.py`` on 8e6fde5, gives the junction of an
off drain in the table below, with the model's graded-junction answer within
1%.

==================  ===========  ===========  ===========
Reverse bias        0 V          0.35 V       0.70 V
==================  ===========  ===========  ===========
Per fin             13.84 aF     12.52 aF     11.59 aF
Per device (ends)   25.0 aF      22.6 aF      21.0 aF
==================  ===========  ===========  ===========

A fin's drain thus holds about twice its overlap, and nmos and pmos read alike.

29.2 Band 0 at ss fell to 6.65 GHz
----------------------------------
With the junctions on 8e6fde5 the vco bench at ss stopped because no band
reached 7.0 GHz (``signoff sim signoff/ermis.toml vco --corner ss``, band 0 at
vcoarse 0.5 V 6.650 GHz against 8.80 GHz, range_low 1.162 GHz, step 8.7%,
overlap 27.7%). Each ring node gained about 1.1 fF from its 80 drain fins, and
each open bit of the bank gained as much again as its switch's overlap, because
the open switch's drain capacitance is in series with the bit's capacitor.
Over the five switches (372 fins) that added about 3.5 fF to band 0 at ss.

Single ring runs of the vco bench's deck at band 0 and vcoarse 0.5 V at ss gave
the figures below. The switches went to half their fins, 6 a unit, which brings
the open drain with its junction back to 8% of its capacitor as before, so the
bank's binary weights hold. Cfx then took back the ring nodes' junctions.

===================================  ===============  =========================
Ring                                 band 0, ss       band 31, ff, 0.20 V
===================================  ===============  =========================
No junctions                         8.807 GHz        3.442 GHz
Junctions                            6.652 GHz        3.399 GHz
Junctions, switches halved           8.099 GHz
Junctions, switches halved, Cfx 3.6  8.691 GHz        3.476 GHz
===================================  ===============  =========================

With Cfx at 3.6 fF band 0 at ss reached 8.079 GHz with cwire at 0.30 fF, above
the 7.7 GHz that Cfx is set for. The ring of cedd551 meets every vco row at
every corner.

The vco, divider and glitch benches ran on cedd551 with ``signoff sim
signoff/ermis.toml BENCH --corner CORNER``, and the vco bench once more at ss
with ``--at cwire=3e-16``. The table gives their figures beside those of the CI
run of bdb42d0, which had no junctions.

=======================  ===================  ===================  ===================  ============
Figure                   tt                   ss                   ff                   ss, 0.30 fF
=======================  ===================  ===================  ===================  ============
range_high (GHz)         13.06 to 12.86       8.80 to 8.69         19.65 to 19.31       8.17 to 8.07
range_low (GHz)          1.92 to 1.94         1.17 to 1.19         3.44 to 3.48         1.17 to 1.18
band_overlap (%)         32.4 to 30.0         24.0 to 22.6         36.5 to 33.3         24.6
step_max_pct             10.1 to 9.4          12.0 to 11.2         7.9 to 7.4           9.8
span_min_pct             37.5 to 34.9         32.7 to 30.6         38.6 to 35.6         31.0
push_pct_per_v           253 to 263           256 to 264           230 to 239           257
divide_ratio (errors)    0                    0                    0
search_ghz (divider)     10.52                7.33                 15.72
runt_free (runts)        0                    0                    0
=======================  ===================  ===================  ===================  ============

Every span stays more than twice the largest step plus 3%.


30. The model bench at the crossings
====================================

The model bench ran once at each crossing of the operating ranges on e21ba69,
whose circuits equal those of the CI run of 58d9064, with ``signoff sim
signoff/ermis.toml model --corner ss --at temp=-40`` and the three other lines
of the README's table of crossings. Every block measurement ran, and three rows
were missed. None of them is missed at a CI corner.

30.1 Cold start at ss and -40 °C ends on band 0 short of range
--------------------------------------------------------------
The cold start runs each search around the RTL and then moves the band it ends
on by the search's residual, one band step and one count (14.0% there), fast
and slow of the band map, because the search can end that far from the target.
At ss and -40 °C the search for N = 28 ends on band 0, whose frequency falls
from 6.92 GHz at vcmid (0.327 V) to 6.57 GHz at 0.30 V, 6.31 GHz at 0.25 V and
6.27 GHz at 0.20 V, only 9.4% in all, and is nearly flat below 0.25 V. With the
band 14.0% fast, the ring must come 12.3% below its frequency at vcmid, which
the coarse path cannot give. cal_fail rose, and the lock flag came at 10.98 us,
against 5 us. The slow case at N = 28 and both cases at N = 16 (band 5) locked
in 2.19 to 2.21 us. At the ss corner the same case locks in 2.38 us, because
there band 0 falls 12.7% from vcmid to 0.20 V, against the 11.7% it needs. The starving path loses its
lower coarse range at cold, while the vco bench's span row reads the range from
0.20 to 0.50 V as a whole (41.1% there), so the rule that the span exceed twice
the largest step plus 3% held. A mend needs either a lower coarse range at cold
in the ring's tuning cell, or a search that steps one band when pull-in drives
vcoarse to its end. Neither has been tried.

30.2 Bandwidth at ss with R and C 20% low
-----------------------------------------
At ss devices with R and C 20% low the fine pump's current rises to 105.6 uA,
from 81.6 uA at the ss corner (R and C 20% high), while R1 falls from 26.4 to
17.6 kOhm, so the product that sets the bandwidth falls by 14%. The least
bandwidth over N = 16 to 28 is 4.99 MHz against 5 MHz, and the pull-in gear's
margin 45.6 degrees (57.0 in lock). A fine pump current 3% higher would meet it
and leave the ff corner's greatest bandwidth near 13.4 MHz against 15 MHz. It
has not been tried, because it moves every row of the loop at every corner.

30.3 Coarse zero-charge point at ff with R and C 20% high
---------------------------------------------------------
With R and C 20% high at ff the coarse pump's zero-charge point is +2.57 ps at
vcoarse 0.20 V, +1.61 ps at 0.35 V and -1.22 ps at 0.50 V, against the 2 ps of
coarse_zero, which the project holds at tt, ss and ff. The point at 0.20 V is
the worst at every corner and crossing, and it grew from under 1 ps when the
servo and the dump follower took their complementary input pairs (note 27.1).
At the CI corners it stands at +1.83 to +1.95 ps. No mend has been tried.


31. Doubled wire loads on the final circuits
============================================

``make wire-loads`` ran on e21ba69, whose circuits equal those of the CI run of
58d9064, with every local wire load doubled to 0.30 fF. The loop bench met
every row at every corner, ss included (note 24.3 is closed by 26.1). Three
other figures missed, and each stands in the pending list under wire_loads.

31.1 Divider at ss counts 28 at N = 27
--------------------------------------
In the transient of N = 22 to 28, each ratio applied mid-period with the input
10% above N × 250 MHz, the period counted after the change to N = 27 (input
7.43 GHz) held 28 input cycles. Every other ratio, and both sweeps at N = 16 and
28 up to 7.14 GHz, counted right. At normal loads the same bench counts every
ratio at ss. The cause has not been found yet: the log gives the counts alone,
and the cells' modulus controls around that change have not been read.

31.2 Mismatch offset and coarse zero-charge point
-------------------------------------------------
With doubled loads the worst seed of the mismatch bench at tt (seed 2, at
vcoarse 0.50 V) gives 10.6 ps against 10 ps, from 9.21 ps, and the coarse pump's
zero-charge point at vcoarse 0.20 V is +2.16, +2.02 and +2.23 ps at tt, ss and
ff against 2 ps, from +1.95, +1.86 and +1.83 ps. Both are figures of the coarse
pump whose margins were already thin at normal loads (notes 27.2 and 30.3). Which
nodes' loads move them has not been found, and no mend has been tried.


32. The logic's flow
====================

32.1 Setup missed on the monitor's gap count at the slow corner
---------------------------------------------------------------
The first routed run of ermis_ctrl, with div_clk at 900 ps, missed setup by
56 ps at the slow corner on the 16 bits of the reference monitor's gap count.
Synthesis maps the count's increment to a ripple of 16 half adders, which puts
the path at about 900 ps from clock to data at the slow corner, and the repair
after the clock tree gained nothing on it. The period of 900 ps is set by the band search, in which band 0 at vcmid
gives div_clk up to 1020 ps at ff. The gap count and the long-loss flag move
only after lost is set, when the pumps are gated off and div_clk stays within
twice the reference rate, so the SDC gives those registers a multicycle path of
two periods. The next run met setup by 232 ps at the slow corner.

32.2 Fast Liberty cells with arcs that the slow ones lack
---------------------------------------------------------
With both corners in one session, OpenSTA warns (STA-1111) that the
combinational arcs of the fast library's XOR, XNOR and half-adder cells have no
match in the slow library. The flow's own repair runs in such a session, and
how it times those arcs at the fast corner has not been examined. The script
therefore times the routed block again with one corner's Liberty loaded at a
time, and its figures come from those two sessions only.


33. Standby entry, hold and wake
================================

The hold bench was rebuilt to run the whole analog top from lock through the
logic's own entry, 10 us of standby with the reference running and the wake, at
each end of the locked range of vcoarse. The notes below were met on the way.

33.1 d_cosim slowed to a crawl with 45 outputs
----------------------------------------------
The first harness placed the reference's phase through 13 extra output bits that
fed the reference source. With 45 outputs the co-simulation did not reach the
logic's lock in 40 s of CPU time, where the same harness cut to 31 outputs locked
at once. The harness now keeps to 32 outputs and drives the reference itself
through its own bridge, and the 4096-cycle entry count is loaded as served rather
than ticked, because each fast tick cost the transient a time point.

33.2 Large steps in standby stop the transient
----------------------------------------------
ngspice takes one largest step for a whole transient. With no largest step on the
``.tran`` line the first step is the largest, and setting ``nostepsizelimit`` at a
pause lets it grow to a fiftieth of the run, which ``unset`` returns to 3 ps at the
next pause (checked on a small RC deck). On the top this stopped the run with
"Timestep too small" (9.4e-21 s) 1 to 4 ns after the switch, every time. ngspice
raises its smallest step with the largest (1e-11 of it), which first looked like
the cause, but a run of the analog top alone stopped the same way with a largest
step of 40 ns and of 1.2 ns, each time with the step cut to an eighth of the
smallest. Once a large step has failed on a reference edge, no shorter step
converges at the reference buffer's input, down to the smallest. Attempts so far, each at tt and 125 C with a
60-cycle standby: a larger Newton limit (itl4 = 100), ``minbreak`` set to 1e-18
and to 1e-14 s, Gear integration in standby, a 1 TOhm shunt on every node, the
reference's input bridge to the logic removed, and a smooth tanh source in place
of the harness's bridged reference from the pause where the pumps stop, so that
no bridge switches in standby. None held. With the smooth source the run stops
1.5 ns after the switch, at a moment when no edge is near. The analog top alone,
every control a fixed source and no XSPICE device in the deck, stopped the same
way 0.3 ns after the switch, on the reference's first falling edge, with "trouble
with node ref_in". The cause therefore lies in ngspice and the device models on a
large step, and not in the bridges. On that same deck a lossy line (TXL),
which clamps the largest step to 90 ps once a step passes its delay, a gentler
reference (tanh of 8 rather than 42), a pulse source whose corners fall 60 ps
before each reference edge, and a pulse reference with 30 ps edges in place of
the tanh source each still stopped within 0.6 ns of the switch, with
the step cut below the raised smallest step at the reference buffer. A standby
at 90 ps steps would in any case take about 150 000 steps an end. Raising the truncation tolerance instead
does nothing, because ngspice resets it to 1 whenever XSPICE devices are present.
The standby at a fixed 3 ps step costs about 3.3 million steps, which no CI run
can afford, so the 10 us hold on transistors stays unmeasured.

33.3 Standby taken in parts
---------------------------
The steps fail only while the reference switches. The analog top alone in
standby, with every control a fixed source at its standby level, the reference
input held at 0 V through 50 ohm, and vcoarse, vfine and the filter's zero node
held by ``.ic`` for the operating point, ran 10 us at a largest step of 50 ns in
214 time points and 2.5 s of one thread (tt, 125 C, vcoarse 0.3194 V and vfine
0.35 V, run by hand). The same deck with a pulse reference of 30 ps edges ran
40 ns at 3 ps in about 90 s. The hold bench therefore runs each end of the locked
range in four parts. The whole top with the RTL runs from lock through the
logic's entry until 2 ns after the bias turns off. The top alone then holds for
10 us from the held nodes where that run ended, with the reference input at 0 V.
A run of eight reference cycles with real edges gives the change of each held
node per cycle and the supply power against the static run over the same whole
cycles, and the change is scaled to the 2500 cycles of 10 us and added to the
static droop. The parked logic of the earlier wake run then wakes the top from
the held nodes after the standby, and its ring frequency before the release is
read against the frequency before entry. The logic holds every output constant
in standby, so the fixed sources are exact there. The filter's zero node is moved
by vfine's droop, because the standby decks do not record it, and the parts
between the end of entry and the static run's operating point are not simulated
as one transient.

33.4 Static standby's operating point at 27 C
---------------------------------------------
At tt and 27 C (``signoff sim signoff/ermis.toml hold --corner tt`` on 03c22fb)
the static standby deck's operating point did not converge: gmin and source
stepping failed, with singular-matrix warnings on internal drain nodes of the
PFD and the ring's bias, and the transient's operating point stopped with
"trouble with node ref_in". At 125 C the same deck converges. Run by hand on that
deck, a 1 TOhm shunt on every node (``rshunt``), 10 fF on ref_in and Gear
integration, the Sparse solver in place of KLU, the held nodes left free, and
every plain node given the 125 C operating point as ``.nodeset`` each still
failed. A start from 0 V with ``uic`` and the supply ramped over 100 ps stopped
34 to 64 ps in on ref_in, and a ``uic`` start from the 125 C operating point
stopped at its first time point. The tt run at 27 C therefore gives no
standby_uw yet. Starting the static deck from every node voltage at the end of
entry, internal device nodes included, is the next attempt.

33.5 Hold bench over its CPU budget
-----------------------------------
The bench in four parts (33.3) met its rows at tt and at ss, each at 125 C
(``signoff sim signoff/ermis.toml hold --corner tt`` on 03c22fb and ``--corner ss
--at temp=125`` on the same code), but it took 932 and 1048 CPU-s a corner against
about 540. The search takes 81 to 124 s, and each end's entry and wake take most
of the rest, with the reference's eight cycles about 90 s an end. The reference's
change of vfine per cycle differed by 1.7% between the ends at tt (-0.903 and
-0.919 uV) and by 11% at ss (+0.551 and +0.614 uV), and its power by less than
0.01%. One reference run a corner would therefore move an end's vfine droop by
at most 0.16 mV over the 2500 cycles. That change, and a shorter wake at the end that stops at the frequency,
are still to be done.

33.6 Lock not settled before entry at ff
----------------------------------------
At ff and 125 C (``signoff sim signoff/ermis.toml hold --corner ff --at
temp=125`` on c89d03b) the low end (band 13, N = 28) stopped at the frequency
before entry, with the period drifting by +0.0111% over the 8 ns window from
13.74 ns against a limit of 0.01%. Its harness handed over at 8.74 ns, against
0.12 ns at tt and ss, so the window began 5 ns after the loop closed. The high
end ran through, with 7.0021 GHz before entry, 7.0082 GHz after the wake
(+0.0862%), a vfine droop of +0.548 mV and 8.604 uW, but its wake stopped at the
frequency, so the wake rows got no figure. The harness now requests standby four
reference edges after the hand-over rather than two, which moves the window 8 ns
later. On 355fcbc the same command met every row at ff. Both ends handed over at
0.12 ns, gave +0.0841% (low) and +0.0987% (high) and 8.607 uW, and the high end's
wake met the release, PFD and correction rows, in 1028 CPU-s. Why the low end's
hand-over moved with the request's edge was not looked into.


33.7 Lock not settled before entry on the final circuits
-------------------------------------------------------
In the CI run of 57c9506, whose ring, pumps and divider carry the mends of
notes 35 to 37, the hold bench at ff and 125 C stopped at the low end because
the ring's period still drifted by +0.0108% over the window before entry,
against the bench's 0.01%, and at tt and 27 C by +0.0138%. The rows wake_drift,
wake_release, wake_pfd_start and wake_correction therefore gave no value at ff.
The lock state after the hand-over was four reference cycles long (note 33.6),
which was enough on the circuits before the mends and is not on the final ones.
The cause of the slower settling was not examined. The harness now requests
standby eight reference cycles after the hand-over.


34. CPU time of the benches
===========================

34.1 Solver and saved vectors give almost nothing
-------------------------------------------------
The per-run CPU times that ``spice.run`` now records show that every long run of
the loop, model, vco and divider benches steps at its largest step nearly all the
time (98.5% of the settling run's steps at tt, 99% of a divider group's), so its
cost is the number of steps times the BSIM-CMG evaluations of each. KLU in place
of the default solver in the divider bench's group run at tt gave the same time
points and the same CPU time (88.1 against 88.5 s), because the device models, not
the matrix, take the time in a deck of that size. A ``save`` of the read vectors
alone cut the model bench's divider run by 5% (16.7 against 17.6 s) and a clock
run by 0.6%, with byte-identical records. Only the divider run's save was kept.

34.2 The 40 CPU-minute cut was not reached
------------------------------------------
The settling-form runs of the loop bench are limited by their largest step
between reference edges, where nothing switches, but a larger step has failed to
converge on the reference buffer's input edge at every corner (the loop bench's
notes on SETTLE_STEP_S). Breakpoints that would hold a small step around each
edge were rejected without a run, because ngspice cuts the integration order to
one and the step to a tenth of the gap after every breakpoint, which would add
steps and change the pump charge. The ring scans' settling times and windows,
the lock groups and the divider's step were left as they are, because each was
sized against the drift test or the counts and no shorter value has been shown
to leave the figures within their resolution.

34.3 A shorter frequency step cost more at ss
---------------------------------------------
The loop bench's frequency step was cut from 40.5 to 30.5 reference cycles, to be
run again for 40.5 whenever the transistor peak, the model's peak or their
largest difference came within 10 cycles of the record's end. At tt the largest
difference (3.15 ps, 9.36% of the 33.6 ps peak) comes at cycle 14, so 30 cycles
give the same figure. At ss the peak comes at cycle 16 and the largest
difference at cycle 22 (5.56 ps, 10.53%), on a plateau from cycle 20 to 25, so
the guard ran the step again and the frequency step took 436 CPU-seconds there
instead of about 240. The record of 41 cycles gave 10.5264%, as before. Over the
three corners the cut would save about 20 cycles at tt and ff and lose 30 at ss.
The shorter first run is now kept at tt and ff alone, and ss and any corner not
listed run 40.5 cycles once. A first run of 34.5 cycles would pass the guard at ss
by one cycle.

34.4 Loop bench past its 60 minutes on a loaded host
----------------------------------------------------
The loop bench at tt with the shorter frequency step ran while the machine's load
stood at 9 to 13 on 8 cores, pinned to one core that other jobs also used. Its
unchanged settling run took 688 CPU-seconds against 422 s earlier the same day,
and signoff stopped the bench at its 60 minutes during run B, after every figure
of run A and the frequency step had printed. Nothing in the bench had changed
that run B reads. CPU times from this session compare only between runs made at
the same time, or as time points of the same deck.


35. Pump mends at the crossings
===============================

35.1 Fine pump current raised by 8%
-----------------------------------
The fine pump's sink and source mirrors went from 62 and 64 fins to 67 and 69
(fd27b5f), for about 8% more current, to give the least bandwidth of note 30.2
some margin. The loopgain bench (``signoff sim signoff/ermis.toml
loopgain --corner C`` with the crossings given by ``--at``) gave the figures of
the table below, each at the lock points of N = 16 and 28. The crossing at ss
with R and C 20% low gave 5.09 to 5.81 MHz, 56.97 degrees in lock and 45.63 in
the pull-in gear on 7b52227, before the change.

======================  ==============  ===========  ============  ============  =========
Corner                  Bandwidth, MHz  Margin, deg  Geared, deg   Fine pump     CPU time
======================  ==============  ===========  ============  ============  =========
tt                      8.89 to 9.70    64.47        58.27         106.5 uA      3.0 min
ss                      5.67 to 6.42    66.62        59.82         87.8 uA       4.1 min
ff                      12.74 to 13.62  62.10        55.95         138.8 uA      4.3 min
ss, R and C 20% low     5.38 to 6.15    58.39        47.60         113.4 uA      3.1 min
ff, R and C 20% high    12.93 to 14.13  56.32        53.20         100.0 uA      3.6 min
======================  ==============  ===========  ============  ============  =========

With R and C low at ss the current rose from 105.6 to 113.4 uA (7.4%) and the
least bandwidth by 5.6%, because near the filter's zero the loop gain falls
faster than the inverse of frequency. The greatest bandwidth at ff with R and C
high, 14.13 MHz, and its margin in lock, 56.3 degrees, now set the upper bound
on the current, so a larger step was not taken. With R and C low at ss the fine pump's mismatch
went from -3.24% to -3.91% and its zero-charge point from +2.00 to +2.54 ps.
The cause has not been looked into.

35.2 Coarse zero-charge point tilted by the switches' gate edges
----------------------------------------------------------------
A 0 V source in series with each of the four switches of the coarse pump, in
the model bench's PFD and pump deck run by hand at tt with the divider edge on
the reference edge, split the charge of one cycle. At vcoarse 0.20 V the up
switch passed 177.6 aC and the down switch 193.7 aC, and at 0.50 V 201.1 and
191.9 aC, with no charge outside the pulses. The up switch's source (psrc) sits
0.19 V above out at 0.20 V and the down switch's source (nsrc) 0.20 V below out
at 0.50 V, so each switch is barely on at its own end of the range. A switch
conducts from where its gate crosses its source less a threshold, and that
source follows vcoarse, so the up pulse shortens at the bottom of the range and
the down pulse at the top, by the time the gate edge takes to cross the moved
threshold. With 2-fin drivers each gate edge took 10 to 15 ps.

The drivers of both switch pairs were therefore drawn at 4 fins (96b0d8c). The
same deck run through the model bench's own functions by hand, with the corner's
models and parameters, gave the zero-charge points of the table below, in ps at
vcoarse 0.20, 0.35 and 0.50 V. This deck reproduces the model bench's figures at
tt on 7b52227 (+1.95, +0.55 and -1.05 ps). The figures before the change come
from the model bench at the CI corners and from notes 30 and 31 at the crossings
and with doubled wire loads, all on cells equal to those of 7b52227. All
drivers at 6 fins gave +0.96, +0.34 and -0.85 ps at tt but +1.87, +0.87 and
-1.55 ps at ff with R and C 20% high, so 4 fins were kept.

=========================  ======================  ======================
Corner                     Before                  96b0d8c
=========================  ======================  ======================
tt                         +1.95, +0.55, -1.05     +1.21, +0.18, -0.76
ss                         +1.86, +0.08, -0.59     +1.17, +0.13, -0.04
ff                         +1.83, +1.14, -0.80     +0.83, +0.79, -0.85
ff, R and C 20% high       +2.57, +1.61, -1.22     +1.37, +1.14, -1.21
tt, cwire 0.30 fF          +2.16 (at 0.20 V)       +1.15, +0.30, -0.73
ss, cwire 0.30 fF          +2.02 (at 0.20 V)       +1.21, +0.19, +0.12
ff, cwire 0.30 fF          +2.23 (at 0.20 V)       +1.03, +0.69, -0.84
ss, -40 °C                 +1.91 (worst)           +1.10, +0.07, -0.74
ff, 0.665 V, 125 °C        +1.55 (worst)           +1.13, +0.01, -0.24
ss, R and C 20% low        +1.28 (worst)           +0.77, +0.16, +0.85
=========================  ======================  ======================

The mismatch bench at tt (``signoff sim signoff/ermis.toml mismatch --corner tt``,
4.6 CPU-minutes) then gave 9.59 ps, from 9.21 ps, again seed 2 at 0.50 V, with
the mean of all draws moved from -1.13 to -1.37 ps. The same script run by hand
on the cell before the change, with the fine pump of fd27b5f, gave 9.21 ps, so
the fine pump's change plays no part. The cell of 96b0d8c therefore made
mismatch_offset worse, and it is not kept alone.

Steering with make-before-break on both edges, as in the fine pump (an inverter
and a matched pass gate, then skewed inverters), was run by hand on edited
netlists that were not committed. With final drivers skewed 2:1 its tilt at tt
fell to 1.25 ps with rvt switches and 1.08 ps with lvt ones, and skewed 4:1 it
was 1.9 ps. With rvt switches and 2:1 drivers its offset moved with the corner,
from -3.5 ps at tt to -4.3 ps at ss and -2.5 ps at ff (mean of the three
points), because the up and down paths reach their switches through different
gates. slvt switches tilted it by 3.3 ps. It was not pursued.

35.3 Replica down switch at 2 fins
----------------------------------
The replica's down switch went from 3 fins to 2 (fbad565), so that the servo
leaves the main pump a small down surplus. By hand on the same deck it moved the
zero-charge points to +1.46, +0.44 and -0.50 ps at tt and to +1.48, +1.27 and
-1.06 ps at ff with R and C 20% high, a shift of 0.1 to 0.25 ps there. The mismatch
bench at tt gave 9.26 ps (seed 2 at 0.50 V, mean -1.10 ps, sigma 4.19 ps, 4.3
CPU-minutes), against 9.21 ps before this section, so mismatch_offset is still
0.05 ps worse than on 7b52227.

The model bench on fbad565 gave the figures of the table below, from ``signoff
sim signoff/ermis.toml model --corner tt`` and the same line with ``--corner ff
--at rscale=1.2 --at cscale=1.2`` and with ``--corner ss --at rscale=0.8 --at
cscale=0.8``. Every row was met at all three. The least bandwidth of note 30.2
went from 4.99 to 5.27 MHz and the pull-in gear's margin there from 45.6 to 47.9
degrees, and the greatest bandwidth at ff with R and C high from 13.16 to
14.08 MHz. The preset bench at
tt gave a servo slope of 0.889 (0.897 before), a follower slope of 0.934 and an
up/down ratio of 0.982 to 0.996 in the low gear (0.988 to 1.004 before).

=====================  =====================  =====================  =====================
Figure                 tt                     ff, R and C 20% high   ss, R and C 20% low
=====================  =====================  =====================  =====================
coarse_zero, ps        +1.46, +0.43, -0.50    +1.48, +1.27, -1.06    +1.48, +0.72, +1.29
Bandwidth, MHz         8.73 to 9.72           12.93 to 14.08         5.27 to 6.15
Margin in lock, deg    64.47                  56.41                  58.44
Margin geared, deg     58.35                  53.31                  47.95
Cold start, us         2.12                   2.13                   2.25
Jitter, ps             2.11                   1.86                   3.23
CPU time               16.2 min               20.6 min               12.3 min
=====================  =====================  =====================  =====================

The same deck by hand on fbad565 gave the other points of the table below, where the rows of tt and of
ff with R and C high are the model bench's own. The down
surplus of the smaller replica switch is larger at ss, where it moved the point
at 0.20 V by +0.54 ps against +0.25 ps at tt, so the worst point is now at ss
with doubled wire loads, 0.16 ps inside the row.

=========================  ======================  ======================
Corner                     96b0d8c                 fbad565
=========================  ======================  ======================
tt                         +1.21, +0.18, -0.76     +1.46, +0.43, -0.50
ss                         +1.17, +0.13, -0.04     +1.70, +0.61, +0.37
ff                         +0.83, +0.79, -0.85     +0.97, +0.94, -0.69
ff, R and C 20% high       +1.37, +1.14, -1.21     +1.48, +1.27, -1.06
tt, cwire 0.30 fF          +1.15, +0.30, -0.73     +1.43, +0.59, -0.43
ss, cwire 0.30 fF          +1.21, +0.19, +0.12     +1.84, +0.75, +0.60
ff, cwire 0.30 fF          +1.03, +0.69, -0.84     +1.19, +0.86, -0.65
mismatch_offset at tt      9.59 ps                 9.26 ps
=========================  ======================  ======================

Neither cell meets both aims. The cell of 96b0d8c keeps every point within
1.37 ps and makes mismatch_offset 0.38 ps worse, and that of fbad565 keeps it
within 0.05 ps of 9.21 ps and leaves the points at ss 0.16 to 0.30 ps inside the
row. The branch ends on fbad565. A replica down switch between the two, for
example 3 fins at a longer gate, has not been tried. The doubled loads and the
other crossings ran by hand on the PFD and pump deck alone, not through the
model bench.


35.4 Fine pump trimmed with the ring's 24-fin floor
--------------------------------------------------
The ring's tuning floor went from 32 to 24 fins for the cold start (note 36),
which raised the fine gain share by about 16%, and with the fine pump's 8% of
note 35.1 the greatest bandwidth at ff would have passed 15 MHz (14.76 MHz with
the floor alone at the old current). The fine pump's mirrors were set to 58 and
60 fins (94 uA at vmid), which centres the bandwidth between the two RC
crossings. The loopgain bench on a322363 (``signoff sim signoff/ermis.toml
loopgain --corner C [--at rscale=R --at cscale=R]``) gave 5.82 to 6.60 MHz and
65.2° at ss, 12.82 to 13.91 MHz and 60.8° at ff, 5.35 to 6.31 MHz and 55.3° at
ss with R and C 20% low, and 12.81 to 13.94 MHz and 56.1° at ff with R and C 20%
high. The pull-in gear's margin at ss with R and C low is 43.2°, held by no row.


36. Cold start at ss and -40 °C
===============================

The model bench's cold start at ss and -40 °C locked at 10.98 us against 5 us
(note 30.1). ``signoff sim signoff/ermis.toml model --corner ss --at temp=-40
-j 1`` on 7b52227 gave the same figure again, in 14.0 CPU-minutes, with the
four cases at 2.12 to 2.21 us except N = 28 with the band 14.0% fast.

36.1 What the search can leave
------------------------------
The search keeps a bit while the band under trial gives at least 64 divider
edges, and tries the bits MSB first. If it ends on band B below 31, the trial of
its lowest zero bit was band B + 1, and that band gave fewer than 64 edges, so
band B can run at most one band step fast of the target at vcmid (its own step
to B + 1), and not a count more. If it ends on band B above 0, the trial of its
lowest set bit was band B itself and it was kept, so band B runs less than one
count slow. Band 0 slow and band 31 fast are limits of the range, not of the
search. The bench's cases move the band by the largest step that the searches
visit plus a count in both directions, so the fast case at N = 28 (14.0%) lies
one count beyond what the search can leave. The worst case that the search can
leave there is band 1 just short of 7.0 GHz, with band 0 12.1% fast (6.92 and
6.17 GHz at vcmid in the bench's table), and band 0 must then fall 10.8% below
its frequency at vcmid, against the 9.4% that it falls to 0.20 V. The real loop
can therefore meet the failing case, and the bench was left as it is.

36.2 A band step in the logic, not kept
---------------------------------------
The bench's fast case was run again around the RTL from its own case file,
with each reference cycle recorded. The presets opened at cycle 438, vcoarse
fell from 0.327 to 0.220 V within 120 cycles, and from then on the fine path
held the ring at 7.000 GHz with vfine near 0.04 V and a static phase error past
the 71 ps slip window. vcoarse then crept down by about 3 mV every 40 cycles
until the error came inside the window, and the lock flag rose at 10.98 us.
Throughout that time the divider gives exactly 64 edges in 64 reference
cycles. An RTL change that stepped the band once when two 64-cycle counts in a
row lay more than one count off on the same side never acted, and the same
case gave 10.984 us with it. A step taken on a timer alone cannot tell this
state from a slow coarse centring that is still moving, and the pull-in of
the logic bench's slow case lasts over 500 cycles. The change was not
committed.

36.3 Floor current of the tuning cell cut to 24 fins
----------------------------------------------------
At -40 °C the coarse input Ncs (LVT) is near its threshold at vcmid, so the
fixed floor Nfx carries most of the starving current there and band 0 is nearly
flat below 0.25 V. Single ring scans with the model bench's ring deck (vfine and
vmid at half the supply) gave band 0 as below for Nfx of 32 fins as built and
of 24, 20 and 16 fins.

==========  ==========  ==========  ==========  ==========  ================
Nfx         0.20 V      0.25 V      0.327 V     0.50 V      Fall to 0.20 V
==========  ==========  ==========  ==========  ==========  ================
32 fins     6.270 GHz   6.305 GHz   6.919 GHz   9.437 GHz   9.4%
24 fins     5.491 GHz   5.549 GHz   6.429 GHz   9.399 GHz   14.6%
20 fins     5.022 GHz   5.098 GHz   6.147 GHz   9.378 GHz   18.3%
16 fins     4.493 GHz   4.590 GHz   5.837 GHz   9.357 GHz   23.0%
==========  ==========  ==========  ==========  ==========  ================

With 24 fins band 1 runs 5.730 GHz at vcmid, a step of 12.2%, and band 0 can
fall 14.6%, more than the step and a count. The same scans at the CI corners
are listed below (band 0 at 0.20 V, near vcmid at 0.327, 0.344 and 0.361 V,
and at 0.50 V, and band 31 at 0.20 V), as built and with 24 fins.

=========  ========================  ========================  ===============
Corner     Band 0, 32 fins (GHz)     Band 0, 24 fins (GHz)     Band 31 at 0.20 V
=========  ========================  ========================  ===============
ss         6.40, 7.37, 8.68          5.83, 7.15, 8.66          1.19 to 1.04
tt         9.09, 10.52, 12.86        8.09, 10.08, 12.81        1.94 to 1.65
ff         13.55, 15.64, 19.30       11.93, 14.90, 19.19       3.48 to 2.93
=========  ========================  ========================  ===============

The top of every band moves by less than 1%, so range_high holds, range_low
falls, and each band's coarse span grows, so band_overlap grows. The coarse
gain at the lock points rises, as note 12.4 found for 20 fins, and the fine
share with it, because the vcoarse-driven fine tails now carry a larger part.

``signoff sim signoff/ermis.toml model --corner ss --at temp=-40 -j 1`` on
fc53d36 (Nfx at 24 fins) met every row in 20.2 CPU-minutes. The four cold
start cases locked in 2.12 to 2.18 us without cal_fail, with a residual of
14.3%, and N = 28 locked on band 0 in both. The table gives the figures beside
those of 7b52227.

=====================  ===============  ===============
Figure                 32 fins          24 fins
=====================  ===============  ===============
coldstart_us           10.98, cal_fail  2.18
bw (MHz)               7.11 to 7.98     7.89 to 8.86
pm_min_deg             65.3             63.1
pm_gear_deg            59.0             56.3
kappa                  0.125            0.143
N = 28 lock            0.333 V          0.352 V
kc_28 (GHz/V)          17.3             23.3
relock_ns              184              160
jitter_ps (estimate)   2.88             2.80
=====================  ===============  ===============

The first run on bab1412 stopped in its pump noise run, whose coarse output was
held at the new lock point of 0.352 V, with "Transient op failed". The same
deck converged with the coarse output at 0.333, 0.34, 0.36, 0.40 and 0.45 V,
and at 0.352 V with a 1 Gohm shunt on every node. The pump noise run now tries
the shunt after a failed first run, as the ring bias run does (fc53d36). A run
pinned to one shared core then passed the bench's 30 minutes and was stopped.
The vco bench has not been run on 24 fins.

``signoff sim signoff/ermis.toml loopgain --corner ff,ss,tt -j 1`` on fa2ab98
took 11.6 CPU-minutes. Its figures are listed below beside those of the last CI
run, which had 32 fins.

=======================  ======================  ======================  ======================
Figure                   tt                      ss                      ff
=======================  ======================  ======================  ======================
bw (MHz), 32 fins        8.29 to 9.05            5.30 to 5.99            11.88 to 12.70
bw (MHz), 24 fins        9.27 to 10.36           6.17 to 7.00            13.61 to 14.77
pm_min_deg, 32 fins      64.69                   66.58                   62.44
pm_min_deg, 24 fins      63.15                   65.20                   60.44
relock_ns, 32 fins       160                     268                     72
relock_ns, 24 fins       140                     240                     68
=======================  ======================  ======================  ======================

The fine share at ff rose to 0.183, and the greatest bandwidth there to
14.77 MHz against the 15 MHz of loop_bw_high, which the model bench reads over
every ratio and which stood 0.26 MHz above the loopgain bench's figure in the
CI run. Scaling the vcoarse-driven fine tails (Nct and Ncu) down with the floor
would bring the share back, and has not been tried.

``signoff sim signoff/ermis.toml model --corner ff -j 1`` on fa2ab98 met every
row in 14.2 CPU-minutes: bandwidth 13.61 to 14.76 MHz (11.88 to 12.96 MHz in
the CI run), phase margin 60.44° (62.28°), cold start 1.99 us, relock 68 ns,
jitter 1.78 ps estimated, coarse_zero +1.83 ps. The pull-in gear's margin is
53.3°. loop_bw_high at ff now keeps 1.6% of margin.

``signoff sim signoff/ermis.toml model --corner ss -j 1`` on 7186232 met every
row in 14.0 CPU-minutes: bandwidth 6.02 to 7.03 MHz (5.13 to 6.15 MHz in the CI
run), phase margin 65.19° (66.47°), cold start 2.35 us (2.45 us), relock
244 ns, jitter 3.14 ps estimated (3.28 ps), coarse_zero +1.86 ps. The model
bench at tt, the vco bench and the benches that run the ring on transistors
(divider, glitch, hold and loop) have not been run on 24 fins.


37. Divider at doubled wire loads
=================================

37.1 A late falling modulus input gave a second swallow at N = 27
-----------------------------------------------------------------
At ss with every wire load doubled, the divider bench on 7b52227 (``signoff sim
signoff/ermis.toml divider --corner ss --at cwire=3e-16``, 217 CPU-seconds)
counted 28 at N = 27 with its input at 7.43 GHz, and every other ratio and both
sweeps right. A copy of the bench's deck with the chain's internal nodes saved
was run outside the product. It showed a steady miscount rather than a glitch
at the change of ratio. Six periods in a row after the change to N = 27 held
28 input cycles, and N = 27 alone from reset counted 28 as well. N = 27 alone
counted right at 6.75 and 7.09 GHz.

In every output period the first cell divided by 3 twice in a row. The second
cell's modout (mod2) falls 59 ps after the first cell's fo1 rises, because it
passes bn2, modb and the modout inverter, and its net carries three wire loads.
While both are high, the first cell's bn1 is pulled low through Nbn1 and Nbn2,
which are not clocked. bn1 then had 34 ps of clk1 low between mod2 falling
and the next rising clk1 to recover through the two-high stack of Nbp2 and
Nbp3. It stood at 0.35 V of 0.665 V on that edge, so bn2 was only partly
discharged, mod1 rose for a second clk1 cycle and p0 made the cell swallow
again. The race decides only where p0 is high. N = 27 is the fastest such
ratio, and the sweeps at N = 16 and 28 leave p0 low.

Nbp2 and Nbp3 were raised from 2 to 3 fins and the modout pull-down Nmn from 2
to 4 fins in every cell (aa13792). In the same copy of the deck mod2 then fell
54 ps after fo1 and bn1 stood at 0.63 V on the clk1 edge. With cwire at 0.30 fF
at ss, N = 27 alone then counted right up to 8.10 GHz (1.20 times N × 250 MHz),
and 28 at 8.44 GHz. The band search can present up to 7.14 GHz there (band 0 at
vcmid, and 5%), above the 7.09 GHz that the old cell was shown to clear. The
divider bench counted every ratio and both sweeps right on aa13792 at tt, ss
and ff, with doubled and with normal loads, as the table below gives (one
``signoff sim`` run each, transistors).

=====================  ======  ======  ==================  ============  =======
Run                    Errors  N = 27  Power, N = 28 (uW)  Search (GHz)  CPU (s)
=====================  ======  ======  ==================  ============  =======
ss, 0.30 fF, 7b52227   1       28      37.80               6.80          217
ss, 0.30 fF, aa13792   0       27      37.82               6.80          226
tt, 0.30 fF, aa13792   0       27      43.58               9.76          292
ff, 0.30 fF, aa13792   0       27      51.04               14.61         338
tt, aa13792            0       27      34.34               10.52         259
ss, aa13792            0       27      29.78               7.33          252
ff, aa13792            0       27      40.84               15.72         275
=====================  ======  ======  ==================  ============  =======

The vco and loopgain benches ran at tt on aa13792 and met their rows with the
figures of the CI run of 58d9064. The vco bench gave 1.939 GHz, 12.86 GHz and
29.96% for range_low, range_high and band_overlap. The loopgain bench gave a
bandwidth of 8.29 to 9.05 MHz, a margin of 64.69 degrees and a relock of 160 ns.
The hold bench at tt and 125 °C gave wake_release 10 cycles, wake_pfd_start
4.026 ns and wake_correction 1, as in that CI run (4.03 ns). The loop and model
benches, which also hold the divider, were not rerun.

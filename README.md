# ERMIS

ERMIS is a clock generator IP for a system on chip. It is an integer-N charge-pump PLL that multiplies a 250 MHz reference by N = 16 to 28 to give a 4.0 to 7.0 GHz clock, on the ASAP7 predictive FinFET models at 0.7 V ±5% from -40 to 125 °C. It can park in standby with its codes kept and relock within a microsecond.

Its tuning has two paths. A slow coarse pump drives a capacitor-only node (vcoarse) that sets the ring's starving current. A fast fine pump drives an RC filter (vfine) held at mid-supply by a resistive divider, and the fine input steers a fixed share of the ring's starving current, so the fine gain scales with frequency and the fine loop's bandwidth stays put on every band and ratio.

## 1. Block diagram

```
 ref_in ─► refbuf ─► pfd ─┬─► cp_fine ───► filter (R1 C1 C2, divider to vmid) ─► vfine ──┐
                     ▲    └─► cp_coarse ─► Cc ─────────────────────────────────► vcoarse ─┤
                     │                                                                    ▼
                     └──── divider (4 × TSPC ÷2/3) ◄────────────── ring (3 stages, band[4:0])
                                                                          │
                                    outbuf (glitch-free enable) ◄─────────┴──► clk_out (20 fF)
 bias: ibias_f, ibias_c (three times in the pull-in gear), vmid, vcmid
```

Every analog block is a leaf xschem schematic in `xschem/cells/` with the reason for each size beside its devices. The levels above them are hand-written SPICE in `spice/`: the ring (`ring.sp`), the divider (`divider.sp`) and the analog top (`ermis_analog.sp`). Blocks written for loop studies only are kept in `behavioural/`, and no met row uses them. The logic is SystemVerilog in `rtl/` (section 3), and the phase-domain model is Python in `ermis/` (section 4).

## 2. Results

Every figure below comes from one whole `signoff run` of `signoff/ermis.toml` through `.ci/run` in a clean clone of commit 1472613, started at 02:58 UTC on 8 cores, with HOME empty. It ended SIGNOFF OPEN, with every failed item in `signoff/pending`. Later commits change only the README and `signoff/pending`. A figure marked transistors comes from the leaf schematics with ideal R and C and cwire on every net. A figure marked model comes from the phase-domain model with every parameter fitted to block simulations at that corner. A figure marked settling run comes from run A of the two-run form (section 6), with the reference buffer, PFD, pumps, filter and bias on transistors and a ring and divider fitted at the corner, and power at tt comes from run B, ten cycles of the whole transistor top in lock.

The table gives each row of the limits file that the benches of this release measure, at each corner.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| range_low (GHz) | at most 4.0 | 1.89 | 1.17 | 3.38 | transistors, vco | met |
| range_high (GHz) | at least 7.0 | 11.13 | 7.56 | 16.65 | transistors, vco | met |
| band_overlap (%) | at least 3 | 36.2 | 28.2 | 39.5 | transistors, vco | met |
| loop_bw_low (MHz) | at least 5 | 8.35 | 5.95 | 12.44 | model | met |
| loop_bw_high (MHz) | at most 15 | 9.45 | 6.33 | 13.47 | model | met |
| phase_margin (deg) | at least 55 | 59.1 | 60.2 | 56.8 | model | met |
| relock (ns) | at most 1000 | 148 | 236 | 68 | model around the RTL | met |
| cold_start (us) | at most 5 | 3.40 | 5.23 | 2.60 | model around the RTL | missed at ss, pending |
| jitter (ps) | at most 5 | 4.48 | 4.50 | 2.98 | model estimate | met |
| jitter_stretch (ps) | at most 4.5 | 4.476 | 4.4995 | 2.982 | model estimate | met, by 0.0005 ps at ss |
| runt_free (runts) | 0 | 0 | 0 | 0 | transistors, glitch | met |
| lock_typical (ps) | at most 10 | 0.92 | | | settling run | met |
| lock_corners (ps) | at most 10 | 0.92 | 1.23 | 0.25 | settling run (tt, ss), transistors (ff) | met |
| ref_spur (dBc) | at most -35 | -81.3 | -75.7 | -72.5 | settling run (tt, ss), transistors (ff) | met |
| power (mW) | at most 10 | 0.84 | | | transistors, run B | met |
| model_agreement (%) | at most 20 | 4.6 | 5.1 | 7.3 | model against the settling run (tt, ss) and transistors (ff) | met |
| divide_ratio (count errors) | 0 | 0 | 0 | 0 | transistors, divider | met |
| logic_bench (failures) | 0 | 0 | | | RTL in Icarus | met |
| logic_reset (unknown outputs) | 0 | 0 | | | RTL in Icarus | met |

The project's own rows are listed below.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| coarse_zero (ps) | within ±2 | +1.09 | -1.04 | +0.87 | transistors, model bench | met |
| model_settling (%) | within ±20 | -6.8 | -12.5 | -5.9 | model against the settling run (tt, ss) and transistors (ff) | met |
| preset_settle (ns) | at most 200 | 56 | 84 | 35 | transistors, preset | met |

In run B at tt and ss every one of the ten divider periods held 28 ring periods, and the error went from +15.3 to -3.7 ps at tt and from +15.5 to -1.6 ps at ss, with vfine rising.

The rows for standby drift, mismatch and the logic's layout flow have no bench yet and stand in `signoff/pending`, with the parts of the specification that are not yet built.

The closed loop with every analog block on transistors was run whole at every corner, at N = 28 from the trimmed preset with a 100 ps phase error. The table gives those runs. In CI the whole run serves at ff, and tt and ss take the two-run form, because their whole runs need over 30 minutes.

| Corner | Run | Phase error, last 20 cycles | Movement over them | Closed loop |
|---|---|---|---|---|
| tt | CI run of 38dbeb5 | 0.16 ps | 0.13 ps | 310 ns, 32.6 min |
| ss | `make loop-whole CORNER=ss` at 3c32cbd, outside CI | 1.16 ps | 0.36 ps | 420 ns, 32.7 min |
| ff | CI run of 1472613 | 0.25 ps | 0.29 ps | 230 ns, 12.9 min |

Random jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The ring's share comes from its impulse sensitivity function, taken from 30 charge kicks in one transient, with the device noise from .noise at the cycle's bias points. The kicked runs step at 1 ps, about 143 steps a cycle at 7 GHz, fewer than the 200 a cycle that a jitter run should have, and a finer step has not been tried. The jitter by source at 7.0 GHz, integrated from 10 kHz to 125 MHz, is given in the next table.

| Source | tt | ss | ff |
|---|---|---|---|
| Ring (stages and starving bias) | 4.38 ps | 4.39 ps | 2.85 ps |
| Fine node (R1, divider, attenuator) | 0.85 ps | 0.90 ps | 0.81 ps |
| Pumps | 0.41 ps | 0.42 ps | 0.38 ps |
| Divider | 0.05 ps | 0.07 ps | 0.04 ps |
| Reference buffer and reference | 0.01 ps | 0.02 ps | 0.01 ps |
| Total | 4.48 ps | 4.50 ps | 2.98 ps |

The vco bench also gives the plan's design figures. The largest band step is 9.1, 10.2 and 8.1% at tt, ss and ff, and the smallest coarse span 38.2, 33.2 and 39.5%, so every span is more than twice the largest step plus 3%. The fine gain share lies between 0.103 and 0.140 per volt at tt, 0.072 and 0.103 at ss, and 0.135 and 0.176 at ff. It moves with temperature because the fine pair works in weak inversion behind a resistor attenuator, and the bandwidth moves with it from 5.9 MHz at ss to 13.5 MHz at ff.

The loop bench picked band 3 at tt, band 0 at ss and band 12 at ff for 7.0 GHz and trimmed vcoarse on the whole analog top. Its power figure is the whole analog IP, without the logic, which is not yet on transistors. The cold start misses at ss because after pull-in vfine sits near a rail, and the divider's leak then holds a static phase error beyond the slip window until the coarse path has centred vfine. The coarse capacitor was halved to 10 pF for this reason, which took the ss figure from 8.88 to 5.29 us and removed a false cal_fail there, at the cost of the margin at ff (59.9 to 56.8 degrees).

![Tuning curves at tt](plots/tuning.png)

![Lock transient at tt, transistors and model](plots/lock.png)

![Phase noise by source at 7.0 GHz at tt, model estimate](plots/phase_noise.png)

The three plots are drawn by `ermis/plots.py` from the tables that the vco, loop and model benches wrote at tt in the CI run of 38dbeb5, the lock transient from its whole transistor loop. The vco figures of that run equal those above, and its model figures at tt lie within 0.4% of them (bandwidth 8.38 to 9.43 MHz, margin 59.0 degrees, jitter 4.485 ps).

## 3. Logic

The logic is synthesisable SystemVerilog in `rtl/`, one module a file, with the top `ermis_ctrl` clocked by the buffered reference. It holds the start-up sequencer, the binary band search, lock and loss-of-lock detection, standby control and the registers. Reset is asserted at once and released through a two-flop synchroniser in each clock domain (`rtl/ermis_reset_sync.sv`), so register writes in the first two reference cycles after release are lost. `rtl/ermis_ctrl_cosim.sv` wraps the top with one input vector and one 29-bit output vector for ngspice's d_cosim. It is built by the logic bench but not yet run in the transistor loop.

The registers are listed below. Each is eight bits wide.

| Address | Name | Reset value | Contents |
|---|---|---|---|
| 0 | RATIO | 28 | N. A write outside 16 to 28 is ignored and sets ERR. An accepted write outside standby entry and standby restarts the band search and clears cal_fail. |
| 1 | CTRL | 0x01 | Bit 0 run enable, bit 1 forced band enable |
| 2 | BAND | 16 | The band in use (read), or the forced band (write) |
| 3 | HOLD | 70 | The longest valid standby, in units of 256 reference cycles (1.024 us) |
| 4 | STATUS | | {state[3:0], WAKE_FAIL, ERR, cal_fail, lock}, read only; a write clears ERR and WAKE_FAIL |

Writes to addresses 5 to 7 are ignored. HOLD resets to 70 (71.7 us). The worst standby droop at 125 °C is 0.0276% of the frequency in 10 us, at ff (model bench on e10d6c1), and 0.1% is kept for the ring's own wake error, so a wake at the limit stays within 0.1 + 0.0276 × 7.17 = 0.298%, inside the 0.3% of the wake row. The sequence runs 50 reference cycles of bias, five search steps of 10 cycles of wait and a 64-cycle count, then pull-in with both pumps on. The `gear` output is high from the opening of the presets until lock rises, and sets the coarse pump to about four times its current through the bias block. lock rises after 32 cycles in a row without slip, counted from the first cycle in which the PFD has data, and falls three cycles after a second slip within 16 cycles. cal_fail rises when pull-in has not locked after 1000 cycles. Standby entry waits 4096 cycles after the latest rise of lock, closes the output gate, stops the pumps two cycles later, then holds the divider and stops the ring, and last turns the bias off. A request while not locked is taken at once. On wake the divider and the PFD are released on one reference edge exactly 10 cycles after the ring restarts. A wake is valid when N equals the ratio it locked at, the loop was locked at entry and standby lasted no longer than HOLD allows. A RATIO write accepted during the wake, or on the edge that began it, makes the wake invalid. A valid wake keeps the gear low and never reruns the search, and if it has not relocked within 500 cycles it sets WAKE_FAIL and keeps its band. Any other wake reruns the search.

A reset while the clock runs drops out_en and ring_en together. The output gate is clocked by the ring, so it cannot close once the ring has stopped: clk_out stops high within a ring period and rests there, and when the search restarts the ring it gives one more whole pulse before the gate closes. Standby and run disable close the gate on whole pulses first.

## 4. Model

`ermis/model.py` is the phase-domain model of the fine loop with the coarse path in parallel. Its open-loop gain gives the bandwidth and phase margin of every ratio at its own band and vcoarse, in lock and with the coarse pump in its pull-in gear. A time-step model with one step a reference cycle gives the step response, relock and cold start. Its plant carries both gears of the coarse pump at their measured currents and mismatch, and it closes the loop around the logic's own RTL in cocotb on Icarus (`ermis/sequence.py`), so the sequence timing and the gear in those figures are the RTL's. `ermis/noise.py` gives the noise of each block. The ring's impulse sensitivity function comes from 50 charge kicks in one transient, read through a periodic spline, with a double kick that must shift the phase twice as far within 5%, and the device noise from .noise at the cycle's bias points. The pumps, the fine node, the reference buffer and the divider come from .noise, and each pump's noise is shaped through its own path to the output, on a grid of 200 points a decade. Every parameter comes from block simulations that the model bench makes at the same corner (`ermis/blocks.py`).

## 5. Use

The project needs these tools on the machine: `signoff` (the project's sign-off command, installed and tested separately), ngspice 45 with the BSIM-CMG OSDI plug-in, xschem, Icarus Verilog, Yosys with its built-in `read_slang`, GNU make and Python 3 with `venv`. The ASAP7 kit is read from `$PDK_ROOT`. The venv takes NumPy, SciPy, Matplotlib, pytest and cocotb from PyPI at pinned versions. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off, and `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Two commands set everything up on a fresh machine. They are listed below.

| Command | What it does |
|---|---|
| `make` | Makes the venv in `build/venv`, netlists the schematics, runs the vco, model and loop benches at tt, and draws the tuning curves, the lock transient and the phase noise into `plots/`. |
| `make test` | Builds from source, runs the unit tests of the measurement code and the model, runs `signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending`. CI runs this target through `.ci/run`. |

While designing, one bench at one corner runs with `signoff sim signoff/ermis.toml BENCH --corner tt`.

## 6. Benches

Every bench is a plain ngspice deck, or a Python command that writes decks around the corner's header and the leaf-cell netlists that signoff supplies. The decks of the loop and model benches are templates under `benches/` that the command fills with the corner and its parameters, and a filled copy in the run folder runs by hand as it stands.

| Bench | Circuit and run | Figures |
|---|---|---|
| vco | The ring driving the divider's input cell, its first TSPC cell and the output buffer into 20 fF. Every band at vcoarse 0.20 and 0.50 V, in scans of two to four bands a run, and the fine gain at vmid ± 0.05 V on bands 0 and 31 at 0.35 and 0.50 V. A point is read only once its period drifts less than 0.01% over its window. | f_low_ghz, f_high_ghz, overlap_min_pct, step_max_pct, span_min_pct, kappa_min_per_v, kappa_max_per_v, kc_share_per_v |
| model | Every block at the corner: the ring where the band search and the lock point of each N need it, the pumps' currents and zero-charge points from a skew sweep of the PFD and pumps, the PFD's overlap and slip window, the divider and reference-buffer delays, the filter's values from its impedance, standby leakage at 125 °C, and the noise of every block. Then the model: bandwidth and margin over N = 16 to 28, cold start and relock around the RTL, and jitter by source at 7.0 GHz. | bw_min_mhz, bw_max_mhz, pm_min_deg, coldstart_us, relock_ns, jitter_ps and jitter by source, coarse_zero_ps and the fitted values |
| loop | The band by the search rule and vcoarse for 7.0 GHz from one sweep of the ring, trimmed in open-loop runs of the whole analog top, then the closed loop at N = 28 from that preset with a 100 ps phase error, then a frequency step (the settling run's form with its ring 0.2% fast, from zero phase error, 40.5 reference cycles at a 3 ps maximum step), and the model on both steps. At ff the closed loop is the whole analog top on transistors (270 ns, 3 ps maximum step). At tt and ss it takes the two-run form described below. | phase_error_ps, phase_drift_ps, spur_dbc, power_mw, model_error_pct (the worse of model_error_phase_pct and model_error_frequency_pct), settle_diff_pct, and at tt and ss count_errors_b, start_error_b_ps and end_error_b_ps |
| divider | Divider at every N from 16 to 28 in two transients (16 to 21 and 22 to 28), each ratio applied mid-period with its input 10% above N × 250 MHz, one output period counted per ratio after the period of the change, driving the PFD held as during the band search | count_errors |
| glitch | Ring and outbuf, the enable swept in 1 ps steps over ±20 ps of a clock edge, both ways, each enable edge held two clock cycles, in one transient | runt_pulses |
| preset | Bias, pumps and filter from power-up with the coarse node at 0 V and preset high, then the coarse pump's current and up/down mismatch with the gear low and high | settle_ns, icp_c_ua, icp_c_geared_ua, gear_ratio and the two gears' mismatch |
| mismatch | PFD, both pumps and bias over ten fixed seeds with delvtrand on every device, sigma(Vt) = 25 mV / sqrt(nfin · L / 21 nm), the coarse pump's charge over one cycle read at skews of -10, 0 and +10 ps at vcoarse 0.20, 0.35 and 0.50 V. The static offset of each seed is the skew of zero net charge on the coarse node, and a one-device check must see a 25 mV step move its threshold by 25 mV | offset_ps (worst seed), offset_mean_ps, offset_sigma_ps, and each seed |
| logic | Yosys reads the RTL, a reset test in Icarus, and the cocotb bench of 21 cases around the model's plant | failures, unknown_outputs |

`phase_error_ps` is the largest phase error at the PFD over the last 20 reference cycles, and the loop bench fails when the error still moves by more than 1 ps over those cycles. `spur_dbc` comes from the ripple of vfine at 250 MHz in the last 100 ns and the fine gain fitted at the chosen band and vcoarse, by narrowband FM. `power_mw` is the mean supply power of the whole analog IP over the last 100 ns, with clk_out driving 20 fF, and leaves out the logic. `settle_diff_pct` is the model's time to settle within 10 ps less the transistors', as a share of the transistors'. The agreement figures are the largest difference between the model and the transistor record over the step, as a share of the largest transistor error. `coarse_zero_ps` is the worst of the coarse pump's zero-charge points at vcoarse 0.20, 0.35 and 0.50 V. `settle_ns` is the time for vcoarse to come within 20 mV of vcmid, and the bench fails when it ends farther away.

At tt and ss the whole transistor loop needs over 30 minutes of one thread, because it must run 420 and 500 ns there, so two runs serve in its place. Run A, the settling run, has the reference buffer, PFD, pumps, filter, bias and the ring's tuning-bias cell on transistors, wired as in the analog top. Its ring is fitted at the corner from the ring sweep and the trim run, linear in vfine and quadratic in vcoarse about the preset. Its divider changes state every 14 ring cycles, late by the divider cells' delay, and drives the PFD through the div_buf cell. It starts from the same preset and 100 ps phase error as the whole run, and runs 420 ns at tt and 500 ns at ss at a 5 ps maximum step, at least eight cycles past the point where the error first holds within 1 ps over 20 cycles. The model's steps start from vcoarse and vfine as the record reads them a quarter cycle before its first compared edge, and the fitted ring is anchored at the vcoarse that the trim run read. Run B runs ten reference cycles of the whole transistor top from run A's final state, with the reference 15 ps ahead of the divider. It fails if any divider period holds other than 28 ring periods, if vfine does not rise, or if the error does not shrink. There `phase_error_ps`, `phase_drift_ps`, `spur_dbc`, `model_error_pct` and `settle_diff_pct` come from run A, and `count_errors_b`, `start_error_b_ps`, `end_error_b_ps` and `power_mw` from run B. `make loop-whole CORNER=tt` (or ss) runs the whole transistor loop outside CI, and `LOOP_FORM=whole` or `LOOP_FORM=two-run` in the environment overrides a corner's form.

Two faults are planted as patches on a copy of the project. `tests/faults/logic_entry_count.patch` stops the standby-entry count from restarting at a later rise of lock, which the logic bench must catch. `tests/faults/filter_c1_unit.patch` enters the filter's C1 in femtofarads, which must fail the phase-margin row of the model bench.

## 7. CPU time

The CI run of 1472613 took 30.2 minutes for `make test` on 8 cores, and its processes used 137.3 CPU-minutes, as `time` gave them. signoff runs every bench at every corner as its own job, up to one job a core, and the two faults after them, which took 5.9 minutes. The table gives each job's elapsed time, read from the times of its run folder, and the loop bench's own CPU time. Each ngspice run is single-threaded. The vco bench runs two at a time and the model bench three.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 10.4 min (two-run, 8.1 CPU-min) | 9.8 min (two-run, 8.7 CPU-min) | 15.9 min (whole, closed loop 12.9, 15.7 CPU-min) |
| model | 8.4 min | 8.2 min | 8.9 min |
| vco | 7.4 min | 7.8 min | 9.2 min |
| divider | 2.6 min | 2.5 min | 2.7 min |
| glitch | 2.4 min | 2.4 min | 2.3 min |
| preset | 0.1 min | 0.1 min | 0.1 min |
| logic (no corners) | 0.5 min | | |
| faults, a model rerun at every corner and a logic rerun | 5.9 min for both | | |

The run is within the budget of 40 minutes and 200 CPU-minutes, but the machine's speed moves that margin a long way. The CI run of cb85c6e an hour earlier, with the same benches except four vco simulators at once, took 49.5 minutes and about 232 CPU-minutes by the kernel's counters. In it the same ff closed-loop deck ran 23.3 minutes against 12.9 here, nearly alone on the machine both times, and the same deck alone between the two runs took 17.2. The ff loop sets the length. Its job starts only once a vco or model job ends, 7.4 minutes in here, its closed loop runs whole because it stays under 30 minutes, and the faults start only after it. The model bench and the fault that reruns it at every corner take about 50 CPU-minutes together here. Four vco simulators at once made the vco jobs longer in the run of cb85c6e (10.7 to 15.0 minutes against 9.3 to 12.7 in the run of dc60185), so the ff loop started later, and the vco bench is back to two. The model bench's third simulator shortened the faults, which run on an idle machine.

## 8. Records

`doc/design_review.rst` holds the reviews of the plan and of the first loop, and how each finding is covered. `doc/failures.rst` holds a note on each design failure met, with its cause and fix. What is not yet built or met is listed in `signoff/pending`, which `make test` prints.

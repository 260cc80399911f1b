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

Every analog block is a leaf xschem schematic in `xschem/cells/` with the reason for each size beside its devices. Every transistor carries junction areas and perimeters from its fins, through the device symbols, and the netlister refuses one without them. A fin takes the 27 nm fin pitch times a source or drain 25 nm long (ASAP7 design rule manual, rules FIN.S.1, GATE.ACTIVE.EX.2 and GATE.ACTIVE.S.4), and the perimeter leaves out the gate edge. The ASAP7 cards give no junction coefficients, so BSIM-CMG's own defaults apply, the same at every corner. An off drain then holds 13.8 aF a fin of junction at 0 V and 11.6 aF at 0.7 V of reverse bias, about twice its overlap (`tests/cases/junction_ac.sp`, run at every corner by `tests/test_junction.py`). The levels above them are hand-written SPICE in `spice/`: the ring (`ring.sp`), the divider (`divider.sp`) and the analog top (`ermis_analog.sp`). Blocks written for loop studies only are kept in `behavioural/`, and no met row uses them. The logic is SystemVerilog in `rtl/` (section 3), and the phase-domain model is Python in `ermis/` (section 4).

## 2. Results

Every figure below comes from one whole `signoff run` of `signoff/ermis.toml` through `.ci/run` in a clean clone of commit 57c9506, started at 06:20 UTC on 23 December 2026 on 8 cores, with HOME empty, under `/usr/bin/time -v`. It ended SIGNOFF FAIL with spec 32 of 36. The four rows of the hold bench at ff and 125 °C (wake_drift, wake_release, wake_pfd_start and wake_correction) gave no value there, because the bench stopped when the ring was still drifting in the lock state before entry (failure note 33.7). Every other row was met at every corner, the lock check passed, and the four planted faults were caught in 363 s. At tt and ss at 125 °C the hold bench gave wake errors of +0.0568% and +0.0598% (the worse end), standby power of 6.55 and 4.94 uW, and the wake rows met (10 cycles, 4.026 and 4.033 ns, correction of the right sign). The run took 58.9 minutes and 323 CPU-minutes, over the budget of 200 (`ci_time` in `signoff/pending`). After it, the hold harness was given eight reference cycles of lock before entry in place of four, and the hold bench was run again at 125 °C at each corner with `signoff sim signoff/ermis.toml hold --corner C --at temp=125` on 49c0fdd (transistors with the logic through d_cosim). Every wake row was met there, with wake_drift at +0.0722%, +0.0727% and +0.1297% at tt, ss and ff against ±0.3%, and section 8 of the datasheet gives those runs. Later commits change the hold harness's lock length (below), the documents, the generated tables, the plots, the failure notes and `signoff/pending`. A figure marked transistors comes from the leaf schematics, with junction areas on every device, ideal R and C and cwire on every net. A figure marked model comes from the phase-domain model with every parameter fitted to block simulations at that corner. The datasheet (`doc/datasheet.rst`) gives the same tables with the margins, and also power by block, jitter by source, standby and wake, supply pushing, the crossings, the doubled wire loads and the CPU time of the run.

<!-- begin results written by python -m ermis.datasheet -->

The table gives each row of the limits file at each corner.

| Row | Limit | tt | ss | ff | Least margin | Source | Status |
|---|---|---|---|---|---|---|---|
| range_low | at most 4 GHz | 1.651 | 1.044 | 2.926 | 1.074 GHz (26.8%) at ff | transistors | met |
| range_high | at least 7 GHz | 12.81 | 8.664 | 19.2 | 1.664 GHz (23.8%) at ss | transistors | met |
| band_overlap | at least 3 % | 45.46 | 34.2 | 50.45 | 31.2 % (1039.9%) at ss | transistors | met |
| loop_bw_low | at least 5 MHz | 8.641 | 5.687 | 12.82 | 0.6874 MHz (13.7%) at ss | model, fitted to transistor block runs | met |
| loop_bw_high | at most 15 MHz | 9.706 | 6.634 | 13.9 | 1.099 MHz (7.3%) at ff | model, fitted to transistor block runs | met |
| phase_margin | at least 55 deg | 63.36 | 65.17 | 60.79 | 5.794 deg (10.5%) at ff | model, fitted to transistor block runs | met |
| relock | at most 1000 ns | 156 | 252 | 68 | 748 ns (74.8%) at ss | model around the RTL in Icarus | met |
| cold_start | at most 5 us | 2.096 | 2.356 | 1.992 | 2.644 us (52.9%) at ss | model around the RTL in Icarus | met |
| jitter | at most 5 ps | 2.447 | 3.218 | 1.821 | 1.782 ps (35.6%) at ss | model estimate from simulated sensitivities and device noise | met |
| jitter_stretch | at most 4.5 ps | 2.447 | 3.218 | 1.821 | 1.282 ps (28.5%) at ss | model estimate from simulated sensitivities and device noise | met, stretch |
| wake_drift (at 125 C) | -0.3 to 0.3 % | not in this run | not in this run | not in this run | not in this run | transistors | not measured |
| standby_power | at most 50 uW | not in this run |  |  | not in this run | transistors | not measured, stretch |
| runt_free | at most 0 | 0 | 0 | 0 | 0 at tt | transistors | met |
| lock_typical | at most 10 ps | 0.1332 |  |  | 9.867 ps (98.7%) at tt | transistors, settling run (tt) | met |
| lock_corners | at most 10 ps | 0.1332 | 0.3428 | 0.1717 | 9.657 ps (96.6%) at ss | transistors, settling run (tt, ss), whole loop (ff) | met |
| ref_spur | at most -35 dBc | -68.86 | -73.97 | -64.17 | 29.17 dBc (83.4%) at ff | transistors, settling run (tt, ss), whole loop (ff) | met |
| power | at most 10 mW | 2.208 |  |  | 7.792 mW (77.9%) at tt | transistors, run B (tt) | met |
| model_agreement | at most 20 % | 8.964 | 9.786 | 9.145 | 10.21 % (51.1%) at ss | transistors, settling run (tt, ss), whole loop (ff) | met |
| divide_ratio | at most 0 | 0 | 0 | 0 | 0 at tt | transistors | met |
| mismatch_offset | at most 10 ps | 9.259 |  |  | 0.741 ps (7.4%) at tt | transistors | met |
| logic_bench | at most 0 | 0 |  |  | 0 at tt | RTL in Icarus | met |
| logic_reset | at most 0 | 0 |  |  | 0 at tt | RTL in Icarus | met |
| flow_routing | at most 0 | 0 |  |  | 0 at tt | routed netlist | met |
| flow_setup | at least 0 ps | 232.3 |  |  | 232.3 ps at tt | routed netlist | met |
| flow_hold | at least 0 ps | 19.86 |  |  | 19.86 ps at tt | routed netlist | met |

The project's own rows are listed below.

| Row | Limit | tt | ss | ff | Least margin | Source | Status |
|---|---|---|---|---|---|---|---|
| coarse_zero | -2 to 2 ps | 1.457 | 1.705 | 0.9704 | 0.295 ps (14.8%) at ss | model, fitted to transistor block runs | met |
| loopgain_bw_low | at least 5 MHz | 8.744 | 5.824 | 12.82 | 0.824 MHz (16.5%) at ss | model, fitted to transistor block runs | met |
| loopgain_bw_high | at most 15 MHz | 9.762 | 6.602 | 13.91 | 1.09 MHz (7.3%) at ff | model, fitted to transistor block runs | met |
| loopgain_margin | at least 55 deg | 63.37 | 65.2 | 60.79 | 5.792 deg (10.5%) at ff | model, fitted to transistor block runs | met |
| loopgain_relock | at most 1000 ns | 156 | 248 | 68 | 752 ns (75.2%) at ss | model around the RTL in Icarus | met |
| model_settling | -20 to 20 % | -3.802 | -2.998 | -2.26 | 16.2 % (81.0%) at tt | transistors, settling run (tt, ss), whole loop (ff) | met |
| loop_correction | at least 1 | 1 | 1 | 1 | 0 (0.0%) at tt | transistors, settling run (tt, ss), whole loop (ff) | met |
| preset_settle | at most 200 ns | 112.3 | 167.6 | 69.92 | 32.39 ns (16.2%) at ss | transistors | met |
| servo_tracking | at least 0.5 | 0.8887 | 0.6717 | 0.9106 | 0.1717 (34.3%) at ss | transistors | met |
| follower_tracking | at least 0.5 | 0.9339 | 0.7924 | 0.958 | 0.2924 (58.5%) at ss | transistors | met |
| wake_release (at 125 C) | at least 10 cycles | not in this run | not in this run | not in this run | not in this run | transistors | not measured |
| wake_pfd_start (at 125 C) | 4 to 4.15 ns | not in this run | not in this run | not in this run | not in this run | transistors | not measured |
| wake_correction (at 125 C) | at least 1 | not in this run | not in this run | not in this run | not in this run | transistors | not measured |

<!-- end of results written by python -m ermis.datasheet -->

The closed loop runs whole on transistors at ff, at N = 28 from the trimmed preset, for 270 ns, with the control logic through d_cosim, and at tt and ss it takes the two-run form (section 6), because there the whole run would need over 30 minutes. The hold bench runs entry, 10 us of standby at 125 °C and the wake at both ends of vcoarse's locked range, with the standby in parts (section 6). The flow bench routes the control logic on asap7 and times it at the slow and fast corners with a 5% derate.

The crossings of the operating ranges and the doubled wire loads were run on the circuits before the mends of design review findings X1 to X4 (`doc/crossings.rst`, `doc/wire_loads.rst`). The benches that showed misses there were run again on the final circuits, and the datasheet's section 7 gives those runs. What stays unmet is listed in `signoff/pending`.

## 3. Logic

The logic is synthesisable SystemVerilog in `rtl/`, one module a file, with the top `ermis_ctrl` clocked by the buffered reference. It holds the start-up sequencer, the binary band search, lock and loss-of-lock detection, standby control and the registers. Reset is asserted at once and released through a two-flop synchroniser in each clock domain (`rtl/ermis_reset_sync.sv`), so register writes in the first two reference cycles after release are lost. `rtl/ermis_ctrl_cosim.sv` wraps the top with one input vector and one 29-bit output vector for ngspice's d_cosim. It runs inside the transistor loop in the loop bench, where the lock flag comes from the logic's own count of slip-free cycles, and in the hold bench's wake.

The registers are listed below. Each is eight bits wide.

| Address | Name | Reset value | Contents |
|---|---|---|---|
| 0 | RATIO | 28 | N. A write outside 16 to 28 is ignored and sets ERR. An accepted write outside standby entry and standby restarts the band search and clears cal_fail. |
| 1 | CTRL | 0x01 | Bit 0 run enable, bit 1 forced band enable |
| 2 | BAND | 16 | The band in use (read), or the forced band (write) |
| 3 | HOLD | 70 | The longest valid standby, in units of 256 reference cycles (1.024 us) |
| 4 | STATUS | | {state[3:0], WAKE_FAIL, ERR, cal_fail, lock}, read only; a write clears ERR and WAKE_FAIL |
| 5 | LOSS | 0 | {6'b0, REF_LOSS, REF_LOST}. REF_LOST is live, and REF_LOSS is set once a loss has been seen and cleared by a write to this address |

Writes to addresses 6 and 7 are ignored. HOLD resets to 70 (71.7 us). The worst standby droop at 125 °C is 0.0276% of the frequency in 10 us, at ff (model bench on e10d6c1), and 0.1% is kept for the ring's own wake error, so a wake at the limit stays within 0.1 + 0.0276 × 7.17 = 0.298%, inside the 0.3% of the wake row. The sequence runs 50 reference cycles of bias, five search steps of 10 cycles of wait and a 64-cycle count, then pull-in with both pumps on. The `gear` output is high from the opening of the presets until lock rises, and sets the coarse pump to three times its current through the bias block (2.6 to 2.9 times at the pump). lock rises after 32 cycles in a row without slip, counted from the first cycle in which the PFD has data, and falls three cycles after a second slip within 16 cycles. The search runs again only after a RATIO write, a standby request, a run disable, a reset or a loss of the reference, so the system writes RATIO when lock stays low. cal_fail rises when pull-in has not locked after 1000 cycles. Standby entry waits 4096 cycles after the latest rise of lock, closes the output gate, stops the pumps two cycles later, then holds the divider and stops the ring, and last turns the bias off. A request while not locked is taken at once. On wake the divider and the PFD are released on one reference edge exactly 10 cycles after the ring restarts. A wake is valid when N equals the ratio it locked at, the loop was locked at entry and standby lasted no longer than HOLD allows. A RATIO write accepted during the wake, or on the edge that began it, makes the wake invalid. A valid wake keeps the gear low and never reruns the search, and if it has not relocked within 500 cycles it sets WAKE_FAIL and keeps its band. Any other wake reruns the search.

A monitor clocked by the divider (`rtl/ermis_ref_monitor.sv`) watches the reference while the PFD is enabled. It samples a three-bit Gray count of reference edges through two flip-flops, and after three divider periods without a new count it raises ref_lost, which drops lock and tri-states both pumps, so vcoarse holds on its capacitor and vfine returns to vmid through its divider. The ring and the output gate keep running. ref_lost is read in LOSS and reaches the controller's port `ref_lost`, and STATUS shows state 7 (LOST). When the reference returns, the divider is held and then released with the PFD on one reference edge, as on a wake. A loss met in lock and shorter than HOLD allows keeps its band and pulls in with the gear high until lock rises, because the five periods before the pumps stop leave vcoarse about 8 mV low. Any other loss reruns the search.

A reset while the clock runs drops out_en and ring_en together. The output gate is clocked by the ring, so it cannot close once the ring has stopped: clk_out stops high within a ring period and rests there, and when the search restarts the ring it gives one more whole pulse before the gate closes. Standby and run disable close the gate on whole pulses first.

## 4. Model

`ermis/model.py` is the phase-domain model of the fine loop with the coarse path in parallel. Its open-loop gain gives the bandwidth and phase margin of every ratio at its own band and vcoarse, in lock and with the coarse pump in its pull-in gear. A time-step model with one step a reference cycle gives the step response, relock and cold start. Its plant carries both gears of the coarse pump at their measured currents and mismatch, and it closes the loop around the logic's own RTL in cocotb on Icarus (`ermis/sequence.py`), so the sequence timing and the gear in those figures are the RTL's. `ermis/noise.py` gives the noise of each block. The ring's impulse sensitivity function comes from 30 charge kicks in one transient, read through a periodic spline, with a double kick that must shift the phase twice as far within 5%, and the device noise from .noise at the cycle's bias points. The pumps, the fine node, the reference buffer and the divider come from .noise, and each pump's noise is shaped through its own path to the output, on a grid of 200 points a decade. Every parameter comes from block simulations that the model bench makes at the same corner (`ermis/blocks.py`).

## 5. Use

The project needs these tools on the machine: `signoff` (the project's sign-off command, installed and tested separately), ngspice 45 with the BSIM-CMG OSDI plug-in, xschem, Icarus Verilog, Yosys with its built-in `read_slang`, OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME` and its asap7 platform, tclsh, GNU make and Python 3 with `venv`. `.ci/run` installs tclsh and the venv module from the distribution where they are missing. The ASAP7 kit is read from `$PDK_ROOT`. The venv takes NumPy, SciPy, Matplotlib, pytest and cocotb from PyPI at pinned versions. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off, and `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Two commands set everything up on a fresh machine, and four more run sweeps and long runs outside CI. They are listed below. The long runs are benches of `benches/long_runs.toml`, which takes the corners and cells of `signoff/ermis.toml` and which no row reads.

| Command | What it does |
|---|---|
| `make` | Makes the venv in `build/venv`, netlists the schematics, runs the vco, model and loop benches at tt, and draws the tuning curves, the lock transient and the phase noise into `plots/`. |
| `make crossings` | Runs the vco, divider, glitch, preset and mismatch benches once at each crossing of the operating ranges (ss at -40 °C, ff at 0.665 V and 125 °C, ss with R and C 20% low, ff with R and C 20% high), four side by side, and writes `doc/crossings.rst` against the CI corners' figures in `NORMAL` (by default the last `make signoff` in this tree). |
| `make wire-loads` | Runs every bench at every corner with cwire doubled to 0.30 fF and writes `doc/wire_loads.rst` the same way. |
| `make ref-loss` | Runs the whole transistor loop at tt (`REF_LOSS_CORNER`) with the logic through d_cosim, stops the reference for 200 ns once locked, and prints when the pumps stopped, how far vcoarse moved and when lock returned (about 90 CPU-minutes). |
| `make flow` | Takes `rtl/` through OpenROAD-flow-scripts on asap7 with `flow/ermis_flow.tcl`, prints the flow bench's figures, and draws the routed block into `plots/routed_logic.png`. |
| `make datasheet DATASHEET_SOURCE="..."` | Writes the result tables of `doc/datasheet.rst` (`doc/datasheet_results.rst`) and of this README from the last whole sign-off run in `build/signoff/ermis`, with `DATASHEET_TIME` naming the file that `/usr/bin/time` wrote for it. |
| `make bandmap` | Runs every band at vcoarse 0.20 V, vcmid and 0.50 V at tt (`BANDMAP_CORNER`) against the model bench's fitted band map. |
| `make test` | Builds from source, runs the unit tests of the measurement code and the model, runs `signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending`. CI runs this target through `.ci/run`. |

While designing, one bench at one corner runs with `signoff sim signoff/ermis.toml BENCH --corner tt`.

## 6. Benches

Every bench is a plain ngspice deck, or a Python command that writes decks around the corner's header and the leaf-cell netlists that signoff supplies. The decks of the loop and model benches are templates under `benches/` that the command fills with the corner and its parameters, and a filled copy in the run folder runs by hand as it stands.

| Bench | Circuit and run | Figures |
|---|---|---|
| vco | The ring driving the divider's input cell, its first TSPC cell and the output buffer into 20 fF. Every band at vcoarse 0.20 and 0.50 V, in scans of two to four bands a run, and the fine gain at vmid ± 0.05 V on bands 0 and 31 at 0.35 and 0.50 V. A point is read only once its period drifts less than 0.01% over its window. | f_low_ghz, f_high_ghz, overlap_min_pct, step_max_pct, span_min_pct, kappa_min_per_v, kappa_max_per_v, kc_share_per_v, and push_pct_per_v, the supply pushing at the 7.0 GHz lock point for a 5% supply drop |
| model | Every block at the corner: the ring's band map, fitted through the bank's law to eight bands at vcmid and to bands 0 and 31 and the cold start's bands at both coarse ends, with the ring itself run wherever the map puts a deciding band within 1% of a target, and three ring runs at the lock point of each N, the pumps' currents and zero-charge points from a skew sweep of the PFD and pumps, the PFD's overlap and slip window, the divider and reference-buffer delays, the filter's values from its impedance, standby leakage at 125 °C, and the noise of every block. Then the model: bandwidth and margin over N = 16 to 28, cold start and relock around the RTL, and jitter by source at 7.0 GHz. | bw_min_mhz, bw_max_mhz, pm_min_deg, coldstart_us, relock_ns, jitter_ps and jitter by source, coarse_zero_ps and the fitted values |
| loopgain | The pumps, filter, leakage, divider and PFD at the corner, the logic's band search run on the ring for N = 16 and 28, and three ring runs at each of those lock points for the fine and coarse gains. Then bandwidth, margin in lock and in the pull-in gear, and relock around the RTL at N = 28, from those values alone. The C1 fault reruns this bench | bw_min_mhz, bw_max_mhz, pm_min_deg, pm_gear_deg, relock_ns |
| loop | The band by the search rule and vcoarse for 7.0 GHz from one sweep of the ring, trimmed in open-loop runs of the whole analog top, then the closed loop at N = 28 from that preset with a 100 ps phase error, then a frequency step (the settling run's form with its ring 0.2% fast, from zero phase error, 30.5 reference cycles at tt and ff and 40.5 at ss at a 3 ps maximum step, run again at 40.5 when a peak or the largest model difference lies within 10 cycles of the end), and the model on both steps. The control logic runs in the closed loop through d_cosim with the band forced through its own registers. A reference edge takes it into pull-in, which releases the divider and enables the PFD and pumps a whole reference period before the first compared pair, as the logic's own sequence does, at a ring phase placed from the trim run that aims the first error at 100 ps. Its lock flag must rise from its own count of slip-free cycles. At ff the closed loop is the whole analog top on transistors (270 ns, 3 ps maximum step). At tt and ss it takes the two-run form described below. | phase_error_ps, phase_drift_ps, spur_dbc, power_mw, model_error_pct (the worse of model_error_phase_pct and model_error_frequency_pct), settle_diff_pct, lock_cycle (the reference cycle at which the logic's lock flag rose), first_error_ps, first_correction_mv and correction_agrees (the first fine correction takes the sign of the first phase error), and at tt and ss count_errors_b, start_error_b_ps and end_error_b_ps |
| divider | Divider at every N from 16 to 28 in two transients (16 to 21 and 22 to 28), each ratio applied mid-period with its input 10% above N × 250 MHz, one output period counted per ratio after the period of the change, driving the PFD held as during the band search. At N = 16 and 28 the input is also stepped from 0.9 times the target up to 1.05 times the ring's band 0 at vcmid, the fastest frequency that the band search can present, with every input cycle counted on the input's phase | count_errors, search_ghz (band 0 at vcmid) and the highest frequency held at each end |
| glitch | Ring and outbuf, the enable swept in 1 ps steps over ±20 ps of a clock edge, both ways, each enable edge held two clock cycles, in one transient. A second transient takes the logic's standby entry and exit as the RTL gives them in Icarus: the gate closes, the ring stops and restarts, and the gate reopens. The wait from the ring's restart to the reopening is cut from the logic's 44 reference cycles to 4 to save time. A runt is a pulse narrower than 0.8 of the half period or short of 10% or 90% of the supply | runt_pulses (both transients), narrowest_pulse_ratio, standby_entries, standby_exits |
| hold | At each end of vcoarse's locked range: the whole analog top on transistors with the logic through d_cosim from lock through the logic's own entry, 10 us of static standby at 125 °C on the analog top from the held nodes with the controls at their standby levels, eight reference cycles of that standby with real edges, whose change of each held node per cycle is scaled to 10 us and added, and the wake of the top with the logic from the held nodes after the standby. It runs at each corner at 125 °C, and at tt at its own temperature for standby power alone | wake_error_pct (the worse end, the ring's frequency read before the release against its frequency before entry), each end's frequencies, droops and errors, standby_uw, release_cycles, pfd_start_ns, first_error_ps, first_correction_mv, correction_agrees |
| preset | Bias, pumps and filter from power-up with the coarse node at 0 V and preset high, then the coarse pump's current and up/down mismatch with the gear low and high, then a DC sweep of the coarse node from 0.10 to 0.60 V with the switches open, read from 0.15 to 0.55 V | settle_ns, icp_c_ua, icp_c_geared_ua, gear_ratio and the two gears' mismatch, servo_slope_min and follower_slope_min (the least slope with which the replica servo and the dump follower follow the coarse node), their worst errors, and the pump's up/down ratio and droop in both gears |
| mismatch | PFD, both pumps and bias over ten fixed seeds with delvtrand on every device, sigma(Vt) = 25 mV / sqrt(nfin · L / 21 nm), the coarse pump's charge over one cycle read at skews of -10, 0 and +10 ps at vcoarse 0.20, 0.35 and 0.50 V. The static offset of each seed is the skew of zero net charge on the coarse node, and a one-device check must see a 25 mV step move its threshold by 25 mV | offset_ps (worst seed), offset_mean_ps, offset_sigma_ps, and each seed |
| flow | `flow/ermis_flow.tcl` takes `rtl/` (all but the d_cosim wrapper) through OpenROAD-flow-scripts on asap7 with `flow/config.mk` and `flow/constraint.sdc`: synthesis at the slow corner with `read_slang`, floorplan, placement, clock tree, hold and setup repair at the slow and fast corners, and routing, in the run folder, on two threads. The SDC is in ps, with ref_clk at 4000 ps, div_clk at 900 ps (the fastest divider output that the band search can give, band 0 at ff over 16) in its own asynchronous group, and a 5% derate. The routed block is then timed again in two OpenSTA sessions, one corner's Liberty each, with the routed parasitics | violations (routing DRC, antenna nets, and slew, capacitance and fanout), setup_slack_ps and hold_slack_ps (the worst of the slow and fast corners), each corner's slack, cells and area |
| logic | Yosys reads the RTL, a reset test in Icarus, and the cocotb bench of 24 cases around the model's plant, three of them with the reference stopped | failures, unknown_outputs |

`phase_error_ps` is the largest phase error at the PFD over the last 20 reference cycles, and the loop bench fails when the error still moves by more than 1 ps over those cycles. `spur_dbc` comes from the ripple of vfine at 250 MHz in the last 100 ns and the fine gain fitted at the chosen band and vcoarse, by narrowband FM. `power_mw` is the mean supply power of the whole analog IP over the last 100 ns, with clk_out driving 20 fF, and leaves out the logic. `settle_diff_pct` is the model's time to settle within 10 ps less the transistors', as a share of the transistors'. The agreement figures are the largest difference between the model and the transistor record over the step, as a share of the largest transistor error. `coarse_zero_ps` is the worst of the coarse pump's zero-charge points at vcoarse 0.20, 0.35 and 0.50 V. `settle_ns` is the time for vcoarse to come within 20 mV of vcmid, and the bench fails when it ends farther away.

At tt and ss the whole transistor loop needs over 30 minutes of one thread, because it must run 420 and 500 ns there, so two runs serve in its place. Run A, the settling run, has the reference buffer, PFD, pumps, filter, bias and the ring's tuning-bias cell on transistors, wired as in the analog top. Its ring is fitted at the corner from the ring sweep and the trim run, linear in vfine and quadratic in vcoarse about the preset. Its divider changes state every 14 ring cycles, late by the divider cells' delay, and drives the PFD through the div_buf cell. It starts from the same preset as the whole run and in the same way, with a first error of 90 to 165 ps across the corners, because the divider's delay sets it (failure note 26.2), and runs 420 ns at tt at a 3 ps maximum step and 500 ns at ss at 5 ps, at least eight cycles past the point where the error first holds within 1 ps over 20 cycles. The model's steps start from vcoarse and vfine as the record reads them a quarter cycle before its first compared edge, and the fitted ring is anchored at the vcoarse that the trim run read. Run B runs ten reference cycles of the whole transistor top from run A's final state, with the reference 15 ps ahead of the divider. It fails if any divider period holds other than 28 ring periods, if vfine does not rise, or if the error does not shrink. There `phase_error_ps`, `phase_drift_ps`, `spur_dbc`, `model_error_pct` and `settle_diff_pct` come from run A, and `count_errors_b`, `start_error_b_ps`, `end_error_b_ps` and `power_mw` from run B. `make loop-whole CORNER=tt` (or ss) runs the whole transistor loop outside CI, and `LOOP_FORM=whole` or `LOOP_FORM=two-run` in the environment overrides a corner's form.

Four faults are planted as patches on a copy of the project. `tests/faults/logic_entry_count.patch` stops the standby-entry count from restarting at a later rise of lock, which the logic bench must catch. `tests/faults/filter_c1_unit.patch` enters the filter's C1 in femtofarads, which must fail the loopgain_margin row of the loopgain bench. `tests/faults/coarse_preset_fins.patch` shrinks the coarse pump's preset transmission gate from 24 to 4 fins, which must fail the preset_settle row of the preset bench. `tests/faults/flow_div_period_ns.patch` writes div_clk's period in nanoseconds (0.9) in the SDC, which is in picoseconds, and the flow bench's flow_setup row must fail.

## 7. CPU time

The CI run of 57c9506 took 58.9 minutes of wall time for `.ci/run` on 8 cores, and its processes used 323 CPU-minutes (19 252 s user and 125 s system) as `/usr/bin/time -v` gave them. That is over the budget of 200 CPU-minutes. The host ran nothing else of the project until the planted faults, beside whose last minutes three hold runs of section 8 of the datasheet were started. The datasheet's section 12 gives the CPU time that each bench printed of itself and its simulators at each corner. The benches' own CPU grew against the run of 7b52227 (163.7 CPU-minutes) by the flow bench and its fault, by the hold bench in parts, and by the model and vco benches, which took 19 to 21 and 13 to 14 CPU-minutes a corner against 14 and 8 to 11 before, with the machine's load up to 19 on 8 cores.

## 8. Records

`doc/design_review.rst` holds the reviews of the plan, of the first loop, of the model, the logic and the corners (findings M1 to M14, answered by the second cut), of the margins (findings P1 to P7), and of the crossings and doubled wire loads (findings X1 to X4), and how each finding is covered. `doc/failures.rst` holds a note on each design failure met, with its cause and fix. `doc/crossings.rst` is written by `make crossings`, and `doc/wire_loads.rst` by `make wire-loads`. `doc/datasheet.rst` is the datasheet, and its result tables (`doc/datasheet_results.rst`) and the results tables of this README are written by `make datasheet` from one whole sign-off run. What is not yet built or met is listed in `signoff/pending`, which `make test` prints.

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

Every figure below comes from one whole `signoff run` of `signoff/ermis.toml` through `.ci/run` in a clean clone of commit 58d9064, started at 22:56 UTC on 22 December 2026 on 8 cores, with HOME empty, under `/usr/bin/time`. It ended SIGNOFF OPEN with spec 32 of 36: every row that the benches of this release measure was met at every corner, the three planted faults were caught, and the four rows that stay open are those of `signoff/pending` (the wake drift and the logic's layout flow, which have no bench yet). Later commits change the documents, the generated tables and `signoff/pending`, and one measurement of the loop and hold benches was refactored with no change of result. The CI run of efbc6a8, made the same way after that change, gave the same figure for every row at every corner, but for range_low at ff (3.4754 against 3.4753 GHz), the same verdict and the three faults caught. A figure marked transistors comes from the leaf schematics, with junction areas on every device, ideal R and C and cwire on every net. A figure marked model comes from the phase-domain model with every parameter fitted to block simulations at that corner. A figure marked settling run comes from run A of the two-run form (section 6), with the reference buffer, PFD, pumps, filter and bias on transistors, the logic through d_cosim, and a ring and divider fitted at the corner, and power at tt and ss comes from run B, ten cycles of the whole transistor top in lock.

<!-- begin results written by python -m ermis.datasheet -->
<!-- end of results written by python -m ermis.datasheet -->

coarse_zero is the worst of the coarse pump's zero-charge points at vcoarse 0.20, 0.35 and 0.50 V, and the worst is at 0.20 V at every corner (at 0.35 V it is +0.55, +0.08 and +1.14 ps). Its margin to 2 ps is 0.05 to 0.17 ps, thin, and it grew from under 1 ps when the servo and follower took complementary input pairs (failure note 27.1). model_agreement is the worse of the phase step (5.6, 5.3 and 6.8% at tt, ss and ff) and the frequency step (9.4, 10.5 and 8.7%). In run B at tt and ss every one of the ten divider periods held 28 ring periods, and the error went from +13.3 to -6.4 ps at tt and from +14.7 to -1.9 ps at ss, with vfine rising.

The row for standby drift and the rows of the logic's layout flow have no bench yet and stand in `signoff/pending`, with the parts of the specification that are not yet built. The hold bench's wake runs at 125 °C at each corner, where wake_drift is read, and its three rows of the project's own hold there: the divider is released 10 reference cycles after the ring restarts, the PFD's first pulse comes 4.03, 4.03 and 4.02 ns after the release edge at tt, ss and ff (one reference period and the PFD's delay), and the first fine correction takes the sign of the first phase error (+164, +228 and +100 ps, with vfine moving +93, +83 and +94 mV).

In CI the closed loop runs whole on transistors at ff, at N = 28 from the trimmed preset, for 270 ns, with the control logic through d_cosim. A reference edge takes the logic into pull-in with the band forced through its registers, and the logic releases the divider and enables the PFD and pumps on that edge, a whole reference period before the first compared pair, as its own sequence does. The release is placed on the ring's phase from the trim run so that the first error is about 100 ps. At tt and ss the closed loop takes the two-run form, because there the whole run would need 420 and 500 ns and over 30 minutes. The first errors were 104, 113 and 91 ps at tt, ss and ff, the first fine corrections moved vfine by +57, +44 and +75 mV, with the error's sign, and the logic's lock flag rose at reference cycle 38, 38 and 37, counted by the logic itself from the first compared edge, and did not fall again. The ff whole loop took 15.8 CPU-minutes of closed loop.

The model bench ran once at each crossing of the operating ranges on e21ba69, whose circuits, benches and model equal those of the CI run, with the commands in the table. The table gives its figures. The cold start of each is the worst of four cases around the RTL (N = 16 and 28, each with the ring one band step and a count fast and slow of the band map after the search).

| Run | Bandwidth (MHz) | Margin in lock | Margin in pull-in gear | Cold start | Jitter (estimate) | coarse_zero |
|---|---|---|---|---|---|---|
| `signoff sim signoff/ermis.toml model --corner ss --at temp=-40` | 7.11 to 7.98 | 65.3° | 59.0° | 10.98 us, missed (cal_fail) | 2.88 ps | +1.91 ps |
| `... model --corner ff --at vdd=0.665 --at temp=125` | 6.98 to 7.77 | 61.3° | 50.9° | 2.10 us | 2.41 ps | +1.55 ps |
| `... model --corner ss --at rscale=0.8 --at cscale=0.8` | 4.99, missed, to 5.81 | 57.0° | 45.6° | 2.25 us | 3.34 ps | +1.28 ps |
| `... model --corner ff --at rscale=1.2 --at cscale=1.2` | 12.07 to 13.16 | 57.9° | 54.3° | 2.12 us | 1.90 ps | +2.57 ps, missed |

Three rows were missed there, none of them at a CI corner (failure notes 30.1 to 30.3). At ss and -40 °C the cold start at N = 28 ended its search on band 0 in the case where the ring runs one band step and a count (14.0%) fast of the map, and band 0 cannot come down that far, because its frequency falls only 9.4% from vcmid to vcoarse 0.2 V and is nearly flat below 0.25 V at that corner. cal_fail rose, and the lock flag came at 10.98 us. The three other cases there locked in 2.19 to 2.21 us. With R and C 20% low at ss the least bandwidth is 4.99 MHz, 0.2% short of 5 MHz, and the pull-in gear's margin falls to 45.6°. With R and C 20% high at ff the coarse pump's zero-charge point at vcoarse 0.20 V is +2.57 ps. All three stand in `signoff/pending`.

The shortest bench of each block ran once at each crossing through `make crossings` on dda40ce, whose circuits equal those of the CI run, and the glitch bench again at each crossing on edc6412 with the same command lines, after its standby testbench was given the ref_lost net. `doc/crossings.rst` gives every row there beside the CI corner, with its margin, and the table below gives the rows. Every block worked at every crossing. mismatch_offset, which the limits file holds at tt alone, was missed at ss and -40 °C and at ff with R and C 20% high. The complementary input pairs of the coarse pump's servo and follower brought those from 32.5 and 29.3 ps to 14.29 and 10.12 ps, and what is left comes from source-to-replica mismatch and from output and dump switches barely on at -40 °C (failure note 27.2). Both misses stand in `signoff/pending`.

| Crossing | range_low (GHz) | range_high (GHz) | band_overlap (%) | runt_free | divide_ratio | mismatch_offset (ps) | preset_settle (ns) | servo_tracking | follower_tracking |
|---|---|---|---|---|---|---|---|---|---|
| ss, -40 °C | 1.14 | 9.44 | 35.5 | 0 | 0 | 14.29, missed | 178.9 | 0.88 | 0.90 |
| ff, 0.665 V, 125 °C | 2.82 | 14.76 | 25.7 | 0 | 0 | 6.80 | 72.8 | 0.68 | 0.79 |
| ss, R and C 20% low | 1.71 | 9.90 | 23.4 | 0 | 0 | 7.47 | 87.9 | 0.58 | 0.71 |
| ff, R and C 20% high | 2.42 | 17.16 | 32.7 | 0 | 0 | 10.12, missed | 142.3 | 0.93 | 0.96 |

`make wire-loads` ran every bench that a row reads except the logic and loopgain benches at every corner with cwire doubled to 0.30 fF on every net, on e21ba69, whose circuits and benches equal those of the CI run. `doc/wire_loads.rst` gives every row with the normal and the doubled loads side by side, with the change, the margins and the command. The loop bench met every row with doubled loads at every corner. At ss, where the PFD had missed its first compared edge when the harness enabled it 44 ps ahead (failure note 24.3), the logic now enables it a reference period ahead, and the loop locked at cycle 40 with 1.32 ps after settling, -91.1 dBc of spur, 12.8% model agreement and -4.3% settling difference, with its first correction of the error's sign. Five figures missed with doubled loads. The divider at ss counted 28 at N = 27, with its input at 7.43 GHz, 10% above N × 250 MHz, and every other ratio and both sweeps were right. mismatch_offset at tt rose to 10.6 ps, and coarse_zero to +2.16, +2.02 and +2.23 ps at tt, ss and ff. These misses stand in `signoff/pending` under wire_loads. The table below gives the figures that moved most.

| Row or figure | Corner | Normal loads | Doubled loads |
|---|---|---|---|
| range_high (GHz) | ss | 8.69 | 8.07 |
| divide_ratio (count errors) | ss | 0 | 1, missed |
| mismatch_offset (ps) | tt | 9.21 | 10.6, missed |
| coarse_zero (ps) | tt, ss, ff | +1.95, +1.86, +1.83 | +2.16, +2.02, +2.23, missed |
| lock_corners (ps) | tt, ss, ff | 0.30, 0.81, 0.05 | 0.39, 1.32, 0.15 |
| model_agreement (%) | tt, ss, ff | 9.4, 10.5, 8.7 | 11.5, 12.8, 8.9 |
| relock (ns) | tt, ss, ff | 156, 276, 72 | 184, 296, 108 |
| jitter (ps, estimate) | tt, ss | 2.17, 3.28 | 2.26, 2.76 |
| PFD slip window (ps) | tt, ss, ff | 63.1, 73.5, 49.0 | 70.5, 77.2, 53.4 |

The slip window widens with the extra load, because its delay chain is built to slow with the reset loop that it times (failure note 13.8).

In the pull-in gear the least margin at the lock points is 57.6, 58.7 and 55.5 degrees at tt, ss and ff (model bench; the loopgain bench gives 57.7, 58.7 and 55.5). The coarse pump gives 2.85, 2.75 and 2.88 times its locked current in that gear, from a bias gear of three times, and its up/down mismatch there is -1.5, -3.6 and -0.8% at vcmid (preset bench). Over the whole coarse range from 0.15 to 0.55 V the preset bench reads the pump's up/down ratio at 0.99 to 1.00 at tt in lock, and in the pull-in gear at ss it falls to 0.65 at 0.55 V, where the up current runs short of headroom (failure note 27.1). The low gear's currents fall by at most 8.6% from their value at vcmid over that range at tt, ss and ff.

Random jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The ring's share comes from its impulse sensitivity function, taken from 30 charge kicks in one transient through a periodic spline, with the device noise from .noise at the cycle's bias points. The double kick moved the phase 0.987, 0.985 and 1.009 times twice as far as the single one at tt, ss and ff. The kicked runs step at 1 ps, about 143 steps a cycle at 7 GHz, fewer than the 200 a cycle that a jitter run should have, and a finer step has not been tried. The jitter by source at 7.0 GHz, integrated from 10 kHz to 125 MHz, is given in the next table.

| Source | tt | ss | ff |
|---|---|---|---|
| Ring (stages and starving bias) | 1.98 ps | 3.16 ps | 1.50 ps |
| Fine node (R1, divider, attenuator) | 0.84 ps | 0.83 ps | 0.77 ps |
| Fine pump | 0.28 ps | 0.28 ps | 0.25 ps |
| Coarse pump | 0.09 ps | 0.11 ps | 0.08 ps |
| Divider | 0.06 ps | 0.08 ps | 0.04 ps |
| Reference buffer and reference | 0.02 ps | 0.02 ps | 0.01 ps |
| Total | 2.17 ps | 3.28 ps | 1.71 ps |

The estimate at ss stays above the 2.5 ps that the second cut aimed at, because at band 0 near the bottom of the coarse range the ring holds less node charge than at tt (failure note 12.6).

The supply power at 7.0 GHz is given by block in the next table. The whole IP comes from run B at tt and ss and from the whole loop at ff, without the logic. The divider (N = 28) and the output buffer into 20 fF come from their own benches, the buffer at the glitch bench's clock of 7.09, 7.61 and 7.02 GHz. The ring, bias, pumps, PFD and reference buffer are the remainder.

| Block | tt | ss | ff |
|---|---|---|---|
| Whole analog IP | 2.50 mW | 1.55 mW | 3.63 mW |
| Divider | 0.034 mW | 0.030 mW | 0.041 mW |
| Output buffer | 0.115 mW | 0.120 mW | 0.116 mW |
| Ring, bias, pumps, PFD and reference buffer | 2.35 mW | 1.40 mW | 3.47 mW |

The vco bench also gives the plan's design figures. The largest band step is 9.4, 11.2 and 7.4% at tt, ss and ff, and the smallest coarse span 34.9, 30.6 and 35.6%, so every span is more than twice the largest step plus 3%. The fine gain share lies between 0.098 and 0.139 per volt at tt, 0.068 and 0.103 at ss, and 0.126 and 0.173 at ff. The supply pushing at the 7.0 GHz lock point is 263, 264 and 239% per volt at tt, ss and ff (7.030 to 6.382 GHz at tt for a 35 mV drop), so a supply step of a few millivolts moves the phase by tens of picoseconds. No row of the specification holds it, and a regulated ring supply is the first design change after the specification. The starving-bias variants tried against it cost a row or gained little (failure note 12.4).

The loop bench picked band 5 at tt, band 0 at ss and band 14 at ff for 7.0 GHz and trimmed vcoarse on the whole analog top.

![Tuning curves at tt](plots/tuning.png)

![Lock transient at tt, settling run and model](plots/lock.png)

![Phase noise by source at 7.0 GHz at tt, model estimate](plots/phase_noise.png)

The three plots are drawn by `ermis/plots.py` from the tables that the vco, loop and model benches wrote at tt in the same CI run of 58d9064, the lock transient from its settling run (transistors with the fitted ring and divider) beside the model.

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

Writes to addresses 6 and 7 are ignored. HOLD resets to 70 (71.7 us). The worst standby droop at 125 °C is 0.0276% of the frequency in 10 us, at ff (model bench on e10d6c1), and 0.1% is kept for the ring's own wake error, so a wake at the limit stays within 0.1 + 0.0276 × 7.17 = 0.298%, inside the 0.3% of the wake row. The sequence runs 50 reference cycles of bias, five search steps of 10 cycles of wait and a 64-cycle count, then pull-in with both pumps on. The `gear` output is high from the opening of the presets until lock rises, and sets the coarse pump to three times its current through the bias block (2.6 to 2.9 times at the pump). lock rises after 32 cycles in a row without slip, counted from the first cycle in which the PFD has data, and falls three cycles after a second slip within 16 cycles. cal_fail rises when pull-in has not locked after 1000 cycles. Standby entry waits 4096 cycles after the latest rise of lock, closes the output gate, stops the pumps two cycles later, then holds the divider and stops the ring, and last turns the bias off. A request while not locked is taken at once. On wake the divider and the PFD are released on one reference edge exactly 10 cycles after the ring restarts. A wake is valid when N equals the ratio it locked at, the loop was locked at entry and standby lasted no longer than HOLD allows. A RATIO write accepted during the wake, or on the edge that began it, makes the wake invalid. A valid wake keeps the gear low and never reruns the search, and if it has not relocked within 500 cycles it sets WAKE_FAIL and keeps its band. Any other wake reruns the search.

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
| loop | The band by the search rule and vcoarse for 7.0 GHz from one sweep of the ring, trimmed in open-loop runs of the whole analog top, then the closed loop at N = 28 from that preset with a 100 ps phase error, then a frequency step (the settling run's form with its ring 0.2% fast, from zero phase error, 40.5 reference cycles at a 3 ps maximum step), and the model on both steps. The control logic runs in the closed loop through d_cosim with the band forced through its own registers. A reference edge takes it into pull-in, which releases the divider and enables the PFD and pumps a whole reference period before the first compared pair, as the logic's own sequence does, at a ring phase placed from the trim run that aims the first error at 100 ps. Its lock flag must rise from its own count of slip-free cycles. At ff the closed loop is the whole analog top on transistors (270 ns, 3 ps maximum step). At tt and ss it takes the two-run form described below. | phase_error_ps, phase_drift_ps, spur_dbc, power_mw, model_error_pct (the worse of model_error_phase_pct and model_error_frequency_pct), settle_diff_pct, lock_cycle (the reference cycle at which the logic's lock flag rose), first_error_ps, first_correction_mv and correction_agrees (the first fine correction takes the sign of the first phase error), and at tt and ss count_errors_b, start_error_b_ps and end_error_b_ps |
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

The CI run of 58d9064 took 38.2 minutes of wall time for `.ci/run` on 8 cores, and its processes used 191.0 CPU-minutes, as `/usr/bin/time` gave them (11 404.2 s user and 56.4 s system), with no other job of the project running on the machine. That is within the budget of 200 CPU-minutes, with 9 minutes to spare, and within the 40 minutes of wall time that the run is aimed at, and `make test` itself took 2291 s. The CI run of efbc6a8, made the same way on the same machine two hours later with the same benches, took 34.3 minutes and 162.3 CPU-minutes (9686.9 s user and 49.4 s system), so the host's speed moves the figure by about 15%. signoff runs every bench at every corner as its own job, up to one job a core, and the three faults after them. The table gives the CPU time that each bench printed of itself and its simulators (bench_cpu_s). Each ngspice run is single-threaded, and no run is shared between benches or read back from an earlier run.

| Bench | tt | ss | ff | In all |
|---|---|---|---|---|
| loop | 18.9 min (two-run) | 16.0 min (two-run) | 23.0 min (whole, closed loop 15.8) | 57.9 min |
| model | 13.5 min | 14.1 min | 15.1 min | 42.7 min |
| vco | 8.2 min | 8.4 min | 10.9 min | 27.5 min |
| hold (wake rows at 125 °C, and tt for standby_power) | 4.1 min at 125 °C, 4.0 min | 4.2 min | 4.0 min | 16.3 min |
| divider | 5.0 min | 4.7 min | 5.0 min | 14.7 min |
| loopgain | 3.1 min | 3.4 min | 3.2 min | 9.8 min |
| glitch | 1.5 min | 1.3 min | 1.7 min | 4.5 min |
| mismatch | 4.5 min | | | 4.5 min |
| preset | 0.1 min | 0.1 min | 0.1 min | 0.3 min |
| faults: filter_c1_unit (the loopgain bench at every corner) | 2.5 min | 3.4 min | 2.8 min | 8.7 min |
| faults: coarse_preset_fins (the preset bench at every corner) and logic_entry_count (the logic bench) | | | | 0.3 min printed by the preset bench; 146 s of wall time for all three faults |

The logic bench, the unit tests, the venv and the netlists make up the rest. The C1 fault's rerun is aimed at the loopgain bench, which measures the pumps, filter, divider and PFD and the ring's gains at the lock points of N = 16 and 28 itself, and takes under 10 CPU-minutes at the three corners. The loop bench with the logic in its closed loops and the model and vco benches' ring scans take the largest shares. The hold bench still runs at tt's own temperature for standby_power, which it does not yet print.

## 8. Records

`doc/design_review.rst` holds the reviews of the plan, of the first loop, of the model, the logic and the corners (findings M1 to M14, answered by the second cut), of the margins (findings P1 to P7), and of the crossings and doubled wire loads (findings X1 to X4), and how each finding is covered. `doc/failures.rst` holds a note on each design failure met, with its cause and fix. `doc/crossings.rst` is written by `make crossings`, and `doc/wire_loads.rst` by `make wire-loads`. `doc/datasheet.rst` is the datasheet, and its result tables (`doc/datasheet_results.rst`) and the results tables of this README are written by `make datasheet` from one whole sign-off run. What is not yet built or met is listed in `signoff/pending`, which `make test` prints.

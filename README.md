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
 bias: ibias_f, ibias_c, vmid, vcmid
```

Every analog block is a leaf xschem schematic in `xschem/cells/` with the reason for each size beside its devices. The levels above them are hand-written SPICE in `spice/`: the ring (`ring.sp`), the divider (`divider.sp`) and the analog top (`ermis_analog.sp`). Blocks written for loop studies only are kept in `behavioural/`, and no met row uses them.

## 2. Results

Except where said, every figure below comes from one whole `signoff run` of `signoff/ermis.toml` through `.ci/run` in a clean clone of commit 5646f01, and every one is from transistors (leaf schematics with ideal R and C and cwire on every net). No figure comes from a behavioural block. Rows of the limits file that are not yet built, such as the model's, the logic's and the hold bench's, stand in `signoff/pending`.

The table gives each row that the benches of this release measure, at each corner.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| range_low (GHz) | at most 4.0 | 1.93 | 1.18 | 3.46 | vco | met |
| range_high (GHz) | at least 7.0 | 11.18 | 7.60 | 16.70 | vco | met |
| band_overlap (%) | at least 3 | 34.6 | 26.4 | 39.0 | vco | met |
| divide_ratio (count errors) | 0 | 0 | 0 | 0 | divider | met |
| runt_free (runt pulses) | 0 | 0 | 0 | 0 | glitch | met |
| lock_typical (ps) | at most 10 | 7.19 | | | loop | met |
| lock_corners (ps) | at most 10 | 7.19 | 18.25 | 3.78 | loop | missed at ss, pending |
| ref_spur (dBc) | at most -35 | -54.2 | -52.4 | -55.5 | loop | met |
| power (mW) | at most 10 | 0.48 | | | loop | met |
| preset_settle (ns), own row | at most 200 | 112 | 168 | 70 | preset | met (from `signoff sim`, see below) |

The oscillator bench also gives the plan's design figures. The largest band step is 9.1, 10.3 and 8.7% at tt, ss and ff, and the smallest coarse span 37.6, 32.6 and 38.9%, so every span is more than twice the largest step plus 3%. The fine gain share lies between 0.094 and 0.122 per volt at tt, 0.081 and 0.103 at ss, and 0.097 and 0.125 at ff, over bands 0, 15 and 31 at vcoarse 0.20, 0.35 and 0.50 V. The coarse gain share is 1.40, 1.23 and 1.44 per volt, above the plan's 0.8.

The loop bench picked band 4 at vcoarse 0.360 V at tt, band 0 at 0.394 V at ss and band 13 at 0.355 V at ff for 7.0 GHz, and started each run 100 ps from lock. The preset_settle figures come from `signoff sim signoff/ermis.toml preset` at each corner, run after the CI run because that run stopped the row with an error when the bench was still a plain deck; the row is met in those runs and is judged again by the next whole run.

![Tuning curves at tt](plots/tuning.png)

![Lock transient at tt](plots/lock.png)

The two plots are drawn by `make plots` (`ermis/plots.py`) from the tables that the vco and loop benches write at tt, here from the CI run above. The reference spur is computed from the ripple of vfine at 250 MHz over the last 100 ns and the fine gain fitted at the chosen band and vcoarse, by narrowband FM. No random jitter or phase noise is given yet, because the noise model is not built.

## 3. Use

The project needs these tools on the machine: `signoff` (the project's sign-off command, installed and tested separately), ngspice 45 with the BSIM-CMG OSDI plug-in, xschem, GNU make and Python 3 with `venv`. The ASAP7 kit is read from `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Two commands set everything up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | Makes a Python venv in `build/venv` (NumPy, SciPy, Matplotlib, pytest), netlists the schematics, runs the oscillator bench and the typical transistor loop, and draws the tuning curves and the lock transient into `plots/`. |
| `make test` | Builds from source, runs the unit tests of the measurement code, runs `signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending`. CI runs this target through `.ci/run`. |

While designing, one bench at one corner runs with `signoff sim signoff/ermis.toml BENCH --corner tt`.

## 4. Benches

Every bench is a plain ngspice deck, or a Python command that writes decks around the corner's header and the leaf-cell netlists that signoff supplies.

| Bench | Circuit and run | Figures |
|---|---|---|
| vco | Ring, every band at vcoarse 0.20 and 0.50 V with vfine at vmid, and the fine gain at vmid ± 0.05 V | f_low_ghz, f_high_ghz, overlap_min_pct, step_max_pct, span_min_pct, kappa_min_per_v, kappa_max_per_v, kc_share_per_v |
| loop | The ring at the corner picks the band and vcoarse for 7.0 GHz, then the whole analog IP runs on transistors at N = 28 from those presets with a 100 ps phase error for 300 ns at a 2 ps maximum step | phase_error_ps, power_mw, spur_dbc |
| divider | Divider at every N from 16 to 28, input 10% above N × 250 MHz | count_errors |
| glitch | Ring and outbuf, the enable swept in 1 ps steps over ±20 ps of a clock edge, both ways, in one transient | runt_pulses |
| preset | Bias, pumps and filter from power-up with the coarse node at 0 V and preset high | settle_ns |
| frontend | Pumps' currents over their output range, PFD reset and slip, pump charge against phase error, leakage in standby, bias levels | block figures, no rows (run with `signoff sim`) |

`phase_error_ps` is the largest phase error at the PFD over the last 20 reference cycles. `spur_dbc` is the reference spur from the ripple of vfine at 250 MHz in the last 100 ns and the fine gain fitted at the chosen band and vcoarse, by narrowband FM. `power_mw` is the mean supply power of the whole IP over the last 100 ns, with clk_out driving 20 fF.

## 5. CPU time

The CI run took 52 minutes from the start of `.ci/run` to the verdict, on 8 cores, with every bench at every corner running as its own job, all started together. The table gives each job's elapsed time, read from the times of its run folder. Each ngspice run is single-threaded, so these are close to the CPU time of one core.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop, closed-loop transistor run alone (`loop_run_s`, which the CI run still printed as `loop_cpu_s`) | 40.2 min | 39.1 min | 40.9 min |
| loop, whole bench with presets and alignment | 44 min | 43 min | 48 min |
| divider | 13 min | 14 min | 14 min |
| glitch | 4 min | 4 min | 5 min |
| vco | 3 min | 4 min | 3 min |

The transistor loop takes more than the 30 minutes a corner at which the specification asks for the two-run form in its place, so that form stands in `signoff/pending`. The loop has 435 devices and runs at a 2 ps maximum step throughout.

## 6. Records

`doc/design_review.rst` holds the review of the plan and how each finding is covered, and `doc/failures.rst` a note on each design failure met, with its cause and fix. What is not yet built or met is listed in `signoff/pending`, which `make test` prints.

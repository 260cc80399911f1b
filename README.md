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

RESULTS_TABLE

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
| preset | Bias, pumps and filter from power-up with the coarse node at 0 V | settle_ns |

`phase_error_ps` is the largest phase error at the PFD over the last 20 reference cycles. `spur_dbc` is the reference spur from the ripple of vfine at 250 MHz in the last 100 ns and the fine gain fitted at the chosen band and vcoarse, by narrowband FM. `power_mw` is the mean supply power of the whole IP over the last 100 ns, with clk_out driving 20 fF.

## 5. Records

`doc/design_review.rst` holds the review of the plan and how each finding is covered, and `doc/failures.rst` a note on each design failure met, with its cause and fix. What is not yet built or met is listed in `signoff/pending`, which `make test` prints.

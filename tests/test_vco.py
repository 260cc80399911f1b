# ==============================================================================
# test_vco.py : ring band-table and tuning-gain figures
# ==============================================================================

import os
import re
import subprocess
import sys

import numpy as np
import pytest

from ermis import vco

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VMID = 0.35
F0 = 10e9
K = 0.06
RATIO = 1.3


# ------------------------------------------------------------------------------
# Synthetic band tables
# ------------------------------------------------------------------------------

def band_ends(k=K, ratio=RATIO, spans=None):
    """Low and high ends about a middle of F0 * sqrt(ratio) / (1 + k * band)."""
    spans = spans or {}
    middle = F0 * np.sqrt(ratio) / (1 + k * np.arange(vco.BANDS))
    width = np.sqrt([spans.get(band, ratio) for band in range(vco.BANDS)])
    return middle / width, middle * width


def band_rows(k=K, ratio=RATIO, spans=None):
    low, high = band_ends(k, ratio, spans)
    rows = []
    for band in range(vco.BANDS):
        rows.append((band, vco.VCOARSE_LOW, VMID, low[band]))
        rows.append((band, vco.VCOARSE_HIGH, VMID, high[band]))
    return rows


def fine_rows(kappas):
    """Fine-gain pairs at vcmid that give the listed kappa on each band."""
    rows = []
    for band, kappa in kappas.items():
        centre = F0 / (1 + K * band)
        half = kappa * vco.FINE_STEP * centre
        rows.append((band, vco.VCOARSE_MID, VMID + vco.FINE_STEP, centre + half))
        rows.append((band, vco.VCOARSE_MID, VMID - vco.FINE_STEP, centre - half))
    return rows


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_band_table_known_answer():
    result = vco.figures(band_rows() + fine_rows({0: 0.1, 31: 0.1}), VMID)
    assert result["f_low_ghz"] == pytest.approx(F0 / (1 + 31 * K) / 1e9)
    assert result["f_high_ghz"] == pytest.approx(F0 * RATIO / 1e9)
    assert result["step_max_pct"] == pytest.approx(K * 100)
    assert result["span_min_pct"] == pytest.approx((RATIO - 1) / np.sqrt(RATIO) * 100)
    assert result["overlap_min_pct"] == pytest.approx((RATIO / (1 + K) - 1) * 100)
    assert result["kc_share_per_v"] == pytest.approx((RATIO - 1) / 0.3 / np.sqrt(RATIO))


def test_kappa_known_answer_and_sign():
    assert vco.kappa(1.01e9, 0.99e9, 1.0e9) == pytest.approx(0.2)
    assert vco.kappa(0.99e9, 1.01e9, 1.0e9) == pytest.approx(-0.2)


def test_coarse_share_known_answer():
    assert vco.coarse_share(1.0e9, 1.3e9) == pytest.approx(0.3 / 0.3 / np.sqrt(1.3))


def test_fine_pairs_give_kappa_range():
    result = vco.figures(band_rows() + fine_rows({0: 0.08, 10: 0.12, 31: 0.1}), VMID)
    assert result["kappa_min_per_v"] == pytest.approx(0.08)
    assert result["kappa_max_per_v"] == pytest.approx(0.12)


# ------------------------------------------------------------------------------
# Worst case picked in either order
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("narrow, wide", [(5, 20), (20, 5)])
def test_smallest_span_either_band(narrow, wide):
    rows = band_rows(spans={narrow: 1.20, wide: 1.35})
    result = vco.figures(rows + fine_rows({0: 0.1}), VMID)
    assert result["span_min_pct"] == pytest.approx(0.20 / np.sqrt(1.20) * 100)


@pytest.mark.parametrize("reverse", [False, True])
def test_row_order_does_not_matter(reverse):
    rows = band_rows() + fine_rows({3: 0.09, 17: 0.11})
    if reverse:
        rows = rows[::-1]
    result = vco.figures(rows, VMID)
    assert result["kappa_min_per_v"] == pytest.approx(0.09)
    assert result["kappa_max_per_v"] == pytest.approx(0.11)
    assert result["step_max_pct"] == pytest.approx(K * 100)


@pytest.mark.parametrize("narrow, other", [(4, 12), (12, 4)])
def test_least_overlap_either_band(narrow, other):
    spans = {narrow: 1.12, other: 1.25}
    low, high = band_ends(spans=spans)
    expected = min((high[band + 1] - low[band]) / low[band] * 100
                   for band in (narrow - 1, narrow))
    baseline = (RATIO / (1 + K) - 1) * 100
    assert expected < baseline
    result = vco.figures(band_rows(spans=spans) + fine_rows({0: 0.1}), VMID)
    assert result["overlap_min_pct"] == pytest.approx(expected)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_band_raises():
    rows = [row for row in band_rows() if row[0] != 7]
    with pytest.raises(ValueError, match="band 7"):
        vco.figures(rows + fine_rows({0: 0.1}), VMID)


def test_missing_end_raises():
    rows = [row for row in band_rows() if not (row[0] == 9 and row[1] == vco.VCOARSE_HIGH)]
    with pytest.raises(ValueError, match="band 9"):
        vco.figures(rows + fine_rows({0: 0.1}), VMID)


def test_short_row_raises():
    with pytest.raises(ValueError, match="four fields"):
        vco.figures(band_rows() + [(0, 0.35, 0.40)], VMID)


@pytest.mark.parametrize("bad", [float("nan"), -1.0, 0.0])
def test_invalid_frequency_raises(bad):
    rows = band_rows()
    rows[3] = rows[3][:3] + (bad,)
    with pytest.raises(ValueError):
        vco.figures(rows + fine_rows({0: 0.1}), VMID)


def test_lone_fine_run_raises():
    rows = band_rows() + fine_rows({0: 0.1})[:1]
    with pytest.raises(ValueError, match="fine-gain"):
        vco.figures(rows, VMID)


def test_no_fine_runs_raises():
    with pytest.raises(ValueError, match="no fine-gain"):
        vco.figures(band_rows(), VMID)


def test_slower_band_out_of_order_raises():
    rows = band_rows()
    rows[2 * 6] = (6, vco.VCOARSE_LOW, VMID, F0 * 2)
    rows[2 * 6 + 1] = (6, vco.VCOARSE_HIGH, VMID, F0 * 2.6)
    with pytest.raises(ValueError, match="not slower"):
        vco.figures(rows + fine_rows({0: 0.1}), VMID)


def test_header_without_vdd_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.temp 25\n")
    with pytest.raises(ValueError, match="vdd"):
        vco.header_vdd(str(header))
    header.write_text("* corner\n.param vdd=0.665\n")
    assert vco.header_vdd(str(header)) == pytest.approx(0.665)


def test_deck_sets_band_bits():
    deck = vco.ring_deck("h.spice", "n.spice", 5, 0.3, 0.35, 0.35, 0.7, 2.0, 1.0, "w.txt")
    assert "Vb0     b0      0 pwl(0 0 50p 0.7000)" in deck
    assert "Vb1     b1      0 0" in deck
    assert "Vb2     b2      0 pwl(0 0 50p 0.7000)" in deck
    with pytest.raises(ValueError):
        vco.ring_deck("h.spice", "n.spice", 32, 0.3, 0.35, 0.35, 0.7, 2.0, 1.0, "w.txt")


def test_bench_without_environment_fails(tmp_path):
    environment = {"PATH": os.environ.get("PATH", ""), "HOME": str(tmp_path)}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "vco.py")],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


# ------------------------------------------------------------------------------
# Settled frequency
# ------------------------------------------------------------------------------

def settling_edges(period, stop, offset=0.0, tau=1e-9):
    """Rising edges of a ring whose period starts off by offset and settles with tau."""
    edges = [0.0]
    while edges[-1] < stop:
        edges.append(edges[-1] + period * (1 + offset * np.exp(-edges[-1] / tau)))
    return np.array(edges)


def test_settled_frequency_known_answer():
    edges = settling_edges(200e-12, 10e-9)
    f_hz, drift = vco.settled_frequency(edges, 3e-9)
    assert f_hz == pytest.approx(5e9, rel=1e-9)
    assert drift == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("offset", [-3e-3, 3e-3])
def test_settling_record_refused(offset):
    edges = settling_edges(200e-12, 6e-9, offset, tau=1.5e-9)
    with pytest.raises(vco.Unsettled):
        vco.settled_frequency(edges, 3e-9)


@pytest.mark.parametrize("offset", [-3e-3, 3e-3])
def test_settling_record_accepted_late(offset):
    edges = settling_edges(200e-12, 20e-9, offset, tau=0.5e-9)
    f_hz, drift = vco.settled_frequency(edges, 8e-9)
    assert abs(drift) < vco.DRIFT_MAX
    assert f_hz == pytest.approx(5e9, rel=1e-5)


def test_drift_sign_follows_period():
    slowing = settling_edges(200e-12, 10e-9, -3e-3, tau=3e-9)
    with pytest.raises(vco.Unsettled, match=r"\+"):
        vco.settled_frequency(slowing, 1e-9)
    _, drift = vco.settled_frequency(slowing, 1e-9, drift_max=1.0)
    assert drift > 0


def test_drift_just_under_and_over_limit():
    # Periods growing by g each cycle: over the ten periods between the halves' middles
    # the period grows by 10 g, 1.5e-4 of it here.
    g = 1.5e-5
    periods = 200e-12 * (1 + g * np.arange(20))
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    with pytest.raises(vco.Unsettled):
        vco.settled_frequency(edges, 0.0)
    _, drift = vco.settled_frequency(edges, 0.0, drift_max=2e-4)
    assert drift == pytest.approx(10 * g / (1 + 9.5 * g), rel=1e-6)
    _, drift = vco.settled_frequency(edges[::-1].max() - edges[::-1], 0.0, drift_max=2e-4)
    assert drift == pytest.approx(-10 * g / (1 + 9.5 * g), rel=1e-3)


@pytest.mark.parametrize("count", [17, 18, 19, 21, 22])
def test_alternating_periods_are_settled(count):
    # A period-two pattern of 200 ps plus and minus 0.05% from a divide-by-two load
    periods = 200e-12 * (1 + 5e-4 * (-1) ** np.arange(count))
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    f_hz, drift = vco.settled_frequency(edges, 0.0)
    assert drift == pytest.approx(0.0, abs=1e-6)
    assert f_hz == pytest.approx(5e9, rel=1e-9)


def test_drift_seen_through_alternating_periods():
    g, count = 1.5e-5, 20
    periods = 200e-12 * (1 + g * np.arange(count)) * (1 + 5e-4 * (-1) ** np.arange(count))
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    with pytest.raises(vco.Unsettled):
        vco.settled_frequency(edges, 0.0)
    _, drift = vco.settled_frequency(edges, 0.0, drift_max=2e-4)
    assert drift == pytest.approx(10 * g, rel=0.02)


def test_short_window_raises():
    edges = np.arange(12) * 200e-12
    with pytest.raises(vco.TooShort):
        vco.settled_frequency(edges, 1.0e-9)


def test_garbled_edges_raise():
    edges = np.arange(20) * 200e-12
    edges[12] = edges[10]
    with pytest.raises(ValueError):
        vco.settled_frequency(edges, 0.0)


def test_run_length():
    assert vco.run_length() == (5.5, 1.0)
    assert vco.run_length(10e9) == (5.5, 2.0)
    assert vco.run_length(2e9) == (8.25, 2.0)
    assert vco.run_length(25e9)[1] == pytest.approx(0.8)


# ------------------------------------------------------------------------------
# Ring runs against a stand-in simulator
# ------------------------------------------------------------------------------

class FakeRing:
    """Writes the record of a settling ring for every deck it is given."""

    def __init__(self, offset, tau, period=200e-12, vdd=0.7):
        self.offset, self.tau, self.period, self.vdd = offset, tau, period, vdd
        self.stops = []

    def __call__(self, deck, workdir, name, timeout_s=3600, expect=()):
        stop = float(re.search(r"^tran \S+ (\S+)n", deck, re.M).group(1)) * 1e-9
        self.stops.append(stop)
        edges = settling_edges(self.period, stop, self.offset, self.tau)
        t = np.arange(0.0, stop, 2e-12)
        phase = np.interp(t, edges, np.arange(len(edges)))
        v = 0.5 * self.vdd * (1 + np.sin(2 * np.pi * phase))
        i = np.full_like(t, -1e-4)
        with open(os.path.join(workdir, expect[0]), "w") as handle:
            handle.write("time v(out) i(vdd)\n")
            for row in zip(t, v, i):
                handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
        return ""


def write_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param vdd=0.7\n")
    return str(header)


def test_ring_run_settled(tmp_path, monkeypatch):
    fake = FakeRing(offset=3e-3, tau=0.4e-9)
    monkeypatch.setattr(vco.spice, "run", fake)
    f_hz, power_w = vco.ring_run(write_header(tmp_path), "n.spice", str(tmp_path), 3, 0.35,
                                 0.35, 0.35)
    assert len(fake.stops) == 1
    assert f_hz == pytest.approx(5e9, rel=2e-4)
    assert power_w == pytest.approx(0.7 * 1e-4, rel=1e-6)


def test_ring_run_extends_a_settling_ring(tmp_path, monkeypatch):
    fake = FakeRing(offset=3e-3, tau=1.5e-9)
    monkeypatch.setattr(vco.spice, "run", fake)
    f_hz, _ = vco.ring_run(write_header(tmp_path), "n.spice", str(tmp_path), 3, 0.35, 0.35, 0.35)
    assert len(fake.stops) == 2
    assert fake.stops[1] == pytest.approx(2 * fake.stops[0])
    assert f_hz == pytest.approx(5e9, rel=2e-4)


def test_ring_run_refuses_a_ring_that_never_settles(tmp_path, monkeypatch):
    fake = FakeRing(offset=1e-2, tau=20e-9)
    monkeypatch.setattr(vco.spice, "run", fake)
    with pytest.raises(vco.Unsettled, match="extensions"):
        vco.ring_frequency(write_header(tmp_path), "n.spice", str(tmp_path), 3, 0.35, 0.35,
                           0.35)
    assert len(fake.stops) == vco.EXTENSIONS + 1


def test_ring_run_lengthens_a_short_window(tmp_path, monkeypatch):
    fake = FakeRing(offset=0.0, tau=1e-9, period=400e-12)
    monkeypatch.setattr(vco.spice, "run", fake)
    f_hz, _ = vco.ring_run(write_header(tmp_path), "n.spice", str(tmp_path), 3, 0.35, 0.35,
                           0.35, tstop_ns=5.0)
    assert len(fake.stops) == 2
    assert fake.stops[1] > 3e-9 + vco.WINDOW_PERIODS * 400e-12
    assert f_hz == pytest.approx(2.5e9, rel=1e-4)


def test_deck_has_real_loads():
    deck = vco.ring_deck("h.spice", "n.spice", 5, 0.3, 0.35, 0.35, 0.7, 2.0, 1.0, "w.txt")
    assert re.search(r"^Xin\s+vload 0 out rst clk1 div_in$", deck, re.M)
    assert re.search(r"tspc_div23$", deck, re.M)
    assert re.search(r"^Xbuf\s+vload 0 out vload clk_out outbuf$", deck, re.M)
    assert "{20f*cscale}" in deck
    assert "Nlp" not in deck


# ------------------------------------------------------------------------------
# Nonlinear ring, middle minimum and band ends
# ------------------------------------------------------------------------------

def test_nonlinear_ring_kappa():
    # f = f0 (1 + k dv + q dv^2) gives k / (1 + q step^2) from a symmetric pair
    f0, k, q = 5e9, 0.1, 8.0
    step = vco.FINE_STEP
    up, down = f0 * (1 + k * step + q * step ** 2), f0 * (1 - k * step + q * step ** 2)
    assert vco.kappa(up, down, (up + down) / 2) == pytest.approx(k / (1 + q * step ** 2))
    rows = band_rows() + [(4, vco.VCOARSE_MID, VMID + step, up),
                          (4, vco.VCOARSE_MID, VMID - step, down)]
    result = vco.figures(rows, VMID)
    assert result["kappa_min_per_v"] == pytest.approx(k / (1 + q * step ** 2))


def test_nonlinear_coarse_share():
    # Coarse curve f = f0 exp(a v): the share about the geometric mean is a times sinh/x
    f0, a = 2e9, 1.4
    low, high = f0 * np.exp(a * vco.VCOARSE_LOW), f0 * np.exp(a * vco.VCOARSE_HIGH)
    half = a * (vco.VCOARSE_HIGH - vco.VCOARSE_LOW) / 2
    assert vco.coarse_share(low, high) == pytest.approx(a * np.sinh(half) / half)


@pytest.mark.parametrize("order", [1, -1])
def test_kappa_minimum_on_middle_band(order):
    kappas = {0: 0.11, 15: 0.07, 31: 0.12}
    rows = (band_rows() + fine_rows(kappas))[::order]
    result = vco.figures(rows, VMID)
    assert result["kappa_min_per_v"] == pytest.approx(0.07)
    assert result["kappa_max_per_v"] == pytest.approx(0.12)


@pytest.mark.parametrize("order", [1, -1])
def test_kappa_maximum_on_middle_band(order):
    kappas = {0: 0.09, 15: 0.14, 31: 0.08}
    rows = (band_rows() + fine_rows(kappas))[::order]
    result = vco.figures(rows, VMID)
    assert result["kappa_min_per_v"] == pytest.approx(0.08)
    assert result["kappa_max_per_v"] == pytest.approx(0.14)


def test_band_ends_not_monotonic():
    # Band 30 reaches lower than band 31, and band 1 higher than band 0, while every
    # band's middle still falls with the code.
    low, high = band_ends(spans={30: 1.6, 1: 1.6})
    assert low[30] < low[31] and high[1] > high[0]
    result = vco.figures(band_rows(spans={30: 1.6, 1: 1.6}) + fine_rows({0: 0.1}), VMID)
    assert result["f_low_ghz"] == pytest.approx(low[30] / 1e9)
    assert result["f_high_ghz"] == pytest.approx(high[1] / 1e9)


# ------------------------------------------------------------------------------
# Sweeps in one run
# ------------------------------------------------------------------------------

def test_settle_scale_follows_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.665\n.param rscale=1.2\n.param cscale=1.25\n")
    assert vco.settle_scale(str(header)) == pytest.approx(1.5)
    header.write_text(".param vdd=0.665\n.param rscale=1.2\n.param cscale=1.1\n")
    assert vco.settle_scale(str(header)) == pytest.approx(1.32)
    header.write_text(".param vdd=0.735\n.param rscale=0.8\n.param cscale=0.8\n")
    assert vco.settle_scale(str(header)) == pytest.approx(1.0)
    header.write_text(".param vdd=0.7\n")
    assert vco.settle_scale(str(header)) == pytest.approx(1.0)


def test_sweep_steps_its_controls():
    deck = vco.ring_deck("h.spice", "n.spice", 5, [(0.0, 0.2), (5e-9, 0.5)],
                         [(0.0, 0.35), (5e-9, 0.4)], 0.35, 0.7, 10.0, 2.0, "w.txt")
    assert "Vcoarse vcoarse 0 pwl(0.0000n 0.20000 5.0000n 0.20000 5.0200n 0.50000)" in deck
    assert "Vfine   vfine   0 pwl(0.0000n 0.35000 5.0000n 0.35000 5.0200n 0.40000)" in deck


def test_bench_refuses_a_netlist_without_the_loads(tmp_path):
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    try:
        import vco as bench
    finally:
        sys.path.pop(0)
    cell = tmp_path / "ring_stage.spice"
    cell.write_text(".subckt ring_stage a b\n.ends\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'.include "{cell}"\n.subckt ring_tune a\n.ends\n')
    with pytest.raises(ValueError, match="div_in, tspc_div23, outbuf"):
        bench.check_cells(str(netlist))
    netlist.write_text(netlist.read_text() + "".join(
        f".subckt {name} a\n.ends\n" for name in ("ring_buf", "div_in", "tspc_div23", "outbuf")))
    bench.check_cells(str(netlist))


def test_bench_guess_follows_the_period_line():
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    try:
        import vco as bench
    finally:
        sys.path.pop(0)
    done = {1: (7e9, 10e9), 3: (5e9, 8e9)}
    low, high = bench.guess(done, 31)
    assert 1 / low == pytest.approx(1 / 7e9 + 15 * (1 / 5e9 - 1 / 7e9))
    assert 1 / high == pytest.approx(1 / 10e9 + 15 * (1 / 8e9 - 1 / 10e9))
    assert bench.guess({4: (5e9, 7e9)}, 6) == pytest.approx(
        (5e9 * bench.BAND_STEP ** 2, 7e9 * bench.BAND_STEP ** 2))


# ------------------------------------------------------------------------------
# Simulator stops
# ------------------------------------------------------------------------------

def failing_run(message_time_ns, failures):
    """A stand-in for spice.run that fails its first runs with a too-small step."""
    calls = []

    def run(deck, workdir, name, timeout_s=3600, expect=()):
        stop = float(re.search(r"^tran \S+ (\S+)n", deck, re.M).group(1))
        calls.append(stop)
        with open(os.path.join(workdir, f"{name}.log"), "w") as handle:
            if len(calls) <= failures:
                time_ns = stop if message_time_ns is None else message_time_ns
                handle.write(f"doAnalyses: TRAN:  Timestep too small; time = {time_ns * 1e-9:.6g}, "
                             f"timestep = 3.75e-24: trouble with node \"vb3#branch\"\n")
                raise vco.spice.SpiceError(f"{name}: aborted")
            handle.write("done\n")
        return ""
    return run, calls


def test_stop_at_final_time_is_run_again(tmp_path, monkeypatch):
    run, calls = failing_run(None, failures=2)
    monkeypatch.setattr(vco.spice, "run", run)
    stop = vco.simulate(lambda ns: f"tran 1p {ns:.6g}n 0 2p\n", 44.17, str(tmp_path), "r", "r.txt")
    assert calls == pytest.approx([44.17, 44.177, 44.184])
    assert stop == pytest.approx(44.184)


def test_stop_before_final_time_stands(tmp_path, monkeypatch):
    run, calls = failing_run(20.0, failures=1)
    monkeypatch.setattr(vco.spice, "run", run)
    with pytest.raises(vco.spice.SpiceError):
        vco.simulate(lambda ns: f"tran 1p {ns:.6g}n 0 2p\n", 44.17, str(tmp_path), "r", "r.txt")
    assert len(calls) == 1


def test_stop_at_final_time_three_times_stands(tmp_path, monkeypatch):
    run, calls = failing_run(None, failures=3)
    monkeypatch.setattr(vco.spice, "run", run)
    with pytest.raises(vco.spice.SpiceError):
        vco.simulate(lambda ns: f"tran 1p {ns:.6g}n 0 2p\n", 44.17, str(tmp_path), "r", "r.txt")
    assert len(calls) == 3


# ------------------------------------------------------------------------------
# Scans over bands
# ------------------------------------------------------------------------------

def scan_frequency(band, vcoarse):
    return 5e9 / (1 + 0.05 * band) * (1 + (vcoarse - 0.35))


class FakeScan:
    """Writes the record of a ring that steps to scan_frequency at every knot of a scan.

    The period starts off by offset after each step and settles with tau, or with
    tau_open where the step opens a band bit.
    """

    def __init__(self, offset=3e-3, tau=0.2e-9, tau_open=None, vdd=0.7):
        self.offset, self.tau, self.vdd = offset, tau, vdd
        self.tau_open = tau if tau_open is None else tau_open
        self.runs = []

    def __call__(self, deck, workdir, name, timeout_s=3600, expect=()):
        fields = re.search(r"^tran \S+ (\S+)n 0 (\S+)p", deck, re.M)
        stop, step = float(fields.group(1)) * 1e-9, float(fields.group(2)) * 1e-12
        points = re.findall(r"^\* point +\d+ from +(\S+) ns: band +(\d+), vcoarse (\S+) V",
                            deck, re.M)
        starts = [float(point[0]) * 1e-9 for point in points]
        bands = [int(point[1]) for point in points]
        coarse = [float(point[2]) for point in points]
        self.runs.append({"stop": stop, "step": step, "bands": bands, "coarse": coarse,
                          "starts": starts})

        t = np.arange(0.0, stop, 2e-12)
        period = np.empty_like(t)
        for index, start in enumerate(starts):
            opened = index and bands[index - 1] & ~bands[index]
            tau = self.tau_open if opened else self.tau
            inside = t >= start
            period[inside] = (1 / scan_frequency(bands[index], coarse[index])
                              * (1 + self.offset * np.exp(-(t[inside] - start) / tau)))
        phase = np.concatenate([[0.0], np.cumsum(np.diff(t) / period[:-1])])
        v = 0.5 * self.vdd * (1 + np.sin(2 * np.pi * phase))
        with open(os.path.join(workdir, expect[0]), "w") as handle:
            handle.write("time v(out) i(vdd)\n")
            for row in zip(t, v, np.full_like(t, -1e-4)):
                handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
        return ""


SCAN_POINTS = [(2, 0.2, 0.35), (2, 0.5, 0.35), (3, 0.5, 0.35), (4, 0.5, 0.35), (4, 0.2, 0.35)]


def scan_expected(scale=1.0):
    return [scale * scan_frequency(band, vcoarse) for band, vcoarse, _ in SCAN_POINTS]


def test_scan_order_opens_no_bit_where_it_can():
    assert vco.scan_order([7, 3, 4, 5, 6]) == [3, 7, 4, 5, 6]
    order = vco.scan_order(range(16))
    assert sorted(order) == list(range(16))
    opened = sum(bool(before & ~after) for before, after in zip(order, order[1:]))
    assert opened < sum(bool(band & ~(band + 1)) for band in range(15))


def test_scan_settle_by_transition():
    assert vco.scan_settle(None, (5, 0.2, 0.35)) == vco.STARTUP_S
    assert vco.scan_settle((3, 0.2, 0.35), (4, 0.2, 0.35)) == vco.BAND_SETTLE_S
    assert vco.scan_settle((4, 0.2, 0.35), (5, 0.2, 0.35)) == vco.RESETTLE_S
    assert vco.scan_settle((5, 0.2, 0.35), (5, 0.2, 0.35)) == vco.RESETTLE_S
    assert vco.BAND_SETTLE_S > vco.RESETTLE_S


@pytest.mark.parametrize("before, after", [((5, 0.2, 0.35), (5, 0.5, 0.35)),
                                           ((5, 0.5, 0.35), (5, 0.2, 0.35)),
                                           ((5, 0.35, 0.40), (5, 0.35, 0.30)),
                                           ((5, 0.35, 0.30), (4, 0.35, 0.40)),
                                           ((3, 0.2, 0.35), (4, 0.5, 0.35))])
def test_scan_settle_after_a_control_step(before, after):
    assert vco.scan_settle(before, after) == vco.CONTROL_SETTLE_S
    assert vco.CONTROL_SETTLE_S > vco.BAND_SETTLE_S


def test_scan_window_known():
    assert vco.scan_window(5e9) == pytest.approx(vco.WINDOW_S)
    assert vco.scan_window(16e9) == pytest.approx(vco.SCAN_WINDOW_PERIODS / 16e9)
    assert vco.scan_window(2e9) == pytest.approx((vco.WINDOW_PERIODS + 2.5) / 2e9)


def test_scan_step_known():
    assert vco.scan_step(11e9) == pytest.approx(1e12 / (50 * 11e9), abs=1e-3)
    assert vco.scan_step(5e9) == pytest.approx(vco.SWEEP_STEP_PS)
    assert vco.scan_step(2e9) == pytest.approx(5.0)
    assert vco.scan_step(1e9) == pytest.approx(vco.SCAN_STEP_PS)


def test_scan_plan_known_answer():
    points = [(3, 0.2, 0.35), (3, 0.5, 0.35), (4, 0.5, 0.35), (5, 0.5, 0.35)]
    windows, step_ps = vco.scan_plan(points, [5e9, 2e9, 5e9, 5e9], extension=1,
                                     settle_scale=1.2)
    first_stop = 1.5 * 1.2 * vco.STARTUP_S + 2 * vco.WINDOW_S
    assert windows[0] == pytest.approx((1.5 * 1.2 * vco.STARTUP_S, first_stop))
    second = first_stop + 1.5 * 1.2 * vco.CONTROL_SETTLE_S
    assert windows[1] == pytest.approx((second, second + 2 * 5.25e-9))
    third = windows[1][1] + 1.5 * 1.2 * vco.BAND_SETTLE_S
    assert windows[2][0] == pytest.approx(third)
    assert windows[3][0] == pytest.approx(windows[2][1] + 1.5 * 1.2 * vco.RESETTLE_S)
    assert step_ps == pytest.approx(vco.SWEEP_STEP_PS)


def test_deck_steps_its_band():
    deck = vco.ring_deck("h.spice", "n.spice", [(0.0, 2), (5e-9, 3)], [(0.0, 0.2), (5e-9, 0.5)],
                         0.35, 0.35, 0.7, 10.0, 2.0, "w.txt")
    assert "Vb0     b0      0 pwl(0.0000n 0.00000 5.0000n 0.00000 5.0200n 0.70000)" in deck
    assert "Vb1     b1      0 pwl(0 0 50p 0.7000)" in deck
    assert "Vb2     b2      0 0.00000" in deck
    assert "* ring at band 2, 3" in deck
    assert "* point  1 from   5.0000 ns: band  3, vcoarse 0.5000 V, vfine 0.3500 V" in deck
    deck = vco.ring_deck("h.spice", "n.spice", [(0.0, 3), (5e-9, 1)], 0.2, 0.35, 0.35, 0.7,
                         10.0, 2.0, "w.txt")
    assert "Vb1     b1      0 pwl(0 0 0.0500n 0.70000 5.0000n 0.70000 5.0200n 0.00000)" in deck
    assert "Vcoarse vcoarse 0 0.20000" in deck
    with pytest.raises(ValueError):
        vco.ring_deck("h.spice", "n.spice", [(0.0, 2), (5e-9, 32)], 0.2, 0.35, 0.35, 0.7, 10.0,
                      2.0, "w.txt")


def test_scan_known_answer(tmp_path, monkeypatch):
    fake = FakeScan()
    monkeypatch.setattr(vco.spice, "run", fake)
    found = vco.ring_scan(write_header(tmp_path), "n.spice", str(tmp_path), "scan", SCAN_POINTS,
                          0.35, scan_expected())
    assert len(fake.runs) == 1
    assert fake.runs[0]["bands"] == [2, 2, 3, 4, 4]
    assert fake.runs[0]["coarse"] == [0.2, 0.5, 0.5, 0.5, 0.2]
    assert found == pytest.approx(scan_expected(), rel=2e-4)


def test_scan_runs_again_only_the_drifting_point(tmp_path, monkeypatch):
    # Band 3 to 4 opens two bits, and only that point settles slowly
    fake = FakeScan(tau_open=1.5e-9)
    monkeypatch.setattr(vco.spice, "run", fake)
    found = vco.ring_scan(write_header(tmp_path), "n.spice", str(tmp_path), "scan", SCAN_POINTS,
                          0.35, scan_expected())
    assert len(fake.runs) == 2
    assert fake.runs[1]["bands"] == [4]
    assert fake.runs[1]["coarse"] == [0.5]
    assert found == pytest.approx(scan_expected(), rel=2e-4)


def test_scan_refuses_a_ring_that_never_settles(tmp_path, monkeypatch):
    fake = FakeScan(offset=1e-2, tau=20e-9)
    monkeypatch.setattr(vco.spice, "run", fake)
    with pytest.raises(vco.Unsettled, match="extensions"):
        vco.ring_scan(write_header(tmp_path), "n.spice", str(tmp_path), "scan", SCAN_POINTS,
                      0.35, scan_expected())
    assert len(fake.runs) == vco.EXTENSIONS + 1


def test_scan_runs_again_a_point_stepped_too_coarsely(tmp_path, monkeypatch):
    # Guessed at less than half its frequency, the faster point runs under 50 steps a cycle
    fake = FakeScan()
    monkeypatch.setattr(vco.spice, "run", fake)
    points = [(0, 0.2, 0.35), (0, 0.5, 0.35)]
    true = [scan_frequency(band, vcoarse) for band, vcoarse, _ in points]
    found = vco.ring_scan(write_header(tmp_path), "n.spice", str(tmp_path), "scan", points,
                          0.35, [true[0] / 2.2, true[1] / 2.2])
    assert len(fake.runs) == 2
    assert fake.runs[0]["step"] * vco.STEPS_PER_CYCLE * true[1] > 1
    assert fake.runs[1]["coarse"] == [0.5]
    assert fake.runs[1]["step"] * vco.STEPS_PER_CYCLE * true[1] <= 1 + 1e-6
    assert found == pytest.approx(true, rel=2e-4)


def test_scan_needs_expected_frequencies(tmp_path):
    header = write_header(tmp_path)
    with pytest.raises(ValueError):
        vco.ring_scan(header, "n.spice", str(tmp_path), "scan", SCAN_POINTS, 0.35, [5e9])
    with pytest.raises(ValueError):
        vco.ring_scan(header, "n.spice", str(tmp_path), "scan", SCAN_POINTS[:1], 0.35, [-5e9])


@pytest.mark.parametrize("reverse", [False, True])
def test_scan_split_puts_fast_points_apart(reverse):
    points = [(3, 0.5, 0.35), (4, 0.5, 0.35), (3, 0.2, 0.35), (4, 0.2, 0.35), (5, 0.2, 0.35)]
    f_expected = [9e9, 9e9, 4e9, 4e9, 4e9]
    if reverse:
        points, f_expected = points[::-1], f_expected[::-1]
    scans = vco.scan_split(points, f_expected)
    fast = sorted(points[index] for index in scans[0])
    slow = sorted(points[index] for index in scans[1])
    assert fast == [(3, 0.5, 0.35), (4, 0.5, 0.35)]
    assert slow == [(3, 0.2, 0.35), (4, 0.2, 0.35), (5, 0.2, 0.35)]
    assert vco.scan_split(points[:1], f_expected[:1]) == [[0]]


@pytest.mark.parametrize("reverse", [False, True])
def test_scan_split_in_three_balances_the_longest(reverse):
    points = [(band, 0.35, 0.35) for band in range(6)]
    f_expected = [5e9] * 6
    if reverse:
        points = points[::-1]
    scans = vco.scan_split(points, f_expected, parts=3)
    assert sorted(len(scan) for scan in scans) == [2, 2, 2]
    assert sorted(index for scan in scans for index in scan) == list(range(6))


def test_scan_split_in_three_shortens_the_longest_rather_than_the_sum():
    points = [(band, 0.35, 0.35) for band in range(5)]
    scans = vco.scan_split(points, [9e9, 7e9, 6e9, 4e9, 4e9], parts=3)
    assert scans == [[0], [1, 2], [3, 4]]


def test_scan_split_sizes_each_point_by_its_own_frequency(monkeypatch):
    # The fastest points lie on the higher bands, so scan order reverses them
    points = [(6, 0.2, 0.35), (5, 0.5, 0.35), (2, 0.35, 0.35), (1, 0.2, 0.35)]
    f_expected = [4e9, 11e9, 6e9, 8e9]
    own = dict(zip(points, f_expected))
    plan = vco.scan_plan

    def checked(scan, f_scan, *args, **kwargs):
        assert [own[point] for point in scan] == list(f_scan)
        return plan(scan, f_scan, *args, **kwargs)

    monkeypatch.setattr(vco, "scan_plan", checked)
    scans = vco.scan_split(points, f_expected, parts=3)
    assert sorted(index for scan in scans for index in scan) == [0, 1, 2, 3]


def test_scan_arrange_by_control_steps_each_setting_once():
    points = [(4, 0.25, 0.35), (4, 0.40, 0.35), (5, 0.25, 0.35), (5, 0.40, 0.35),
              (7, 0.40, 0.35), (6, 0.25, 0.35)]
    order = vco.scan_arrange(points, list(range(6)), by_control=True)
    assert [points[index] for index in order] == [(4, 0.40, 0.35), (5, 0.40, 0.35),
                                                  (7, 0.40, 0.35), (4, 0.25, 0.35),
                                                  (5, 0.25, 0.35), (6, 0.25, 0.35)]
    assert vco.scan_arrange(points, list(range(6))) == [0, 1, 2, 3, 4, 5]


def test_scan_split_by_control_shortens_a_grid():
    points = [(band, vcoarse, 0.35) for band in range(4, 10) for vcoarse in (0.25, 0.30, 0.40)]
    f_expected = [6e9 * (1 + vcoarse) / (1 + 0.1 * band) for band, vcoarse, _ in points]

    def length(scans):
        total = 0.0
        for scan in scans:
            windows, step_ps = vco.scan_plan([points[index] for index in scan],
                                             [f_expected[index] for index in scan])
            total += windows[-1][1] / step_ps
        return total

    banded = vco.scan_split(points, f_expected, parts=2)
    grouped = vco.scan_split(points, f_expected, parts=2, by_control=True)
    assert sorted(index for scan in grouped for index in scan) == list(range(len(points)))
    for scan in grouped:
        settings = [points[index][1:] for index in scan]
        changes = sum(before != after for before, after in zip(settings, settings[1:]))
        assert changes == len(set(settings)) - 1
    assert length(grouped) < 0.9 * length(banded)


def test_scan_split_into_more_parts_than_points():
    points = [(3, 0.5, 0.35), (4, 0.2, 0.35)]
    scans = vco.scan_split(points, [9e9, 4e9], parts=3)
    assert sorted(scans) == [[0], [1]]


class StallingScan(FakeScan):
    """A scan that stops with a too-small step on the step to its third point, once."""

    def __call__(self, deck, workdir, name, timeout_s=3600, expect=()):
        if not self.runs:
            self.runs.append(None)
            start = float(re.search(r"^\* point +2 from +(\S+) ns", deck, re.M).group(1))
            with open(os.path.join(workdir, f"{name}.log"), "w") as handle:
                handle.write(f"doAnalyses: TRAN:  Timestep too small; time = {start * 1e-9:.5e}, "
                             f"timestep = 3.75e-24\n")
            raise vco.spice.SpiceError(f"{name}: timestep too small")
        return super().__call__(deck, workdir, name, timeout_s, expect)


def test_scan_steps_later_past_a_stall(tmp_path, monkeypatch):
    fake = StallingScan()
    monkeypatch.setattr(vco.spice, "run", fake)
    found = vco.ring_scan(write_header(tmp_path), "n.spice", str(tmp_path), "scan", SCAN_POINTS,
                          0.35, scan_expected())
    assert len(fake.runs) == 2
    windows, _ = vco.scan_plan(SCAN_POINTS, scan_expected())
    assert fake.runs[1]["starts"][1] == pytest.approx(windows[0][1], abs=1e-13)
    assert fake.runs[1]["starts"][2] == pytest.approx(windows[1][1] + vco.NUDGE_S, abs=1e-13)
    assert found == pytest.approx(scan_expected(), rel=2e-4)


def test_scan_stall_elsewhere_fails(tmp_path, monkeypatch):
    def stall(deck, workdir, name, timeout_s=3600, expect=()):
        with open(os.path.join(workdir, f"{name}.log"), "w") as handle:
            handle.write("doAnalyses: TRAN:  Timestep too small; time = 1.23456e-09\\n")
        raise vco.spice.SpiceError(f"{name}: timestep too small")

    monkeypatch.setattr(vco.spice, "run", stall)
    with pytest.raises(vco.spice.SpiceError):
        vco.ring_scan(write_header(tmp_path), "n.spice", str(tmp_path), "scan", SCAN_POINTS,
                      0.35, scan_expected())


class EnableStall(FakeScan):
    """A scan that stops with a too-small step on the ring's enable while its edge is
    faster than slowest."""

    def __init__(self, slowest=60e-12):
        super().__init__()
        self.slowest, self.edges = slowest, []

    def __call__(self, deck, workdir, name, timeout_s=3600, expect=()):
        low, high = re.search(r"^Ven +en +0 +pwl\(0 0 (\S+)p 0 (\S+)p", deck, re.M).groups()
        edge = (float(high) - float(low)) * 1e-12
        self.edges.append(edge)
        if edge < self.slowest - 1e-15:
            with open(os.path.join(workdir, f"{name}.log"), "w") as handle:
                handle.write("doAnalyses: TRAN:  Timestep too small; time = 1.1255e-10, "
                             "timestep = 6.275e-24\n")
            raise vco.spice.SpiceError(f"{name}: timestep too small")
        return super().__call__(deck, workdir, name, timeout_s, expect)


def test_scan_stopped_on_the_enable_takes_a_slower_edge(tmp_path, monkeypatch):
    fake = EnableStall()
    monkeypatch.setattr(vco.spice, "run", fake)
    found = vco.ring_scan(write_header(tmp_path), "n.spice", str(tmp_path), "scan", SCAN_POINTS,
                          0.35, scan_expected())
    assert fake.edges == pytest.approx([20e-12, 60e-12])
    assert found == pytest.approx(scan_expected(), rel=2e-4)


def test_scan_stopped_on_every_enable_edge_fails(tmp_path, monkeypatch):
    fake = EnableStall(slowest=1.0)
    monkeypatch.setattr(vco.spice, "run", fake)
    with pytest.raises(vco.spice.SpiceError):
        vco.ring_scan(write_header(tmp_path), "n.spice", str(tmp_path), "scan", SCAN_POINTS,
                      0.35, scan_expected())
    assert fake.edges == pytest.approx(list(vco.ENABLE_EDGES))


class StuckScan(FakeScan):
    """A scan that stops on the step to band 4 wherever that step lies."""

    def __call__(self, deck, workdir, name, timeout_s=3600, expect=()):
        points = re.findall(r"^\* point +(\d+) from +(\S+) ns: band +(\d+)", deck, re.M)
        steps = [float(start) for index, start, band in points if int(index) and band == "4"]
        if steps and not re.search(r"^\* point +0 from +\S+ ns: band +4,", deck, re.M):
            self.runs.append(None)
            with open(os.path.join(workdir, f"{name}.log"), "w") as handle:
                handle.write(f"doAnalyses: TRAN:  Timestep too small; time = "
                             f"{steps[0] * 1e-9:.5e}, timestep = 1.75e-24\n")
            raise vco.spice.SpiceError(f"{name}: timestep too small")
        return super().__call__(deck, workdir, name, timeout_s, expect)


def test_scan_splits_at_a_step_that_always_stalls(tmp_path, monkeypatch):
    fake = StuckScan()
    monkeypatch.setattr(vco.spice, "run", fake)
    found = vco.ring_scan(write_header(tmp_path), "n.spice", str(tmp_path), "scan", SCAN_POINTS,
                          0.35, scan_expected())
    runs = [run for run in fake.runs if run is not None]
    assert [run["bands"] for run in runs] == [[2, 2, 3], [4, 4]]
    assert fake.runs.count(None) == 3
    assert found == pytest.approx(scan_expected(), rel=2e-4)


# ------------------------------------------------------------------------------
# Supply pushing
# ------------------------------------------------------------------------------

def test_pushing_known_answer():
    # 7.002 to 6.585 GHz for a 35 mV drop is 170.2 %/V
    assert vco.pushing(7.002e9, 6.585e9, 0.700, 0.665) == pytest.approx(170.15, abs=0.01)


def test_pushing_sign_follows_the_frequency():
    assert vco.pushing(7.0e9, 7.07e9, 0.700, 0.665) == pytest.approx(-100 / 3.5, rel=1e-9)
    assert vco.pushing(7.0e9, 7.07e9, 0.700, 0.735) == pytest.approx(100 / 3.5, rel=1e-9)


@pytest.mark.parametrize("values", [(0.0, 7e9, 0.7, 0.665), (7e9, -7e9, 0.7, 0.665),
                                    (7e9, float("nan"), 0.7, 0.665), (7e9, 6.9e9, 0.7, 0.7),
                                    (7e9, 6.9e9, 0.0, 0.665)])
def test_pushing_refuses_bad_input(values):
    with pytest.raises(ValueError):
        vco.pushing(*values)


def test_coarse_at_known_answer():
    # f = f0 exp(a v) is exactly log-linear
    f0, a = 3e9, 2.0
    ends = (f0 * np.exp(a * vco.VCOARSE_LOW), f0 * np.exp(a * vco.VCOARSE_HIGH))
    assert vco.coarse_at(ends, f0 * np.exp(a * 0.331)) == pytest.approx(0.331, abs=1e-12)
    with pytest.raises(ValueError):
        vco.coarse_at(ends[::-1], 5e9)


@pytest.mark.parametrize("bow", [0.02, -0.02, 0.0])
def test_coarse_bowed_known_answer(bow):
    f_low, rise = 3e9, 0.4

    def frequency(share):
        return f_low * np.exp(rise * share + 4 * bow * share * (1 - share))

    ends = (frequency(0.0), frequency(1.0))
    vcoarse = vco.coarse_bowed(ends, bow, frequency(0.45))
    assert vcoarse == pytest.approx(vco.VCOARSE_LOW + 0.45 * 0.3, abs=1e-9)
    if bow == 0.0:
        assert vcoarse == pytest.approx(vco.coarse_at(ends, frequency(0.45)))
    with pytest.raises(ValueError):
        vco.coarse_bowed(ends[::-1], bow, 4e9)


def test_band_bow_interpolates_between_the_fine_bands():
    table = {band: (4e9, 6e9) for band in range(vco.BANDS)}
    middle = np.sqrt(4e9 * 6e9)
    fine = {(0, vco.VCOARSE_MID): [middle * np.exp(-0.01) * 1.01, middle * np.exp(-0.01) * 0.99],
            (31, vco.VCOARSE_MID): [middle * np.exp(0.02) * 1.01, middle * np.exp(0.02) * 0.99],
            (31, vco.VCOARSE_HIGH): [7e9, 6e9]}
    bow = vco.band_bow(table, fine)
    assert bow[0] == pytest.approx(-0.01, abs=1e-9)
    assert bow[31] == pytest.approx(0.02, abs=1e-9)
    assert bow[10] == pytest.approx(-0.01 + 0.03 * 10 / 31, abs=1e-9)
    with pytest.raises(ValueError):
        vco.band_bow(table, {(31, vco.VCOARSE_HIGH): [7e9, 6e9]})


def search_table(k=K, ratio=RATIO):
    low, high = band_ends(k, ratio)
    return {band: (low[band], high[band]) for band in range(vco.BANDS)}


@pytest.mark.parametrize("target", [7.0e9, 5.5e9, 9.5e9])
def test_lock_band_follows_the_search(target):
    table = search_table()
    middle = {band: np.sqrt(low * high) for band, (low, high) in table.items()}
    band, vcoarse = vco.lock_band(table, target)
    assert band == max(code for code in range(vco.BANDS) if middle[code] >= target)
    assert middle[band + 1] < target <= middle[band]
    assert vco.VCOARSE_LOW <= vcoarse <= vco.VCOARSE_MID
    low, high = table[band]
    assert low * (high / low) ** ((vcoarse - 0.2) / 0.3) == pytest.approx(target, rel=1e-9)


def test_lock_band_takes_a_neighbour_when_its_range_misses():
    # The search settles on band 5, whose range then starts just above the target
    table = search_table()
    target = 0.99 * np.sqrt(table[5][0] * table[5][1])
    table[5] = (target * 1.001, target * 1.3)
    band, vcoarse = vco.lock_band(table, target)
    assert band == 6
    assert table[6][0] < target < table[6][1]
    assert vcoarse == pytest.approx(vco.coarse_at(table[6], target))


def test_lock_band_falls_back_to_the_band_before():
    # Band 5 starts above the target and band 6 ends below it, so band 4 must take it
    table = search_table()
    target = 0.99 * np.sqrt(table[5][0] * table[5][1])
    table[5] = (target * 1.001, target * 1.3)
    table[6] = (target * 0.7, target * 0.999)
    band, _ = vco.lock_band(table, target)
    assert band == 4


def test_lock_band_takes_band_zero():
    # Above band 1's top and under band 0's middle, the search ends at code 0
    table = search_table()
    target = 1.1 * np.sqrt(table[0][0] * table[0][1])
    assert table[1][1] < target < table[0][1]
    band, vcoarse = vco.lock_band(table, target)
    assert band == 0
    assert vco.VCOARSE_MID < vcoarse <= vco.VCOARSE_HIGH


def test_lock_band_refuses_a_short_table_or_an_unreachable_target():
    table = search_table()
    with pytest.raises(ValueError, match="band 31"):
        vco.lock_band({band: ends for band, ends in table.items() if band != 31})
    with pytest.raises(ValueError, match="reaches"):
        vco.lock_band(table, 100e9)


class SupplyRing(FakeScan):
    """A ring whose frequency follows vcoarse and the supply named in each deck."""

    def __init__(self, push=1.2, offset=3e-3, tau=0.2e-9):
        super().__init__(offset=offset, tau=tau)
        self.push = push
        self.supplies = []

    def frequency(self, vcoarse, vdd):
        return 7.0e9 * np.exp(1.4 * (vcoarse - 0.33)) * (1 + self.push * (vdd - 0.7))

    def __call__(self, deck, workdir, name, timeout_s=3600, expect=()):
        vdd = float(re.search(r"^Vdd\s+vdd\s+0 pwl\(0 0 50p (\S+)\)", deck, re.M).group(1))
        vmid = float(re.search(r"^Vmid\s+vmid\s+0 (\S+)", deck, re.M).group(1))
        vfine = float(re.search(r"^Vfine\s+vfine\s+0 (\S+)", deck, re.M).group(1))
        vcoarse = float(re.search(r"^Vcoarse\s+vcoarse\s+0 (\S+)", deck, re.M).group(1))
        self.supplies.append((vdd, vmid, vfine, vcoarse))
        stop = float(re.search(r"^tran \S+ (\S+)n", deck, re.M).group(1)) * 1e-9
        edges = settling_edges(1 / self.frequency(vcoarse, vdd), stop, self.offset, self.tau)
        t = np.arange(0.0, stop, 2e-12)
        phase = np.interp(t, edges, np.arange(len(edges)))
        v = 0.5 * vdd * (1 + np.sin(2 * np.pi * phase))
        with open(os.path.join(workdir, expect[0]), "w") as handle:
            handle.write("time v(out) i(vdd)\n")
            for row in zip(t, v, np.full_like(t, -1e-4)):
                handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
        return ""


@pytest.mark.parametrize("push", [1.2, -0.6])
def test_supply_pushing_known_answer(tmp_path, monkeypatch, push):
    fake = SupplyRing(push=push)
    monkeypatch.setattr(vco.spice, "run", fake)
    ends = (fake.frequency(0.2, 0.7), fake.frequency(0.5, 0.7))
    result = vco.supply_pushing(write_header(tmp_path), "n.spice", str(tmp_path), 5, 0.30, ends,
                                0.7)
    # One run at the first guess, one at the corrected vcoarse, one at the lower supply
    assert len(fake.supplies) == 3
    assert fake.supplies[1][3] == pytest.approx(0.33, abs=1e-4)
    assert fake.supplies[2] == pytest.approx((0.665, 0.3325, 0.3325, fake.supplies[1][3]),
                                             abs=1e-4)
    assert fake.supplies[0][1:3] == pytest.approx((0.35, 0.35))
    assert result["push_pct_per_v"] == pytest.approx(100 * push, rel=2e-3)
    assert result["push_f_ghz"] == pytest.approx(7.0, rel=vco.PUSH_TOLERANCE)
    assert result["push_f_stepped_ghz"] == pytest.approx(
        result["push_f_ghz"] * (1 - 0.035 * push), rel=2e-4)
    assert result["push_band"] == 5
    assert result["push_vdd_v"] == pytest.approx(0.665)


class SteepRing(SupplyRing):
    """A ring whose log slope at 0.33 V is twice the slope between its ends."""

    def frequency(self, vcoarse, vdd):
        return (7.0e9 * np.exp(0.2 * np.tanh((vcoarse - 0.33) / 0.08))
                * (1 + self.push * (vdd - 0.7)))


def test_supply_pushing_follows_the_local_slope(tmp_path, monkeypatch):
    fake = SteepRing()
    monkeypatch.setattr(vco.spice, "run", fake)
    ends = (fake.frequency(0.2, 0.7), fake.frequency(0.5, 0.7))
    first = vco.coarse_at(ends, 7.0e9)
    assert fake.frequency(first, 0.7) / 7.0e9 - 1 > 0.03
    result = vco.supply_pushing(write_header(tmp_path), "n.spice", str(tmp_path), 5, first, ends,
                                0.7)
    assert result["push_vcoarse_v"] == pytest.approx(0.33, abs=2e-3)
    assert result["push_pct_per_v"] == pytest.approx(120, rel=2e-3)
    nominal = [supply for supply in fake.supplies if supply[0] == 0.7]
    assert len({supply[3] for supply in nominal}) <= vco.PUSH_RUNS


def test_supply_pushing_refuses_a_drifting_ring(tmp_path, monkeypatch):
    fake = SupplyRing(offset=1e-2, tau=20e-9)
    monkeypatch.setattr(vco.spice, "run", fake)
    ends = (fake.frequency(0.2, 0.7), fake.frequency(0.5, 0.7))
    with pytest.raises(vco.Unsettled):
        vco.supply_pushing(write_header(tmp_path), "n.spice", str(tmp_path), 5, 0.33, ends, 0.7)


def test_supply_pushing_refuses_a_target_out_of_reach(tmp_path, monkeypatch):
    fake = SupplyRing()
    monkeypatch.setattr(vco.spice, "run", fake)
    # Ends that claim twice the true slope leave the search oscillating about the target
    ends = (fake.frequency(0.2, 0.7) * 1.5, fake.frequency(0.5, 0.7) / 1.5)
    with pytest.raises(ValueError):
        vco.supply_pushing(write_header(tmp_path), "n.spice", str(tmp_path), 5, 0.45, ends, 0.7)


def test_supply_pushing_refuses_a_lock_point_off_the_coarse_range(tmp_path, monkeypatch):
    fake = SupplyRing()
    monkeypatch.setattr(vco.spice, "run", fake)
    # Nearly flat ends send the correction far below 0.2 V
    with pytest.raises(ValueError, match="outside the coarse range"):
        vco.supply_pushing(write_header(tmp_path), "n.spice", str(tmp_path), 5, 0.45,
                           (6.9e9, 7.1e9), 0.7)
    assert [supply[3] for supply in fake.supplies] == pytest.approx([0.45] * len(fake.supplies))


def test_supply_pushing_fails_without_a_record(tmp_path, monkeypatch):
    def silent(deck, workdir, name, timeout_s=3600, expect=()):
        with open(os.path.join(workdir, f"{name}.log"), "w") as handle:
            handle.write("Error: incomplete or empty netlist\n")
        raise vco.spice.SpiceError(f"{name}: no output file {expect[0]}")

    monkeypatch.setattr(vco.spice, "run", silent)
    with pytest.raises(vco.spice.SpiceError):
        vco.supply_pushing(write_header(tmp_path), "n.spice", str(tmp_path), 5, 0.33,
                           (5e9, 9e9), 0.7)


# ------------------------------------------------------------------------------
# Band map
# ------------------------------------------------------------------------------

MAP_BANDS = (0, 1, 2, 4, 8, 15, 16, 31)
WEIGHTS = (0.11, 0.23, 0.46, 0.92, 1.85)


def bank_ring(band, f0=11e9, bow=-0.3, scale=1.0):
    """A ring whose bits weigh a little off binary, with a bowed period."""
    added = sum(weight for bit, weight in enumerate(WEIGHTS) if band >> bit & 1)
    return f0 / (1 + scale * added + bow * (band / 31) ** 2)


def test_full_bank_law_known_answer():
    bank = vco.Bank({band: bank_ring(band) for band in MAP_BANDS})
    assert bank.worst < 1e-9
    for band in range(vco.BANDS):
        assert bank.frequency(band) == pytest.approx(bank_ring(band), rel=1e-9)
    assert bank.share(0) == 0.0
    assert bank.share(31) == pytest.approx(sum(WEIGHTS) - 0.3, rel=1e-9)


def test_bank_law_at_another_setting_scales_the_reference():
    reference = vco.Bank({band: bank_ring(band) for band in MAP_BANDS})
    ends = {band: bank_ring(band, f0=8e9) for band in (0, 31)}
    bank = vco.Bank(ends, reference)
    for band in range(vco.BANDS):
        assert bank.frequency(band) == pytest.approx(bank_ring(band, f0=8e9), rel=1e-9)
    stretched = vco.Bank({band: 1.0 / (1 / bank_ring(band, f0=8e9) * 1.0
                                       + 0.2 * reference.share(band) / 8e9)
                          for band in (0, 16, 31)}, reference)
    assert stretched.worst < 1e-9
    assert stretched.share(31) > reference.share(31)


def test_bank_reports_a_band_off_the_law_in_either_order():
    frequencies = {band: bank_ring(band) for band in MAP_BANDS}
    frequencies[15] *= 1.01
    forward = vco.Bank(frequencies)
    backward = vco.Bank(dict(reversed(list(frequencies.items()))))
    assert forward.worst == pytest.approx(backward.worst)
    assert 0.002 < forward.worst < 0.01


@pytest.mark.parametrize("frequencies", [
    {band: bank_ring(band) for band in MAP_BANDS[:-1]},
    {band: bank_ring(band) for band in (0, 1, 2, 3, 4, 5, 6, 7, 24, 31)},
    {**{band: bank_ring(band) for band in MAP_BANDS}, 4: float("nan")},
    {**{band: bank_ring(band) for band in MAP_BANDS}, 8: -1.0},
    {band: bank_ring(31 - band) for band in MAP_BANDS},
])
def test_full_bank_of_too_few_garbled_or_rising_bands_fails(frequencies):
    with pytest.raises(ValueError):
        vco.Bank(frequencies)


def test_bank_at_another_setting_needs_two_distinct_bands():
    reference = vco.Bank({band: bank_ring(band) for band in MAP_BANDS})
    with pytest.raises(ValueError):
        vco.Bank({16: 4e9}, reference)
    with pytest.raises(ValueError):
        vco.Bank({0: 4e9, 31: 9e9}, reference)


def test_band_terms_reject_a_code_outside_the_bank():
    with pytest.raises(ValueError):
        vco.bank_terms(32)

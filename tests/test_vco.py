# ==============================================================================
# test_vco.py : ring band-table and tuning-gain figures
# ==============================================================================

import os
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

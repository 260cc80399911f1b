# ==============================================================================
# test_mismatch.py : mismatch bench seeds, cycles and figures
# ==============================================================================

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("mismatch", os.path.join(ROOT, "benches",
                                                                     "mismatch.py"))
mismatch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mismatch)

VDD = 0.7
PDK_TT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7", "models", "ngspice",
                      "7nm_TT.pm")


# ------------------------------------------------------------------------------
# Threshold spread
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("nfin, length, sigma", [
    (1, 21e-9, 0.025), (4, 21e-9, 0.0125), (1, 84e-9, 0.0125), (32, 84e-9, 0.025 / math.sqrt(128)),
])
def test_sigma_known_answers(nfin, length, sigma):
    assert mismatch.sigma_vt(nfin, length) == pytest.approx(sigma, rel=1e-12)


@pytest.mark.parametrize("nfin, length", [(0, 21e-9), (2, 0.0), (-1, 21e-9)])
def test_sigma_needs_a_real_device(nfin, length):
    with pytest.raises(ValueError):
        mismatch.sigma_vt(nfin, length)


@pytest.mark.parametrize("text, value", [("21n", 21e-9), ("84N", 84e-9), ("0.042u", 42e-9),
                                         ("6.3e-8", 63e-9)])
def test_lengths(text, value):
    assert mismatch.parse_length(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("line", [
    "N1 d g s b nmos_rvt nfin=2",
    "N1 d g s b nmos_rvt l=21n",
    "N1 d g s b nmos_rvt l=21n nfin=two",
    "N1 d g s b nmos_rvt l=21x nfin=2",
])
def test_garbled_device_line_fails(line):
    with pytest.raises(ValueError):
        mismatch.device_size(line)


def test_device_size():
    nfin, length = mismatch.device_size("Nps psrc pbias vdd vdd pmos_rvt l=84n nfin=32")
    assert nfin == 32
    assert length == pytest.approx(84e-9, rel=1e-12)


# ------------------------------------------------------------------------------
# Seeded netlists
# ------------------------------------------------------------------------------

def library(fins=(1, 2), lengths=("21n", "84n"), count=2):
    """Every cell the bench needs, each with devices of the given sizes and one resistor."""
    found = {}
    for cell in mismatch.MISMATCHED + mismatch.NOMINAL:
        lines = [f"N{cell[:2]}{index} d g s b nmos_rvt l={lengths[index % len(lengths)]} "
                 f"nfin={fins[index % len(fins)]}" for index in range(count)]
        lines.append("Rk1 vdd dump r='2meg *rscale'")
        found[cell] = (["vdd", "vss", "a"], lines)
    return found


def offsets_of(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


def test_every_mismatched_device_gets_an_offset():
    text, drawn = mismatch.seeded_netlist(library(count=3), 4)
    blocks = dict(re.findall(r"(?s)\.subckt (\S+) [^\n]*\n(.*?)\.ends", text))
    for cell in mismatch.MISMATCHED:
        assert blocks[cell].count("delvtrand=") == 3
        assert "Rk1 vdd dump r='2meg *rscale'\n" in blocks[cell]
    assert "delvtrand" not in blocks["refbuf"]
    assert len(drawn) == 3 * len(mismatch.MISMATCHED)
    assert sorted(offsets_of(text)) == pytest.approx(sorted(drawn.values()), rel=1e-6)


def test_seeds_repeat_and_differ():
    first, _ = mismatch.seeded_netlist(library(), 3)
    again, _ = mismatch.seeded_netlist(library(), 3)
    other, _ = mismatch.seeded_netlist(library(), 4)
    assert first == again
    assert offsets_of(first) != offsets_of(other)


@pytest.mark.parametrize("nfin, length, sigma", [(1, "21n", 0.025), (4, "84n", 0.00625)])
def test_spread_follows_the_device_area(nfin, length, sigma):
    _, drawn = mismatch.seeded_netlist(library((nfin,), (length,), count=2500), 7)
    values = np.array(list(drawn.values()))
    assert np.std(values) == pytest.approx(sigma, rel=0.03)
    assert abs(np.mean(values)) < 4 * sigma / math.sqrt(len(values))


def test_missing_cell_fails():
    cells = library()
    del cells["cp_coarse"]
    with pytest.raises(ValueError, match="no subcircuit cp_coarse"):
        mismatch.seeded_netlist(cells, 1)


def test_cells_without_devices_fail():
    cells = {cell: (["a"], ["Rk1 a 0 1k"]) for cell in mismatch.MISMATCHED + mismatch.NOMINAL}
    with pytest.raises(ValueError, match="no device"):
        mismatch.seeded_netlist(cells, 1)


def test_device_with_its_own_offset_fails():
    cells = library()
    ports, lines = cells["pfd"]
    cells["pfd"] = (ports, lines + ["Nx d g s b nmos_rvt l=21n nfin=1 delvtrand=0.01"])
    with pytest.raises(ValueError, match="already sets delvtrand"):
        mismatch.seeded_netlist(cells, 1)


# ------------------------------------------------------------------------------
# Cycles
# ------------------------------------------------------------------------------

def ramp(t, middle, rise):
    return VDD * np.clip((t - middle) / rise + 0.5, 0.0, 1.0)


def record(error=5e-12, charge=40e-18, edge=0.53e-9, stop=1.4e-9, pulse=0.1e-9, start=0.0):
    """Reference and divider edges error apart at half supply, and one coarse current pulse
    holding charge. The divider's edge is four times slower, so that the error is right only
    at half supply."""
    t = np.arange(start, stop, 0.5e-12)
    ref = ramp(t, edge, 5e-12)
    div = ramp(t, edge + error, 20e-12)
    current = np.where((t >= edge + 0.05e-9) & (t < edge + 0.05e-9 + pulse), charge / pulse, 0.0)
    return {"time": t, "v(ref)": ref, "v(div)": div, "i(vcoarse)": current}


@pytest.mark.parametrize("error", [7e-12, -7e-12, 0.0])
def test_cycle_known_answer(error):
    measured, charge = mismatch.cycle(record(error=error, charge=-40e-18), VDD)
    assert measured == pytest.approx(error, abs=0.05e-12)
    assert charge == pytest.approx(-40e-18, rel=0.01, abs=0)


def test_cycle_window_holds_only_the_first_cycle():
    wave = record(charge=40e-18)
    late = (wave["time"] > 0.53e-9 + mismatch.CHARGE_WINDOW)
    wave["i(vcoarse)"] = wave["i(vcoarse)"] + np.where(late, 1e-6, 0.0)
    assert mismatch.cycle(wave, VDD)[1] == pytest.approx(40e-18, rel=0.01, abs=0)


def test_cycle_short_record_fails():
    with pytest.raises(ValueError, match="before its window"):
        mismatch.cycle(record(stop=1.0e-9), VDD)


@pytest.mark.parametrize("column", ["v(ref)", "v(div)"])
def test_cycle_without_an_edge_fails(column):
    wave = record()
    wave[column] = np.zeros_like(wave["time"])
    with pytest.raises(ValueError, match="no reference or divider edge"):
        mismatch.cycle(wave, VDD)


def test_cycle_record_starting_inside_the_window_fails():
    with pytest.raises(ValueError, match="inside its window"):
        mismatch.cycle(record(start=0.45e-9), VDD)


def test_cycle_missing_column_fails():
    wave = record()
    del wave["i(vcoarse)"]
    with pytest.raises(ValueError, match="no column i\\(vcoarse\\)"):
        mismatch.cycle(wave, VDD)


@pytest.mark.parametrize("zero", [4e-12, -6e-12])
def test_zero_point_known_answer(zero):
    # Down current 9 uA left of zero error, up current 7 uA right of it
    def charge(error):
        return (7e-6 if error > 0 else 9e-6) * error - 8e-6 * zero
    cycles = [(error, charge(error)) for error in mismatch.SKEWS]
    expected = zero * 8 / (7 if zero > 0 else 9)
    assert mismatch.zero_point(cycles) == pytest.approx(expected, abs=1e-15)


def test_zero_point_of_a_reversed_pump_fails():
    with pytest.raises(ValueError, match="does not rise"):
        mismatch.zero_point([(-10e-12, 80e-18), (0.0, 0.0), (10e-12, -80e-18)])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def offsets(planted=None):
    values = {(seed, level): 1e-12 * (0.1 * seed - 0.5) for seed in mismatch.SEEDS
              for level in mismatch.VCOARSE}
    values.update(planted or {})
    return values


@pytest.mark.parametrize("first, second", [(-7e-12, 6e-12), (6e-12, -7e-12)])
def test_worst_by_magnitude_in_both_orders(first, second):
    planted = {(3, 0.20): first, (5, 0.50): second}
    result = mismatch.figures(offsets(planted))
    key = (3, 0.20) if abs(first) > abs(second) else (5, 0.50)
    assert result["offset_ps"] == pytest.approx(7.0, abs=1e-9)
    assert result["offset_signed_ps"] == pytest.approx(-7.0, abs=1e-9)
    assert (result["offset_seed"], result["offset_vcoarse_v"]) == key


def test_positive_worst_keeps_its_sign():
    result = mismatch.figures(offsets({(9, 0.35): 9.5e-12, (2, 0.20): -3e-12}))
    assert result["offset_ps"] == pytest.approx(9.5, abs=1e-9)
    assert result["offset_signed_ps"] == pytest.approx(9.5, abs=1e-9)
    assert result["offset_seed9_ps"] == pytest.approx(9.5, abs=1e-9)
    assert result["offset_seed2_ps"] == pytest.approx(-3.0, abs=1e-9)


def test_spread_and_mean():
    values = {(seed, level): (1e-12 * seed if level == 0.35 else 0.0) for seed in mismatch.SEEDS
              for level in mismatch.VCOARSE}
    result = mismatch.figures(values)
    assert result["offset_sigma_ps"] == pytest.approx(np.std(np.arange(1, 11)), rel=1e-9)
    assert result["offset_mean_ps"] == pytest.approx(5.5 / 3, rel=1e-9)


def test_missing_offset_fails():
    values = offsets()
    del values[(10, 0.50)]
    with pytest.raises(ValueError, match="no offset for seed 10 at vcoarse 0.50"):
        mismatch.figures(values)


def test_non_finite_offset_fails():
    with pytest.raises(ValueError, match="not finite"):
        mismatch.figures(offsets({(1, 0.35): float("nan")}))


# ------------------------------------------------------------------------------
# delvtrand check
# ------------------------------------------------------------------------------

def check_log(nmos=(0.3553, 0.3303), pmos=(-0.3180, -0.2930)):
    return "\n".join(f"@n{index}[vth] = {value:.6e}"
                     for index, value in enumerate(nmos + pmos, start=1)) + "\n"


def test_threshold_shift_known_answer():
    assert mismatch.threshold_shift(check_log()) == pytest.approx((0.025, 0.025), abs=1e-9)


@pytest.mark.parametrize("log", [
    check_log(nmos=(0.3553, 0.3553)),
    check_log(pmos=(-0.3180, -0.3180)),
    check_log(nmos=(0.3553, 0.3803)),
    check_log(nmos=(0.3553, 0.3428)),
])
def test_device_that_does_not_move_fails(log):
    with pytest.raises(ValueError, match="moved the"):
        mismatch.threshold_shift(log)


def test_threshold_shift_needs_every_line():
    with pytest.raises(mismatch.spice.SpiceError, match="printed 0 times"):
        mismatch.threshold_shift(check_log().replace("@n3", "@nx"))


@pytest.mark.skipif(shutil.which("ngspice") is None or not os.path.isfile(PDK_TT),
                    reason="ngspice or the ASAP7 models are not installed")
def test_delvtrand_moves_one_device(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {PDK_TT}\n.temp 25\n")
    log = mismatch.spice.run(mismatch.DVT_DECK.format(header=header, half=0.35, vdd=0.7,
                                                      step=mismatch.DVT_STEP),
                             str(tmp_path), "delvtrand")
    assert mismatch.threshold_shift(log) == pytest.approx((0.025, 0.025), abs=0.5e-3)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_stop_time_known_answer():
    assert mismatch.stop_time() == pytest.approx(1.25e-9, rel=1e-12)


def test_deck_is_filled():
    text = mismatch.deck("/h/header.spice", "/n/cells.spice", VDD, "cycle")
    assert not re.search(r"\$\{", text)
    assert ".include /h/header.spice" in text and ".include /n/cells.spice" in text
    assert text.count("tran 10p") == len(mismatch.VCOARSE) * len(mismatch.SKEWS)
    for level in mismatch.VCOARSE:
        assert f"alter vcoarse dc = {level:.4f}" in text
    stops = [float(value) for value in re.findall(r"tran 10p (\S+)", text)]
    assert stops == [pytest.approx(1.25e-9, rel=1e-4)] * len(stops)


# ------------------------------------------------------------------------------
# Whole bench around a stand-in simulator
# ------------------------------------------------------------------------------

def planted(seed, level):
    return 1e-12 * ((seed - 5.2) * 1.3 + 4 * (level - 0.35))


def run_bench(monkeypatch, capsys, tmp_path, netlist_cells=None, garble=None, dvt_log=None):
    cells = netlist_cells or library()
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(f".subckt {name} {' '.join(ports)}\n" + "\n".join(lines) + "\n.ends"
                                 for name, (ports, lines) in cells.items()) + "\n")

    def run(text, workdir, name, expect=()):
        if name == "delvtrand":
            return check_log() if dvt_log is None else dvt_log
        seed = int(re.search(r"seed(\d+)$", workdir).group(1))
        for level in mismatch.VCOARSE:
            for index, skew in enumerate(mismatch.SKEWS):
                # 8 uA either side of the planted zero
                wave = record(error=skew, charge=8e-6 * (skew - planted(seed, level)))
                path = os.path.join(workdir, mismatch.record_name("cycle", level, index))
                with open(path, "w") as handle:
                    handle.write(" ".join(wave) + "\n")
                    for row in zip(*wave.values()):
                        handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
                if garble == (seed, level, index):
                    with open(path, "a") as handle:
                        handle.write("1.0 2.0\n")
        return ""

    for name, value in (("SIGNOFF_HEADER", str(tmp_path / "header.spice")),
                        ("SIGNOFF_NETLIST", str(netlist)), ("SIGNOFF_DIR", str(tmp_path / "run")),
                        ("SIGNOFF_VDD", str(VDD))):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(mismatch.spice, "run", run)
    mismatch.main()
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in capsys.readouterr().out.splitlines()}


def test_bench_prints_the_planted_worst(monkeypatch, capsys, tmp_path):
    figures = run_bench(monkeypatch, capsys, tmp_path)
    worst = max((planted(seed, level) for seed in mismatch.SEEDS for level in mismatch.VCOARSE),
                key=abs)
    assert figures["offset_ps"] == pytest.approx(abs(worst) * 1e12, abs=0.02)
    assert figures["offset_signed_ps"] == pytest.approx(worst * 1e12, abs=0.02)
    assert figures["offset_seed"] == 10
    assert figures["offset_vcoarse_v"] == pytest.approx(0.5)
    assert figures["dvt_shift_nmos_mv"] == pytest.approx(25.0, abs=1e-3)


def test_bench_garbled_record_fails(monkeypatch, capsys, tmp_path):
    with pytest.raises(ValueError, match="fields"):
        run_bench(monkeypatch, capsys, tmp_path, garble=(4, 0.35, 1))


def test_bench_stops_when_delvtrand_does_nothing(monkeypatch, capsys, tmp_path):
    with pytest.raises(ValueError, match="moved the NMOS"):
        run_bench(monkeypatch, capsys, tmp_path, dvt_log=check_log(nmos=(0.3553, 0.3553)))


def test_bench_without_signoff_fails():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join("benches", "mismatch.py")], cwd=ROOT,
                            capture_output=True, text=True, timeout=60, env=environment)
    assert result.returncode != 0
    assert "mismatch:" in result.stderr

# ==============================================================================
# test_preset.py : preset bench settling on synthetic records
# ==============================================================================

import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("preset", os.path.join(ROOT, "benches", "preset.py"))
preset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(preset)

VCMID = 0.35
TAU = 50e-9


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def record(final_offset=0.0, start=0.0, tau=TAU, vcmid_drift=0.0, stop=1e-6):
    """vcmid rising within a few ns, and vcoarse relaxing from start to vcmid + final_offset."""
    t = np.linspace(0, stop, 4001)
    vcmid = VCMID * (1 - np.exp(-t / 2e-9)) + vcmid_drift * t / stop
    final = VCMID + final_offset
    vcoarse = final + (start - final) * np.exp(-t / tau)
    return {"time": t, "v(vcoarse)": vcoarse, "v(vcmid)": vcmid}


def gear_table(locked=8e-6, geared=32e-6, slope=0.0, up_share=1.0):
    """Pump currents against the held output, each falling by slope per volt from vcmid."""
    v = np.linspace(0.10, 0.60, 101)
    fall = 1 - slope * (v - VCMID)
    return {"v-sweep": v, "i(vup)": locked * up_share * fall, "i(vdn)": -locked * fall,
            "i(vupg)": geared * up_share * fall, "i(vdng)": -geared * fall}


def gear(table, vcmid=VCMID):
    columns = [table[name] for name in preset.GEAR_COLUMNS]
    return preset.gear_figures(table["v-sweep"], columns, vcmid)


def headroom(table, vcmid=VCMID):
    columns = [table[name] for name in preset.GEAR_COLUMNS]
    return preset.headroom_figures(table["v-sweep"], columns, vcmid)


def range_table(rep_offset=0.0, dump_offset=0.0, floor=None, low=0.10, high=0.60):
    """Replica and dump nodes following out with fixed offsets, or held at floor below it."""
    v = np.linspace(low, high, int(round((high - low) / 0.005)) + 1)
    rep = v + rep_offset
    dump = v + dump_offset
    if floor is not None:
        rep = np.maximum(rep, floor)
    return {"v-sweep": v, "v(xcp.rep)": rep, "v(xcp.dump)": dump}


def tracking(table):
    return preset.tracking_figures(table["v-sweep"], table["v(xcp.rep)"], table["v(xcp.dump)"])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_settles_on_vcmid():
    figures = preset.figures(record())
    assert figures["settle_ns"] == pytest.approx(TAU * math.log(VCMID / 0.020) * 1e9, rel=2e-3)
    assert figures["vcmid_v"] == pytest.approx(VCMID, abs=1e-9)
    assert figures["vcoarse_offset_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("offset", [0.015, -0.015])
def test_offset_end_is_timed_against_vcmid(offset):
    # An end value 15 mV off vcmid reaches the 20 mV band later from one side and
    # earlier from the other than it would reach its own end value.
    figures = preset.figures(record(final_offset=offset))
    swing = VCMID + offset
    expected = TAU * math.log(swing / (0.020 + offset)) * 1e9
    own = TAU * math.log(swing / 0.020) * 1e9
    assert figures["settle_ns"] == pytest.approx(expected, rel=2e-3)
    assert abs(figures["settle_ns"] - own) > 10
    assert figures["vcoarse_offset_mv"] == pytest.approx(offset * 1e3, abs=1e-3)


def test_from_above():
    figures = preset.figures(record(start=0.7, tau=20e-9))
    assert figures["settle_ns"] == pytest.approx(20 * math.log(0.35 / 0.020), rel=2e-3)


def test_slower_record_takes_longer():
    assert (preset.figures(record(tau=80e-9))["settle_ns"]
            > preset.figures(record(tau=40e-9))["settle_ns"] * 1.9)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0.025, -0.025])
def test_end_off_vcmid_fails(offset):
    with pytest.raises(ValueError, match="from vcmid"):
        preset.figures(record(final_offset=offset))


def test_still_drifting_fails():
    # Reaches the band only in the last tenth of the record
    with pytest.raises(ValueError, match="last tenth"):
        preset.figures(record(tau=330e-9))


def test_drifting_vcmid_fails():
    with pytest.raises(ValueError, match="vcmid is still moving"):
        preset.figures(record(vcmid_drift=0.020))


def test_missing_column_fails():
    wave = record()
    del wave["v(vcmid)"]
    with pytest.raises(KeyError):
        preset.figures(wave)


def test_bench_without_signoff_fails():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join("benches", "preset.py")], cwd=ROOT,
                            capture_output=True, text=True, timeout=60, env=environment)
    assert result.returncode != 0
    assert "preset:" in result.stderr


def test_slowly_drifting_vcmid_is_accepted():
    # 6 mV over the record moves vcmid by 0.6 mV in the last tenth, inside 1 mV.
    figures = preset.figures(record(vcmid_drift=0.006))
    assert figures["vcmid_v"] == pytest.approx(VCMID + 0.006, abs=1e-9)
    assert figures["settle_ns"] == pytest.approx(TAU * math.log(VCMID / 0.014) * 1e9, rel=2e-3)


# ------------------------------------------------------------------------------
# Whole bench around a stand-in simulator
# ------------------------------------------------------------------------------

def write_table(path, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run_bench(monkeypatch, capsys, tmp_path, wave, table=None, vcmid_log=f"v(vcmid) = {VCMID}",
              stops=0, tracks=None):
    table = gear_table() if table is None else table
    tracks = range_table() if tracks is None else tracks
    edges = []

    def run(text, workdir, name, expect=()):
        if name.startswith("preset"):
            assert expect == ["preset.txt"]
            edges.append(text.split("Ven     en      0 pwl(0 0 ")[1].split("p")[0])
            if len(edges) <= stops:
                raise preset.spice.SpiceError(f"{name}: 'Timestep too small' in {name}.log")
            write_table(os.path.join(workdir, "preset.txt"), wave)
            return ""
        if name == "range":
            assert expect == ["range.txt"]
            assert "xcp     vdd 0 low low vdd low vcmid ibias_c out" in text
            write_table(os.path.join(workdir, "range.txt"), tracks)
            return ""
        assert name == "gear" and expect == ["gear.txt"]
        assert "cp_coarse" in text and "vdd vdd ibf3" in text
        write_table(os.path.join(workdir, "gear.txt"), table)
        return vcmid_log

    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(preset.spice, "run", run)
    preset.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert edges == [str(edge) for edge in preset.ENABLE_EDGES_PS[:stops + 1]]
    return figures


def test_bench_prints_its_figures(monkeypatch, capsys, tmp_path):
    figures = run_bench(monkeypatch, capsys, tmp_path, record(final_offset=0.015))
    assert float(figures["settle_ns"]) == pytest.approx(TAU * math.log(0.365 / 0.035) * 1e9,
                                                        abs=0.3)
    assert float(figures["vcmid_v"]) == pytest.approx(VCMID, abs=1e-4)
    assert float(figures["vcoarse_offset_mv"]) == pytest.approx(15.0, abs=0.01)
    assert float(figures["icp_c_ua"]) == pytest.approx(8.0, rel=1e-3)
    assert float(figures["icp_c_geared_ua"]) == pytest.approx(32.0, rel=1e-3)
    assert float(figures["gear_ratio"]) == pytest.approx(4.0, rel=1e-3)
    assert float(figures["up_down_min"]) == pytest.approx(1.0, rel=1e-3)
    assert float(figures["droop_pct"]) == pytest.approx(0.0, abs=1e-3)
    assert float(figures["servo_slope_min"]) == pytest.approx(1.0, rel=1e-3)
    assert float(figures["follower_error_mv"]) == pytest.approx(0.0, abs=1e-3)


def test_bench_prints_tracking_and_headroom(monkeypatch, capsys, tmp_path):
    figures = run_bench(monkeypatch, capsys, tmp_path, record(),
                        table=gear_table(slope=0.5, up_share=1.1),
                        tracks=range_table(rep_offset=0.004, floor=0.25))
    assert float(figures["up_down_max"]) == pytest.approx(1.1, rel=1e-3)
    assert float(figures["droop_pct"]) == pytest.approx(10.0, rel=1e-3)
    assert float(figures["servo_error_mv"]) == pytest.approx(100.0, rel=1e-3)
    assert float(figures["servo_slope_min"]) == pytest.approx(0.0, abs=1e-6)
    assert float(figures["follower_slope_min"]) == pytest.approx(1.0, rel=1e-6)


def test_bench_needs_the_range_columns(monkeypatch, capsys, tmp_path):
    tracks = range_table()
    del tracks["v(xcp.dump)"]
    with pytest.raises(ValueError, match="no column v\\(xcp.dump\\)"):
        run_bench(monkeypatch, capsys, tmp_path, record(), tracks=tracks)


def test_stopped_run_takes_the_next_enable_edge(monkeypatch, capsys, tmp_path):
    figures = run_bench(monkeypatch, capsys, tmp_path, record(), stops=2)
    assert figures["enable_edge_ps"] == str(preset.ENABLE_EDGES_PS[2])
    assert float(figures["settle_ns"]) == pytest.approx(TAU * math.log(VCMID / 0.020) * 1e9,
                                                        abs=0.3)


def test_run_that_stops_on_every_edge_fails(monkeypatch, capsys, tmp_path):
    with pytest.raises(preset.spice.SpiceError, match="Timestep"):
        run_bench(monkeypatch, capsys, tmp_path, record(), stops=len(preset.ENABLE_EDGES_PS))


# ------------------------------------------------------------------------------
# Coarse pump gears
# ------------------------------------------------------------------------------

def test_gear_known_answer():
    figures = gear(gear_table())
    assert figures["icp_c_ua"] == pytest.approx(8.0, rel=1e-9)
    assert figures["icp_c_geared_ua"] == pytest.approx(32.0, rel=1e-9)
    assert figures["gear_ratio"] == pytest.approx(4.0, rel=1e-9)
    assert figures["icp_c_mismatch_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["icp_c_geared_mismatch_pct"] == pytest.approx(0.0, abs=1e-9)


def test_gear_read_at_vcmid():
    # Currents fall 50% per volt above vcmid, so a reading taken anywhere else is off
    table = gear_table(slope=0.5)
    assert gear(table)["icp_c_ua"] == pytest.approx(8.0, rel=1e-6)
    assert gear(table, vcmid=0.45)["icp_c_ua"] == pytest.approx(8.0 * 0.95, rel=1e-6)
    assert gear(table, vcmid=0.45)["gear_ratio"] == pytest.approx(4.0, rel=1e-6)


def test_gear_ratio_follows_the_geared_current():
    assert gear(gear_table(geared=16e-6))["gear_ratio"] == pytest.approx(2.0, rel=1e-9)
    assert gear(gear_table(locked=16e-6))["gear_ratio"] == pytest.approx(2.0, rel=1e-9)


def test_gear_mismatch_sign():
    # Up 10% above down gives +9.52% of the mean, in both gears
    figures = gear(gear_table(up_share=1.1))
    assert figures["icp_c_mismatch_pct"] == pytest.approx(200 * 0.1 / 2.1, rel=1e-9)
    assert figures["icp_c_geared_mismatch_pct"] == pytest.approx(200 * 0.1 / 2.1, rel=1e-9)
    assert gear(gear_table(up_share=0.9))["icp_c_mismatch_pct"] < 0


@pytest.mark.parametrize("column", ["i(vup)", "i(vdn)", "i(vupg)", "i(vdng)"])
def test_gear_dead_or_reversed_pump_fails(column):
    table = gear_table()
    table[column] = -table[column]
    with pytest.raises(ValueError, match="sources"):
        gear(table)


def test_gear_vcmid_outside_the_sweep_fails():
    with pytest.raises(ValueError, match="outside the sweep"):
        gear(gear_table(), vcmid=0.65)


def test_bench_needs_both_columns(monkeypatch, capsys, tmp_path):
    wave = record()
    del wave["v(vcmid)"]
    with pytest.raises(ValueError, match="v\\(vcmid\\)"):
        run_bench(monkeypatch, capsys, tmp_path, wave)


def test_bench_needs_every_gear_column(monkeypatch, capsys, tmp_path):
    table = gear_table()
    del table["i(vdng)"]
    with pytest.raises(ValueError, match="no column i\\(vdng\\)"):
        run_bench(monkeypatch, capsys, tmp_path, record(), table=table)


def test_bench_needs_vcmid_printed_once(monkeypatch, capsys, tmp_path):
    with pytest.raises(preset.spice.SpiceError, match="printed 0 times"):
        run_bench(monkeypatch, capsys, tmp_path, record(), vcmid_log="")


def test_bench_garbled_gear_table_fails(monkeypatch, capsys, tmp_path):
    table = gear_table()
    table["i(vup)"] = table["i(vup)"] * np.nan
    with pytest.raises(ValueError, match="non-finite"):
        run_bench(monkeypatch, capsys, tmp_path, record(), table=table)


# ------------------------------------------------------------------------------
# Headroom and up/down ratio over the coarse range
# ------------------------------------------------------------------------------

def test_headroom_known_answer():
    # Both currents fall 50% per volt above vcmid, so 10% at 0.55 V, and rise below it
    figures = headroom(gear_table(slope=0.5))
    assert figures["droop_pct"] == pytest.approx(10.0, rel=1e-6)
    assert figures["droop_geared_pct"] == pytest.approx(10.0, rel=1e-6)
    assert figures["up_down_min"] == pytest.approx(1.0, rel=1e-9)
    assert figures["up_down_max"] == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("share", [1.2, 0.8])
def test_ratio_sign_and_gear(share):
    table = gear_table(up_share=share)
    table["i(vupg)"] = table["i(vupg)"] / share
    figures = headroom(table)
    assert figures["up_down_min"] == pytest.approx(share, rel=1e-9)
    assert figures["up_down_max"] == pytest.approx(share, rel=1e-9)
    assert figures["up_down_geared_min"] == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("low_side", [True, False])
def test_ratio_takes_both_ends_in_either_order(low_side):
    # The up current alone falls by 30% at one end of the range
    table = gear_table()
    v = table["v-sweep"]
    edge = (v <= 0.15 + 1e-9) if low_side else (v >= 0.55 - 1e-9)
    table["i(vup)"] = np.where(edge, 0.7 * table["i(vup)"], table["i(vup)"])
    figures = headroom(table)
    assert figures["up_down_min"] == pytest.approx(0.7, rel=1e-9)
    assert figures["up_down_max"] == pytest.approx(1.0, rel=1e-9)
    assert figures["droop_pct"] == pytest.approx(30.0, rel=1e-9)
    assert figures["droop_geared_pct"] == pytest.approx(0.0, abs=1e-9)


def test_droop_outside_the_range_is_not_counted():
    table = gear_table()
    v = table["v-sweep"]
    table["i(vdn)"] = np.where(v > 0.575, 0.5 * table["i(vdn)"], table["i(vdn)"])
    assert headroom(table)["droop_pct"] == pytest.approx(0.0, abs=1e-9)


def test_pump_that_stops_inside_the_range_fails():
    table = gear_table()
    v = table["v-sweep"]
    table["i(vdng)"] = np.where(v < 0.2, 0.0, table["i(vdng)"])
    with pytest.raises(ValueError, match="stops sourcing or sinking"):
        headroom(table)


def test_short_sweep_fails():
    table = gear_table()
    keep = table["v-sweep"] <= 0.50 + 1e-9
    with pytest.raises(ValueError, match="does not cover"):
        headroom({name: values[keep] for name, values in table.items()})


# ------------------------------------------------------------------------------
# Servo and follower tracking
# ------------------------------------------------------------------------------

def test_tracking_known_answer():
    figures = tracking(range_table(rep_offset=0.003, dump_offset=-0.006))
    assert figures["servo_error_mv"] == pytest.approx(3.0, rel=1e-6)
    assert figures["follower_error_mv"] == pytest.approx(6.0, rel=1e-6)
    assert figures["servo_slope_min"] == pytest.approx(1.0, rel=1e-9)
    assert figures["follower_slope_min"] == pytest.approx(1.0, rel=1e-9)


def test_servo_out_of_range_shows():
    # The replica node stays at 0.22 V below out = 0.22 V, as a starved NMOS pair left it
    figures = tracking(range_table(floor=0.22))
    assert figures["servo_error_mv"] == pytest.approx(70.0, rel=1e-6)
    assert figures["servo_slope_min"] == pytest.approx(0.0, abs=1e-9)
    assert figures["follower_slope_min"] == pytest.approx(1.0, rel=1e-9)


def test_half_slope_is_read():
    table = range_table()
    v = table["v-sweep"]
    table["v(xcp.dump)"] = 0.35 + 0.5 * (v - 0.35)
    figures = tracking(table)
    assert figures["follower_slope_min"] == pytest.approx(0.5, rel=1e-9)
    assert figures["follower_error_mv"] == pytest.approx(100.0, rel=1e-6)


def test_collapse_outside_the_range_is_not_counted():
    assert tracking(range_table(floor=0.12))["servo_error_mv"] == pytest.approx(0.0, abs=1e-9)


def test_short_range_sweep_fails():
    with pytest.raises(ValueError, match="does not cover"):
        tracking(range_table(low=0.20))


def test_uneven_range_sweep_fails():
    table = range_table()
    table["v-sweep"] = table["v-sweep"] ** 1.01
    with pytest.raises(ValueError, match="evenly spaced"):
        tracking(table)


@pytest.mark.parametrize("column", ["i(vup)", "i(vdn)", "i(vupg)", "i(vdng)"])
def test_any_current_that_stops_fails(column):
    table = gear_table()
    v = table["v-sweep"]
    table[column] = np.where((v > 0.4) & (v < 0.45), 0.0, table[column])
    with pytest.raises(ValueError, match="stops sourcing or sinking"):
        headroom(table)


def test_down_droop_is_read():
    table = gear_table()
    v = table["v-sweep"]
    table["i(vdn)"] = np.where(v < 0.2, 0.8 * table["i(vdn)"], table["i(vdn)"])
    table["i(vup)"] = np.where(v > 0.5, 0.9 * table["i(vup)"], table["i(vup)"])
    figures = headroom(table)
    assert figures["droop_pct"] == pytest.approx(20.0, rel=1e-9)
    assert figures["up_down_max"] == pytest.approx(1.25, rel=1e-9)
    assert figures["up_down_min"] == pytest.approx(0.9, rel=1e-9)


def test_slope_is_read_over_twenty_millivolts():
    # A 40 mV ripple of 2 mV: over +-10 mV the least slope is 1 - 100 * 0.002
    table = range_table()
    v = table["v-sweep"]
    table["v(xcp.dump)"] = v + 0.002 * np.sin(2 * np.pi * v / 0.04)
    assert tracking(table)["follower_slope_min"] == pytest.approx(0.8, abs=0.01)


@pytest.mark.parametrize("node, clip", [("v(xcp.rep)", np.maximum), ("v(xcp.dump)", np.minimum)])
def test_slope_counts_both_ends_of_the_range(node, clip):
    # Held at 0.15 V below it, or at 0.55 V above it: the slope at that end is 0.5
    table = range_table()
    table[node] = clip(table["v-sweep"], 0.15 if clip is np.maximum else 0.55)
    name = "servo" if node == "v(xcp.rep)" else "follower"
    assert tracking(table)[f"{name}_slope_min"] == pytest.approx(0.5, rel=1e-6)


def test_collapse_below_the_range_leaves_the_slope():
    assert tracking(range_table(floor=0.12))["servo_slope_min"] == pytest.approx(1.0, rel=1e-9)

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
              stops=0):
    table = gear_table() if table is None else table
    edges = []

    def run(text, workdir, name, expect=()):
        if name.startswith("preset"):
            assert expect == ["preset.txt"]
            edges.append(text.split("Ven     en      0 pwl(0 0 ")[1].split("p")[0])
            if len(edges) <= stops:
                raise preset.spice.SpiceError(f"{name}: 'Timestep too small' in {name}.log")
            write_table(os.path.join(workdir, "preset.txt"), wave)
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

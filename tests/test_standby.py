# ==============================================================================
# test_standby.py : standby droop, reference kick and power
# ==============================================================================

import numpy as np
import pytest

from ermis import standby

VDD = 0.7
HOLD = 10e-6
T_REF = 4e-9


def static_record(coarse_slope=1e-3 / HOLD, fine_slope=-2e-3 / HOLD, current=-10e-6,
                  current_slope=0.0, stop=HOLD, points=2001):
    t = np.linspace(0, stop, points)
    return {"time": t,
            "v(xip.vcoarse)": 0.30 + coarse_slope * t,
            "v(xip.vfine)": 0.35 + fine_slope * t,
            "i(vdd)": current + current_slope * t}


def running_record(coarse_kick=2e-6, fine_kick=-5e-6, charge=1e-15, cycles=8,
                   coarse_slope=1e-3 / HOLD, fine_slope=-2e-3 / HOLD, current=-10e-6):
    """Record with a reference square wave, a step of each held node and a charge
    drawn from the supply at every rising edge, over the static run's slopes."""
    step = 2e-12
    t = np.arange(0, 0.5e-9 + cycles * T_REF, step)
    phase = ((t - 0.5e-9) % T_REF) / T_REF
    ref = np.where((t >= 0.5e-9) & (phase < 0.5), VDD, 0.0)
    count = np.floor((t - 0.5e-9) / T_REF) + 1
    count[t < 0.5e-9] = 0
    pulse = np.zeros_like(t)
    for edge in 0.5e-9 + T_REF * np.arange(cycles):
        pulse[(t >= edge + 100e-12) & (t < edge + 200e-12)] = -charge / 100e-12
    return {"time": t,
            "v(xip.vcoarse)": 0.30 + coarse_slope * t + coarse_kick * count,
            "v(xip.vfine)": 0.35 + fine_slope * t + fine_kick * count,
            "v(xip.ref)": ref,
            "i(vdd)": current + pulse}


# ------------------------------------------------------------------------------
# Static standby
# ------------------------------------------------------------------------------

def test_static_droop_and_power_known_answer():
    found = standby.static_figures(static_record(), VDD)
    assert found["vcoarse_droop_mv"] == pytest.approx(1.0, rel=1e-6)
    assert found["vfine_droop_mv"] == pytest.approx(-2.0, rel=1e-6)
    assert found["static_uw"] == pytest.approx(7.0, rel=1e-6)


def test_static_power_still_moving_fails():
    with pytest.raises(ValueError, match="static standby power moves"):
        standby.static_figures(static_record(current_slope=-0.5e-6 / HOLD), VDD)


def test_static_record_short_of_the_hold_fails():
    with pytest.raises(ValueError, match="short of"):
        standby.static_figures(static_record(stop=HOLD / 2), VDD)


def test_static_record_without_a_column_fails():
    record = static_record()
    del record["i(vdd)"]
    with pytest.raises(ValueError, match="no column i\\(vdd\\)"):
        standby.static_figures(record, VDD)


def test_static_record_with_garbled_values_fails():
    record = static_record()
    record["v(xip.vfine)"][10] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        standby.static_figures(record, VDD)


def test_static_record_out_of_order_fails():
    record = static_record()
    record["time"] = record["time"][::-1].copy()
    with pytest.raises(ValueError, match="does not increase"):
        standby.static_figures(record, VDD)


# ------------------------------------------------------------------------------
# Reference in standby
# ------------------------------------------------------------------------------

def test_kick_per_cycle_and_reference_power_known_answer():
    found = standby.running_figures(running_record(), static_record(), VDD, VDD / 2)
    assert found["ref_cycles"] == 5
    assert found["vcoarse_kick_uv"] == pytest.approx(2.0, rel=1e-3)
    assert found["vfine_kick_uv"] == pytest.approx(-5.0, rel=1e-3)
    assert found["ref_uw"] == pytest.approx(VDD * 1e-15 / T_REF * 1e6, rel=1e-2)


def test_kick_has_the_sign_of_the_step():
    found = standby.running_figures(running_record(coarse_kick=-3e-6, fine_kick=4e-6),
                                    static_record(), VDD, VDD / 2)
    assert found["vcoarse_kick_uv"] == pytest.approx(-3.0, rel=1e-3)
    assert found["vfine_kick_uv"] == pytest.approx(4.0, rel=1e-3)


def test_too_few_reference_cycles_fail():
    with pytest.raises(ValueError, match="whole reference cycles"):
        standby.running_figures(running_record(cycles=3), static_record(), VDD, VDD / 2)


def test_static_record_shorter_than_the_running_one_fails():
    with pytest.raises(ValueError, match="static record ends"):
        standby.running_figures(running_record(), static_record(stop=10e-9, points=50),
                                VDD, VDD / 2)


def test_running_record_without_the_reference_fails():
    record = running_record()
    del record["v(xip.ref)"]
    with pytest.raises(ValueError, match="no column v\\(xip.ref\\)"):
        standby.running_figures(record, static_record(), VDD, VDD / 2)


# ------------------------------------------------------------------------------
# Totals
# ------------------------------------------------------------------------------

def test_totals_scale_the_kick_by_the_cycles_in_the_hold():
    static = {"vcoarse_droop_mv": 1.0, "vfine_droop_mv": -2.0, "static_uw": 5.0}
    running = {"vcoarse_kick_uv": 0.2, "vfine_kick_uv": -0.4, "ref_uw": 1.5}
    found = standby.standby_totals(static, running, T_REF)
    assert found["hold_ref_cycles"] == pytest.approx(2500)
    assert found["vcoarse_ref_droop_mv"] == pytest.approx(0.5)
    assert found["vcoarse_total_droop_mv"] == pytest.approx(1.5)
    assert found["vfine_total_droop_mv"] == pytest.approx(-3.0)
    assert found["standby_uw"] == pytest.approx(6.5)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

HELD = {"xip.vcoarse": 0.31, "xip.vfine": 0.35, "xip.xfilter.zero": 0.349}


def test_static_deck_holds_every_control_at_its_standby_level():
    deck = standby.standby_deck("h.spice", "n.spice", 5, 12, HELD, VDD, "out.txt")
    top = [line for line in deck.splitlines() if line.startswith("xip ")][0].split()
    assert top[4:13] == ["hi", "0", "hi", "0", "0", "0", "0", "hi", "hi"]
    assert top[13:23] == ["0", "0", "hi", "0", "0", "0", "0", "0", "hi", "0"]
    assert "Vref    ref_src 0 dc 0" in deck
    assert ".ic v(xip.vcoarse)=0.310000 v(xip.vfine)=0.350000 v(xip.xfilter.zero)=0.349000" in deck
    assert ".tran 5.000e-08 1.000000e-05 0 5.000e-08" in deck


def test_running_deck_runs_whole_cycles_at_a_fine_step():
    deck = standby.standby_deck("h.spice", "n.spice", 5, 12, HELD, VDD, "out.txt",
                                ref_period=T_REF)
    assert "pulse(0 {vdd} 5.000e-10 3.000e-11 3.000e-11" in deck
    assert f".tran 3.000e-12 {0.5e-9 + 8 * T_REF:.6e} 0 3.000e-12" in deck


def test_deck_without_a_held_node_fails():
    with pytest.raises(ValueError, match="no held voltage"):
        standby.standby_deck("h.spice", "n.spice", 5, 12, {"xip.vcoarse": 0.3}, VDD, "out.txt")

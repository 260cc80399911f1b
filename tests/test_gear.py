# ==============================================================================
# test_gear.py : coarse pump gears of the time-step plant
# ==============================================================================

import dataclasses

import numpy as np
import pytest

from ermis import model


def flat_tuning(f_hz):
    return model.Tuning(vcoarse=[0.2, 0.5], f_hz=np.full((model.BANDS, 2), f_hz),
                        kappa=np.zeros((model.BANDS, 2)), vmid=0.35)


def coarse_step(p, error, gear):
    """vcoarse moved over the second cycle with a held phase error, and vfine's move."""
    plant = model.Plant(p, flat_tuning(p.ratio * p.f_ref), 3, 0.35, p.vmid, error=error)
    controls = model.Controls(band=3, ratio=p.ratio, gear=gear)
    plant.step(controls)
    coarse, fine = plant.vcoarse, plant.vfine
    plant.step(controls)
    return plant.vcoarse - coarse, plant.vfine - fine


# ------------------------------------------------------------------------------
# Coarse slope in each gear
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("error", [25e-12, -40e-12])
def test_high_gear_moves_vcoarse_three_times_faster(error):
    p = model.nominal()[0]
    low, _ = coarse_step(p, error, gear=0)
    high, _ = coarse_step(p, error, gear=1)

    # 8 uA for the error into 20 pF, the overlap's up and down cancelling
    assert low == pytest.approx(8e-6 * error / 20e-12, rel=1e-6, abs=0)
    assert high == pytest.approx(24e-6 * error / 20e-12, rel=1e-6, abs=0)


def test_gear_leaves_the_fine_pump_alone():
    p = model.nominal()[0]
    _, low = coarse_step(p, 25e-12, gear=0)
    _, high = coarse_step(p, 25e-12, gear=1)
    assert low != 0
    assert high == pytest.approx(low, rel=1e-9, abs=0)


def test_a_given_gear_current_is_used():
    p = dataclasses.replace(model.nominal()[0], icp_c_gear=20e-6)
    high, _ = coarse_step(p, 25e-12, gear=1)
    assert high == pytest.approx(20e-6 * 25e-12 / 20e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("error", [25e-12, -40e-12])
def test_high_gear_takes_its_own_mismatch(error):
    p = dataclasses.replace(model.nominal()[0], icp_c_mismatch=0.02, icp_c_gear=30e-6,
                            icp_c_gear_mismatch=-0.106)

    # Up runs for the error and the overlap when the divider is late, and down for
    # the overlap, so the charge is I (e (1 +- m/2) + m t_overlap).
    def expected(current, mismatch):
        side = 1 + mismatch / 2 if error > 0 else 1 - mismatch / 2
        return current * (error * side + mismatch * p.t_overlap) / p.cc

    low, _ = coarse_step(p, error, gear=0)
    high, _ = coarse_step(p, error, gear=1)
    assert low == pytest.approx(expected(p.icp_c, 0.02), rel=1e-6, abs=0)
    assert high == pytest.approx(expected(30e-6, -0.106), rel=1e-6, abs=0)


def test_gear_falls_back_to_the_low_gear_mismatch():
    p = dataclasses.replace(model.nominal()[0], icp_c_mismatch=0.03)
    assert p.coarse_mismatch(0) == p.coarse_mismatch(1) == 0.03
    geared = dataclasses.replace(p, icp_c_gear_mismatch=-0.05)
    assert geared.coarse_mismatch(1) == -0.05
    assert geared.coarse_mismatch(0) == 0.03


def test_default_gear_follows_icp_c():
    p = dataclasses.replace(model.nominal()[0], icp_c=5e-6)
    assert p.coarse_current(0) == 5e-6
    assert p.coarse_current(1) == pytest.approx(15e-6, rel=1e-12, abs=0)
    geared = dataclasses.replace(p, icp_c_gear=12e-6)
    assert geared.coarse_current(1) == 12e-6
    assert geared.coarse_current(0) == 5e-6


def test_controls_default_to_the_low_gear():
    assert model.Controls(band=0, ratio=28).gear == 0


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def test_older_parameter_file_loads_with_the_default_gear():
    data = model.nominal()[0].to_dict()
    del data["icp_c_gear"]
    del data["icp_c_gear_mismatch"]
    p = model.Params.from_dict(data)
    assert p.icp_c_gear is None and p.icp_c_gear_mismatch is None
    assert p.coarse_current(1) == pytest.approx(3 * p.icp_c, rel=1e-12, abs=0)
    assert p.coarse_mismatch(1) == p.icp_c_mismatch


@pytest.mark.parametrize("gear, mismatch", [(None, None), (30e-6, None), (30e-6, -0.106)])
def test_gear_survives_a_round_trip(gear, mismatch):
    p = dataclasses.replace(model.nominal()[0], icp_c_gear=gear, icp_c_gear_mismatch=mismatch)
    assert model.Params.from_dict(p.to_dict()) == p


@pytest.mark.parametrize("value", ["32e-6", True, float("nan"), [32e-6]])
def test_garbled_gear_current_fails(value):
    for name in ("icp_c_gear", "icp_c_gear_mismatch"):
        data = model.nominal()[0].to_dict()
        data[name] = value
        with pytest.raises(ValueError):
            model.Params.from_dict(data)

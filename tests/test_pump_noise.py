# ==============================================================================
# test_pump_noise.py : pump noise run and its shunt retry
# ==============================================================================

import os

import numpy as np
import pytest

from ermis import noise

GRID = np.array([1e4, 1e6])
SHARE = 0.01


def write_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt bias vdd vss en gear ibias_f ibias_c vmid vcmid\n.ends\n"
        ".subckt cp_fine vdd vss up dn en ibias out\n.ends\n"
        ".subckt cp_coarse vdd vss up dn en preset vcmid ibias out\n.ends\n")
    return str(netlist)


class Simulator:
    """Fails the decks that lack a shunt when asked to, and writes flat spectra of
    4e-24 A^2/Hz (fine) and 1e-24 A^2/Hz (coarse) for the others."""

    def __init__(self, plain=False, shunted=True):
        self.plain = plain
        self.shunted = shunted
        self.names = []
        self.decks = []

    def __call__(self, deck, workdir, name, timeout_s=3600, expect=()):
        self.names.append(name)
        self.decks.append(deck)
        if not (self.shunted if "rshunt" in deck else self.plain):
            raise noise.spice.SpiceError(f"{name}: 'Error: Transient op failed'")
        for path, density in zip(expect, (4e-24, 1e-24)):
            with open(os.path.join(workdir, path), "w") as handle:
                handle.write(f"frequency onoise_spectrum\n1e3 {density}\n1e9 {density}\n")
        return "i(vsensef) = 6.9e-07\ni(vsensec) = 1.9e-08\n"


def run(tmp_path, monkeypatch, simulator):
    monkeypatch.setattr(noise.spice, "run", simulator)
    return noise.pump_noise_parts("h.spice", write_netlist(tmp_path), str(tmp_path), 0.665,
                                  GRID, SHARE, vcoarse=0.352)


def test_pump_noise_runs_once_without_a_shunt(tmp_path, monkeypatch):
    simulator = Simulator(plain=True)
    result = run(tmp_path, monkeypatch, simulator)
    assert simulator.names == ["pump_noise"]
    assert "rshunt" not in simulator.decks[0]
    assert "Vholdc holdc 0 0.35200" in simulator.decks[0]
    assert result["fine"] == pytest.approx(SHARE * 4e-24 * np.ones(2))
    assert result["coarse"] == pytest.approx(SHARE * 1e-24 * np.ones(2))
    assert result["total"] == pytest.approx(SHARE * 5e-24 * np.ones(2))


def test_pump_noise_falls_back_to_the_shunt(tmp_path, monkeypatch):
    simulator = Simulator(plain=False)
    result = run(tmp_path, monkeypatch, simulator)
    assert simulator.names == ["pump_noise", "pump_noise_1"]
    assert ".option rshunt=1e9" in simulator.decks[1].split(".control")[0]
    assert result["net_current"]["i(vsensef)"] == pytest.approx(6.9e-7)


def test_pump_noise_fails_when_no_attempt_converges(tmp_path, monkeypatch):
    with pytest.raises(noise.spice.SpiceError, match="every attempt"):
        run(tmp_path, monkeypatch, Simulator(plain=False, shunted=False))

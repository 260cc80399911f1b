# ==============================================================================
# test_tune_noise.py : ring bias noise run and its shunt retry
# ==============================================================================

import os

import pytest

from ermis import noise

ISF = {"vdd": 0.735, "band": 14, "vcoarse": 0.35, "vfine": 0.3675, "vmid": 0.3675,
       "kp": -4.1e10, "kn": 1.8e10}


def write_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring_tune vdd vss vcoarse vfine vmid en enb vbp vbn\n"
                       "Npa va va vdd vdd pmos_slvt l=42n nfin=512\n"
                       "Rat1 vfine ga r='180k *rscale'\n.ends\n")
    return str(netlist)


class Simulator:
    """Fails every deck that lacks a shunt, and writes the noise files of the others."""

    def __init__(self, converges=True):
        self.converges = converges
        self.names = []

    def __call__(self, deck, workdir, name, timeout_s=3600, expect=()):
        self.names.append(name)
        if not self.converges or "rshunt" not in deck:
            raise noise.spice.SpiceError(f"{name}: 'Error: Transient op failed'")
        for path in expect:
            with open(os.path.join(workdir, path), "w") as handle:
                handle.write("frequency onoise_spectrum\n1e3 1e-12\n")
        return ""


def test_tune_deck_carries_its_options(tmp_path):
    netlist = write_netlist(tmp_path)
    plain, vectors, _ = noise.tune_deck("h.spice", netlist, ISF, "p.sp", "tune_noise")
    shunted, _, _ = noise.tune_deck("h.spice", netlist, ISF, "p.sp", "tune_noise",
                                    [".option rshunt=1e9"])
    assert "rshunt" not in plain
    assert ".option rshunt=1e9" in shunted.split(".control")[0]
    assert [name for _, name in vectors] == ["npa", "rat1"]


def test_tune_run_falls_back_to_the_shunt(tmp_path, monkeypatch):
    simulator = Simulator()
    monkeypatch.setattr(noise.spice, "run", simulator)
    vectors, count = noise.tune_run("h.spice", write_netlist(tmp_path), str(tmp_path), ISF,
                                    "p.sp", "tune_noise")
    assert simulator.names == ["ring_tune_noise", "ring_tune_noise_1"]
    assert count >= 1 and len(vectors) == 2
    assert os.path.isfile(tmp_path / "tune_noise_0.txt")


def test_tune_run_fails_when_no_attempt_converges(tmp_path, monkeypatch):
    monkeypatch.setattr(noise.spice, "run", Simulator(converges=False))
    with pytest.raises(noise.spice.SpiceError, match="every attempt"):
        noise.tune_run("h.spice", write_netlist(tmp_path), str(tmp_path), ISF, "p.sp",
                       "tune_noise")

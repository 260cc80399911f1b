# ==============================================================================
# test_model_bench.py : model bench's CPU time by stage
# ==============================================================================

import importlib.util
import os

import pytest

from ermis import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("model_bench",
                                              os.path.join(ROOT, "benches", "model.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_stage_cpu_sums_each_stage(tmp_path, monkeypatch):
    root = str(tmp_path)
    monkeypatch.setattr(spice, "RUNS", [
        (f"{root}/ring/lock0/scan0", 60.0), (f"{root}/ring/map/scan0", 6.0),
        (f"{root}/clock_200/clock", 22.0), (f"{root}/clock_lock/clock", 21.0),
        (f"{root}/slip_late/slip01", 3.0), (f"{root}/slip_early/slip02", 2.5),
        (f"{root}/divider", 18.0), (f"{root}/pump", 1.5), (f"{root}/noise/ring_kicked", 38.0),
        (f"{root}/other/run", 0.5), ("/elsewhere/divider", 100.0)])
    stages = bench.stage_cpu(root)
    assert stages["ring_cpu_s"] == pytest.approx(66.0)
    assert stages["clock_cpu_s"] == pytest.approx(43.0)
    assert stages["slip_cpu_s"] == pytest.approx(5.5)
    assert stages["block_cpu_s"] == pytest.approx(19.5)
    assert stages["noise_cpu_s"] == pytest.approx(38.0)
    assert stages["other_spice_cpu_s"] == pytest.approx(0.5)
    assert stages["spice_cpu_s"] == pytest.approx(172.5)


def test_stage_cpu_of_no_runs_is_zero(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "RUNS", [])
    stages = bench.stage_cpu(str(tmp_path))
    assert stages["spice_cpu_s"] == 0.0
    assert all(value == 0.0 for value in stages.values())

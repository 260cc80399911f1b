# ==============================================================================
# test_build.py : netlists replaced whole
# ==============================================================================

import os

import pytest

from ermis import build

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture(autouse=True)
def at_root(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("HOME", str(tmp_path))


def test_netlist_replaces_the_old_one_and_leaves_no_scratch(tmp_path):
    out = tmp_path / "netlist"
    out.mkdir()
    (out / "filter.spice").write_text("old\n")
    path = build.netlist("xschem/cells/filter.sch", out=str(out))
    assert path == str(out / "filter.spice")
    assert ".subckt filter" in (out / "filter.spice").read_text()
    assert sorted(os.listdir(out)) == ["filter.spice"]


def test_failed_netlist_keeps_the_old_one(tmp_path):
    out = tmp_path / "netlist"
    out.mkdir()
    (out / "nocell.spice").write_text("old\n")
    with pytest.raises(RuntimeError):
        build.netlist("xschem/cells/nocell.sch", out=str(out))
    assert (out / "nocell.spice").read_text() == "old\n"
    assert sorted(os.listdir(out)) == ["nocell.spice"]

# ==============================================================================
# test_build.py : netlists replaced whole, junction geometry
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


# ------------------------------------------------------------------------------
# Junction geometry on every transistor
# ------------------------------------------------------------------------------

GOOD = ("Nw3 s3 b3 vss vss nmos_rvt l=21n nfin=96 asej='96*27n*25n' adej='96*27n*25n' "
        "psej='96*27n+50n' pdej='96*27n+50n'")


def test_every_netlisted_transistor_carries_its_junction(tmp_path):
    path = build.netlist("xschem/cells/ring_stage.sch", out=str(tmp_path))
    devices = [line for line in open(path) if line.startswith("N")]
    assert len(devices) == 16
    by_name = {line.split()[0]: line.split() for line in devices}
    assert by_name["Nw4"][7:] == ["nfin=96", "asej='96*27n*25n'", "adej='96*27n*25n'",
                                  "psej='96*27n+50n'", "pdej='96*27n+50n'"]
    assert by_name["Nps"][6:8] == ["l=42n", "nfin=144"]
    assert by_name["Nps"][8] == "asej='144*27n*25n'"


def test_junction_check_takes_a_right_line():
    build.check_junction(GOOD)


@pytest.mark.parametrize("line", [
    GOOD.split(" asej")[0],
    GOOD.replace("adej='96*27n*25n' ", ""),
    GOOD.replace("asej='96*", "asej='48*"),
    GOOD.replace("pdej='96*27n+50n'", "pdej='96*27n*25n'"),
    GOOD.replace("psej='96*27n+50n'", "psej='96*54n+50n'"),
    GOOD.replace("adej='96*27n*25n'", "adej='96*25n*27n*2'"),
    GOOD.replace("nfin=96", "nfin=x"),
    GOOD.replace("nfin=96 ", ""),
])
def test_junction_check_refuses_a_missing_or_wrong_geometry(line):
    with pytest.raises(RuntimeError):
        build.check_junction(line)


def test_netlist_with_a_bare_transistor_is_refused(tmp_path):
    target = tmp_path / "cell.spice"
    target.write_text(".subckt cell a b\nN1 a b 0 0 nmos_rvt l=21n nfin=2\n.ends\n")
    with pytest.raises(RuntimeError, match="asej"):
        build.check(str(target), "cell")

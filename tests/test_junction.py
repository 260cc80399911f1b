# ==============================================================================
# test_junction.py : junction capacitance of the ASAP7 devices
# ==============================================================================

import math
import os
import re
import shutil
import subprocess

import pytest

from ermis import build

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "tests", "cases", "junction_ac.sp")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK, "asap7", "models", "ngspice", "7nm_{corner}.pm")
OSDI = os.path.join(PDK, "asap7", "models", "osdi", "bsimcmg.osdi")

KINDS = ("n", "p")
SHAPES = ("bare192", "junction192", "junction96")
BIASES = {"0v00": 0.0, "0v35": 0.35, "0v70": 0.7}
NAMES = [f"c_{kind}_{shape}_{bias}" for kind in KINDS for shape in SHAPES for bias in BIASES]

# The card's junction section is empty, so the junction takes BSIM-CMG's own
# defaults: CJD 5e-4 F/m2, CJSWD 5e-10 F/m, PBD = PBSWD = 1 V, MJD 0.5, MJSWD 0.33,
# and CJSWGD 0 on the gate edge.
CJ, CJSW, PB, MJ, MJSW = 5e-4, 5e-10, 1.0, 0.5, 0.33
FIN_PITCH, SD_LENGTH = 27e-9, 25e-9
CGDO = 1.6e-10
FIN = {"TT": (32e-9, 6.5e-9), "SS": (30e-9, 6e-9), "FF": (34e-9, 7e-9)}


def near(value, rel):
    # approx's own floor of 1e-12 would pass any capacitance here
    return pytest.approx(value, rel=rel, abs=0)


def per_fin(bias):
    """Junction capacitance of one fin's drain at a reverse bias, in F."""
    return (CJSW * FIN_PITCH * (1 + bias / PB) ** -MJSW
            + CJ * FIN_PITCH * SD_LENGTH * (1 + bias / PB) ** -MJ)


def per_device(bias):
    """Junction capacitance of a drain's two ends, in F."""
    return CJSW * 2 * SD_LENGTH * (1 + bias / PB) ** -MJSW


# ------------------------------------------------------------------------------
# Reading the run
# ------------------------------------------------------------------------------

def capacitances(log):
    """Every c_ value of the deck's log, each printed exactly once as a finite number."""
    if re.search(r"(?im)^\s*error\b|aborted|no such vector|could not find|"
                 r"unrecognized parameter \((asej|adej|psej|pdej)\)", log):
        raise ValueError("ngspice reported an error")
    found = {}
    for name, text in re.findall(r"(?m)^(c_\w+)\s*=\s*(\S+)\s*$", log):
        if name in found:
            raise ValueError(f"{name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{name} is not a number: {text}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        found[name] = value
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ValueError(f"no value for {missing[0]}")
    return found


def junction(values, kind, bias):
    """(per fin, per device) of the junction alone, from the 192- and 96-fin drains."""
    bare = values[f"c_{kind}_bare192_{bias}"]
    large = values[f"c_{kind}_junction192_{bias}"] - bare
    small = values[f"c_{kind}_junction96_{bias}"] - bare / 2
    fin = (large - small) / 96
    return fin, small - 96 * fin


def run_deck(corner, folder):
    for tool in ("ngspice",):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    models = MODELS.format(corner=corner)
    for path in (models, OSDI):
        if not os.path.isfile(path):
            pytest.fail(f"{path} is missing")
    shutil.copy(DECK, folder / "junction_ac.sp")
    (folder / "corner.sp").write_text(f".include {models}\n")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    result = subprocess.run(["ngspice", "-b", "junction_ac.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-500:]
    return capacitances(log)


# ------------------------------------------------------------------------------
# Reader on known logs
# ------------------------------------------------------------------------------

def made_log(values):
    return "".join(f"{name} = {value:.6e}\n" for name, value in values.items())


def known_values(overlap=11.28e-18, scale=1.0):
    values = {}
    for kind in KINDS:
        for tag, bias in BIASES.items():
            values[f"c_{kind}_bare192_{tag}"] = 192 * overlap
            for nfin in (192, 96):
                values[f"c_{kind}_junction{nfin}_{tag}"] = (
                    nfin * overlap + scale * (nfin * per_fin(bias) + per_device(bias)))
    return values


def test_reader_known_answer():
    values = capacitances(made_log(known_values()))
    fin, device = junction(values, "n", "0v35")
    assert fin == near(12.52e-18, 2e-3)
    assert device == near(22.6e-18, 5e-3)
    fin, device = junction(values, "p", "0v00")
    assert fin == near(13.84e-18, 2e-3)
    assert device == near(25e-18, 2e-3)


def test_reader_sees_a_doubled_junction():
    fin, _ = junction(capacitances(made_log(known_values(scale=2))), "n", "0v70")
    assert fin == near(2 * per_fin(0.7), 1e-3)


def test_reader_missing_value_fails():
    values = known_values()
    del values["c_p_junction96_0v70"]
    with pytest.raises(ValueError, match="c_p_junction96_0v70"):
        capacitances(made_log(values))


@pytest.mark.parametrize("log", [
    "c_n_bare192_0v00 = nan\n",
    "c_n_bare192_0v00 = 2.1e-15x\n",
    "c_n_bare192_0v00 = 2.1e-15\nc_n_bare192_0v00 = 2.1e-15\n",
    "Error: unknown parameter\n",
    "unrecognized parameter (adej) - ignored\n",
])
def test_reader_garbled_log_fails(log):
    with pytest.raises(ValueError):
        capacitances(log + made_log(known_values()))


def test_reader_empty_log_fails():
    with pytest.raises(ValueError):
        capacitances("")


# ------------------------------------------------------------------------------
# Deck against the symbols
# ------------------------------------------------------------------------------

def test_deck_lines_are_as_the_symbols_write_them(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("HOME", str(tmp_path))
    written = {}
    for cell in ("ring_stage", "ring_tune"):
        netlist = build.netlist(f"xschem/cells/{cell}.sch", out=str(tmp_path / "netlist"))
        for line in open(netlist):
            if line.startswith("N"):
                written[line.split()[7]] = line.split()[7:]
    deck = [line.split() for line in open(DECK) if line.startswith("N")]
    assert len(deck) == 18
    for fields in deck:
        if "junction" in fields[0]:
            assert fields[7:] == written[fields[7]]
        else:
            assert fields[7:] == ["nfin=192"]


# ------------------------------------------------------------------------------
# The card's junction
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["TT", "SS", "FF"])
def test_card_gives_a_junction_that_moves_with_bias(corner, tmp_path):
    values = run_deck(corner, tmp_path)
    height, width = FIN[corner]
    overlap = CGDO * (2 * height + width)
    for kind in KINDS:
        # Without geometry the drain holds its overlap alone (2.17 fF for 192 fins at tt).
        for tag in BIASES:
            assert values[f"c_{kind}_bare192_{tag}"] == near(192 * overlap, 5e-3)

        # With geometry each fin adds 13.8 aF at 0 V, falling as a graded junction.
        for tag, bias in BIASES.items():
            fin, device = junction(values, kind, tag)
            assert fin == near(per_fin(bias), 1e-2)
            assert device == near(per_device(bias), 5e-2)
        low, mid, high = (junction(values, kind, tag)[0] for tag in BIASES)
        assert low > mid > high
        assert high / low == near(per_fin(0.7) / per_fin(0.0), 5e-3)

# ==============================================================================
# test_runcache.py : keys and replay of the ngspice run cache
# ==============================================================================

import os

import pytest

from ermis import runcache, spice

CELLS = """.subckt inv a y vdd
R1 a y 1k
.ends
.subckt other a y
R1 a y {rother}
.ends
.subckt pair a y vdd
x1 a m vdd inv
x2 m y vdd inv
.ends
"""

DECK = """* cache test
.include {cells}
.param rother=2k
V1 a 0 pwl(0 0 1n 1)
xp a b 0 pair
C1 b 0 1p
.tran 10p 5n
.control
set wr_singlescale
set wr_vecnames
run
wrdata rc.txt v(b)
.endc
.end
"""


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def deck_in(folder, cells=CELLS):
    os.makedirs(folder, exist_ok=True)
    return DECK.format(cells=write(folder, "cells.sp", cells))


def test_key_follows_reached_cells_only(tmp_path):
    base, _ = runcache.key(deck_in(str(tmp_path / "a")), str(tmp_path / "a"))
    # The same cells and deck in another folder, at another path: the same key
    moved, _ = runcache.key(deck_in(str(tmp_path / "b")), str(tmp_path / "b"))
    assert moved == base
    # A cell that the deck never instantiates does not enter the key
    unreached = CELLS.replace("R1 a y {rother}", "R1 a y 5k")
    assert runcache.key(deck_in(str(tmp_path / "c"), unreached), str(tmp_path / "c"))[0] == base
    # A cell reached through another one does
    reached = CELLS.replace("R1 a y 1k", "R1 a y 1.1k")
    assert runcache.key(deck_in(str(tmp_path / "d"), reached), str(tmp_path / "d"))[0] != base
    # So does a parameter or a command at the top level
    deck = deck_in(str(tmp_path / "e")).replace("rother=2k", "rother=3k")
    assert runcache.key(deck, str(tmp_path / "e"))[0] != base
    deck = deck_in(str(tmp_path / "f")).replace(".tran 10p 5n", ".tran 10p 6n")
    assert runcache.key(deck, str(tmp_path / "f"))[0] != base


def test_reached_walks_instances():
    top, cells = runcache.split_circuit(runcache._logical_lines(CELLS + "xp a b 0 pair r = 1\n"))
    assert runcache.reached(top, cells) == ["inv", "pair"]


def test_outputs_and_uncacheable_decks(tmp_path):
    folder = str(tmp_path)
    _, outputs = runcache.key(deck_in(folder), folder)
    assert outputs == ["rc.txt"]
    for change in ("wrdata /tmp/rc.txt v(b)", "write rc.raw"):
        with pytest.raises(runcache.Uncacheable):
            runcache.key(deck_in(folder).replace("wrdata rc.txt v(b)", change), folder)
    with pytest.raises(runcache.Uncacheable):
        runcache.key(deck_in(folder) + "adut [a] [b] null cosim\n.model cosim d_cosim\n", folder)
    with pytest.raises(runcache.Uncacheable):
        runcache.key(".include nowhere.sp\n.end\n", folder)
    with pytest.raises(runcache.Uncacheable):
        runcache.key(".subckt open a\nR1 a 0 1k\n.end\n", folder)


def test_run_is_replayed_and_a_broken_entry_runs_again(tmp_path, monkeypatch):
    store = tmp_path / "store"
    monkeypatch.setenv("ERMIS_RUN_CACHE", str(store))
    first = str(tmp_path / "first")
    log = spice.run(deck_in(first), first, "rc", expect=["rc.txt"])
    assert not os.path.exists(os.path.join(first, "rc.cached"))
    with open(os.path.join(first, "rc.txt")) as handle:
        made = handle.read()

    second = str(tmp_path / "second")
    again = spice.run(deck_in(second), second, "rc", expect=["rc.txt"])
    assert again == log
    assert os.path.exists(os.path.join(second, "rc.cached"))
    with open(os.path.join(second, "rc.txt")) as handle:
        assert handle.read() == made

    # An entry that lost its file is a miss: the run is made, and no .cached is left
    for folder, _, files in os.walk(store):
        for name in files:
            if name == "rc.txt":
                os.remove(os.path.join(folder, name))
    third = str(tmp_path / "third")
    spice.run(deck_in(third), third, "rc", expect=["rc.txt"])
    assert not os.path.exists(os.path.join(third, "rc.cached"))
    assert os.path.getsize(os.path.join(third, "rc.txt")) > 0

    # A changed circuit runs afresh
    fourth = str(tmp_path / "fourth")
    changed = deck_in(fourth, CELLS.replace("R1 a y 1k", "R1 a y 2k"))
    spice.run(changed, fourth, "rc", expect=["rc.txt"])
    assert not os.path.exists(os.path.join(fourth, "rc.cached"))


def test_off_never_stores(tmp_path, monkeypatch):
    monkeypatch.setenv("ERMIS_RUN_CACHE", "off")
    folder = str(tmp_path / "run")
    spice.run(deck_in(folder), folder, "rc", expect=["rc.txt"])
    assert not os.path.exists(os.path.join(folder, "rc.cached"))
    assert not (tmp_path / "store").exists()


def test_broken_entry_is_replaced(tmp_path, monkeypatch):
    store = tmp_path / "store"
    monkeypatch.setenv("ERMIS_RUN_CACHE", str(store))
    for index in range(2):
        folder = str(tmp_path / f"run{index}")
        spice.run(deck_in(folder), folder, "rc", expect=["rc.txt"])
        for root, _, files in os.walk(store):
            if "log" in files:
                os.remove(os.path.join(root, "log"))
    # The first run stored an entry and the second found it without its log, ran,
    # and stored it again; both logs were then removed. The next run finds it broken
    # once more, runs and stores it whole, and the one after that replays it.
    folder = str(tmp_path / "run2")
    spice.run(deck_in(folder), folder, "rc", expect=["rc.txt"])
    assert not os.path.exists(os.path.join(folder, "rc.cached"))
    folder = str(tmp_path / "run3")
    spice.run(deck_in(folder), folder, "rc", expect=["rc.txt"])
    assert os.path.exists(os.path.join(folder, "rc.cached"))


def test_start_up_file_is_keyed_without_the_root(tmp_path, monkeypatch):
    folder = str(tmp_path)
    deck = deck_in(folder)
    monkeypatch.setenv("SPICE_USERINIT_DIR", folder)
    keys = []
    for text in (f"set num_threads=1\nsetcs sourcepath = ( $sourcepath '{runcache.ROOT}' )\n",
                 "set num_threads=1\nsetcs sourcepath = ( $sourcepath '<root>' )\n",
                 "set num_threads=2\nsetcs sourcepath = ( $sourcepath '<root>' )\n"):
        write(folder, ".spiceinit", text)
        keys.append(runcache.key(deck, folder)[0])
    assert keys[0] == keys[1]
    assert keys[2] != keys[1]

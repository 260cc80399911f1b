# ==============================================================================
# test_spice.py : ngspice runner and log checks
# ==============================================================================

import shutil

import pytest

from ermis import spice

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

RC_DECK = """* rc step
V1 a 0 pwl(0 0 1n 1)
R1 a b 1k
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


# ------------------------------------------------------------------------------
# Log patterns
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "Error on line 4 or its substitute:",
    "   Simulation interrupted due to error!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "Error: no such vector v(x)",
    "Unable to find definition of model nmos_rvt",
])
def test_fatal_lines_are_caught(line):
    assert spice.FATAL.search(line)


@pytest.mark.parametrize("line", [
    "Warning: singular matrix:  check node d",
    "Note: Starting dynamic gmin stepping",
    "No. of Data Rows : 151617",
])
def test_recoverable_lines_pass(line):
    assert not spice.FATAL.search(line)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@needs_ngspice
def test_clean_run_leaves_its_file(tmp_path):
    spice.run(RC_DECK, str(tmp_path), "rc", expect=["rc.txt"])
    assert (tmp_path / "rc.txt").stat().st_size > 0


@needs_ngspice
def test_missing_output_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no output file"):
        spice.run(RC_DECK.replace("wrdata rc.txt", "wrdata other.txt"), str(tmp_path), "rc",
                  expect=["rc.txt"])


@needs_ngspice
def test_netlist_error_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(RC_DECK.replace("R1 a b 1k", "N1 a b 0 0 nosuchmodel"), str(tmp_path), "rc",
                  expect=["rc.txt"])


@needs_ngspice
def test_relative_workdir(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    spice.run(RC_DECK, "runs/here", "rc", expect=["rc.txt"])
    assert (tmp_path / "runs" / "here" / "rc.txt").is_file()


def test_print_cpu_counts_this_process(capsys):
    # Spin long enough that a whole CPU-second must show
    import time
    start = time.process_time()
    while time.process_time() - start < 1.2:
        pass
    spice.print_cpu()
    line = capsys.readouterr().out.strip()
    assert line.startswith("bench_cpu_s = ")
    assert int(line.split("=")[1]) >= 1


@needs_ngspice
def test_stale_output_fails(tmp_path):
    (tmp_path / "rc.txt").write_text("time v(b)\n0 0\n1e-9 1\n")
    with pytest.raises(spice.SpiceError, match="no output file"):
        spice.run(RC_DECK.replace("wrdata rc.txt", "wrdata other.txt"), str(tmp_path), "rc",
                  expect=["rc.txt"])


# ------------------------------------------------------------------------------
# CPU time of each run
# ------------------------------------------------------------------------------

@needs_ngspice
def test_run_records_its_own_cpu(tmp_path):
    import resource

    def children():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    _, mark = spice.cpu_since()
    before = children()
    # About a million steps, so that the run takes a measurable share of a second
    spice.run(RC_DECK.replace(".tran 10p 5n", ".tran 1f 1n 0 1f"), str(tmp_path), "rc",
              expect=["rc.txt"])
    whole = children() - before
    cpu, count = spice.cpu_since(mark)
    assert count == mark + 1
    assert whole > 0.2
    assert cpu == pytest.approx(whole, rel=0.05, abs=0.02)
    recorded = float((tmp_path / "rc.cpu").read_text())
    assert recorded == pytest.approx(cpu, abs=0.01)


@needs_ngspice
def test_cpu_since_sums_later_runs_only(tmp_path):
    spice.run(RC_DECK, str(tmp_path), "first", expect=["rc.txt"])
    _, mark = spice.cpu_since()
    spice.run(RC_DECK, str(tmp_path), "second", expect=["rc.txt"])
    cpu, count = spice.cpu_since(mark)
    assert count == mark + 1
    assert cpu == pytest.approx(float((tmp_path / "second.cpu").read_text()), abs=0.01)


@needs_ngspice
def test_run_past_its_time_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="ran past"):
        spice.run(RC_DECK.replace(".tran 10p 5n", ".tran 1f 1u 0 1f"), str(tmp_path), "rc",
                  timeout_s=0.5, expect=["rc.txt"])


def test_cpu_by_part_sums_each_folder(tmp_path, monkeypatch):
    root = str(tmp_path)
    monkeypatch.setattr(spice, "RUNS", [
        (f"{root}/ring/map/scan0", 2.0), (f"{root}/ring/lock0/scan1", 3.0),
        (f"{root}/divider", 1.5), (f"{root}/noise/kick", 4.0), ("/elsewhere/run", 9.0)])
    assert spice.cpu_by_part(root) == {"ring": 5.0, "divider": 1.5, "noise": 4.0}
    assert spice.cpu_by_part(root, depth=2) == {"ring/map": 2.0, "ring/lock0": 3.0,
                                                "divider": 1.5, "noise/kick": 4.0}


# Decks that pause themselves
# ------------------------------------------------------------------------------

PAUSED_DECK = """* paused run
V1 in 0 sin(0 1 1e9)
R1 in out 1k
C1 out 0 1p
.tran 10p 4n 0 uic
.control
stop when time > 1n
run
delete 1
stop when time > 2n
resume
delete 2
resume
wrdata paused.txt v(out)
.endc
.end
"""


def test_run_takes_the_decks_own_pauses(tmp_path):
    spice.run(PAUSED_DECK, str(tmp_path), "paused", expect=["paused.txt"], pauses=2)


@pytest.mark.parametrize("pauses", [0, 1, 3])
def test_run_with_other_pauses_than_the_deck_fails(tmp_path, pauses):
    with pytest.raises(spice.SpiceError):
        spice.run(PAUSED_DECK, str(tmp_path), "paused", expect=["paused.txt"], pauses=pauses)


@pytest.mark.parametrize("line", ["1 : condition met: stop  when time > 1e-09",
                                  "26: condition met: stop  when v(hold) > 0.35"])
def test_stop_is_counted_at_any_number_width(line):
    assert len(spice.STOP_MET.findall(f"text\n{line}\nmore\n")) == 1

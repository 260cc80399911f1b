# ==============================================================================
# test_sweeps.py : wire-load and crossing tables on made-up runs
# ==============================================================================

import os

import pytest

from ermis import sweeps

ROWS = [
    sweeps.Row("range_high", "Highest output frequency", "vco", "f_high_ghz", 7.0, None,
               "GHz", ("tt", "ss", "ff"), False),
    sweeps.Row("range_low", "Lowest output frequency", "vco", "f_low_ghz", None, 4.0,
               "GHz", ("tt", "ss", "ff"), False),
    sweeps.Row("model_settling", "Settling difference", "loop", "settle_diff_pct", -20.0, 20.0,
               "%", ("tt", "ss", "ff"), False),
    sweeps.Row("power", "Power", "loop", "power_mw", None, 10.0, "mW", ("tt",), False),
]


def write_run(root, bench, folder, text):
    path = os.path.join(root, bench, folder)
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, "command.log"), "w") as handle:
        handle.write(text)


def write_values(root, entries):
    os.makedirs(root, exist_ok=True)
    with open(os.path.join(root, "values.csv"), "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        for row, where, value in entries:
            handle.write(f"{row},{where},{value},,configured\n")


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def test_margin_to_a_lower_limit():
    assert sweeps.margin(ROWS[0], 8.8) == pytest.approx(1.8)
    assert sweeps.margin(ROWS[0], 6.5) == pytest.approx(-0.5)


def test_margin_to_an_upper_limit():
    assert sweeps.margin(ROWS[1], 3.44) == pytest.approx(0.56)
    assert sweeps.margin(ROWS[1], 4.2) == pytest.approx(-0.2)


@pytest.mark.parametrize("value, expected", [(-4.2, 15.8), (4.2, 15.8), (-19.0, 1.0),
                                             (18.0, 2.0), (25.0, -5.0), (-25.0, -5.0)])
def test_margin_takes_the_nearer_of_two_limits(value, expected):
    assert sweeps.margin(ROWS[2], value) == pytest.approx(expected)


def test_row_without_limit_fails():
    row = ROWS[0]._replace(low=None)
    with pytest.raises(sweeps.SweepError, match="no limit"):
        sweeps.margin(row, 1.0)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def test_compare_gives_change_and_both_margins():
    before = {("range_high", "ss"): 8.80, ("range_low", "ff"): 3.44,
              ("range_high", "ff"): 19.6, ("range_low", "ss"): 1.17}
    after = {("range_high", "ss"): 8.17, ("range_low", "ff"): 3.60,
             ("range_high", "ff"): 19.0, ("range_low", "ss"): 1.10}
    lines, misses = sweeps.compare(ROWS[:2], before, after, [("ss", "ss"), ("ff", "ff")],
                                   ["vco"])
    by_row = {(line[0], line[2]): line for line in lines}
    high = by_row[("range_high", "ss")]
    assert high[3:8] == ["8.8", "8.17", "-0.63", "1.8", "1.17"]
    assert high[8] == "met"
    low = by_row[("range_low", "ff")]
    assert low[5] == "+0.16"
    assert low[7] == "0.4"
    assert misses == []


def test_compare_lists_a_miss_and_an_unmeasured_row():
    before = {("range_high", "ss"): 8.80, ("range_high", "ff"): 19.6}
    after = {("range_high", "ss"): 6.09}
    lines, misses = sweeps.compare(ROWS[:1], before, after, [("ss", "ss"), ("ff", "ff")],
                                   ["vco"])
    status = {line[2]: line[8] for line in lines}
    assert status == {"ss": "missed", "ff": "not measured"}
    assert misses == ["range_high at ss: 6.09", "range_high at ff: not measured"]


def test_compare_keeps_single_corner_rows_to_their_corner():
    before = {("power", "tt"): 2.52}
    after = {("power", "tt"): 2.60}
    lines, _ = sweeps.compare(ROWS[3:], before, after,
                              [("tt", "tt"), ("ss", "ss"), ("ff", "ff")], ["loop"])
    assert [line[2] for line in lines] == ["tt"]


def test_compare_skips_benches_not_swept():
    lines, misses = sweeps.compare(ROWS, {}, {}, [("tt", "tt")], ["vco"])
    assert {line[0] for line in lines} == {"range_high", "range_low"}


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_log_figures_and_failures(tmp_path):
    write_run(tmp_path, "model", "tt_cwire_3e-16", "note: slow\nslip_window_ps = 61.5\n"
                                                   "pm_gear_deg = 58.4\n")
    write_run(tmp_path, "model", "ss_cwire_3e-16", "model: ring at band 0 did not settle\n")
    runs = sweeps.read_runs(str(tmp_path), ["model"])
    assert runs[("model", "tt")] == ({"slip_window_ps": 61.5, "pm_gear_deg": 58.4}, None)
    assert runs[("model", "ss")] == (None, "model: ring at band 0 did not settle")
    assert sweeps.failures(runs) == ["model at ss: model: ring at band 0 did not settle"]


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "vco", "tt", "f_high_ghz = 13.0x\n")
    with pytest.raises(sweeps.SweepError, match="unreadable"):
        sweeps.read_runs(str(tmp_path), ["vco"])


def test_word_values_are_labels_but_nan_fails(tmp_path):
    write_run(tmp_path, "loop", "ff", "loop_form = whole\nwake_states = PARKED-WAKE-TRACK\n"
                                      "phase_error_ps = 0.17\n")
    runs = sweeps.read_runs(str(tmp_path), ["loop"])
    assert runs[("loop", "ff")] == ({"phase_error_ps": 0.17}, None)
    for value in ("nan", "Inf", "1.2.3", "-x"):
        write_run(tmp_path, "vco", "tt", f"f_high_ghz = {value}\n")
        with pytest.raises(sweeps.SweepError):
            sweeps.read_runs(str(tmp_path), ["vco"])


def test_missing_bench_fails(tmp_path):
    write_run(tmp_path, "vco", "tt", "f_high_ghz = 13.0\n")
    with pytest.raises(sweeps.SweepError, match="no run of bench glitch"):
        sweeps.read_runs(str(tmp_path), ["vco", "glitch"])


def test_two_runs_at_one_corner_fail(tmp_path):
    write_run(tmp_path, "vco", "ss_temp_-40", "f_high_ghz = 8.0\n")
    write_run(tmp_path, "vco", "ss_cwire_3e-16", "f_high_ghz = 8.1\n")
    with pytest.raises(sweeps.SweepError, match="two runs"):
        sweeps.read_runs(str(tmp_path), ["vco"])


@pytest.mark.parametrize("names", [("tt", "tt_temp_125"), ("tt_temp_125", "tt")])
def test_run_of_a_row_with_conditions_gives_way_to_the_corner(tmp_path, names):
    write_run(tmp_path, "hold", names[0], f"release_cycles = {10 if names[0] == 'tt' else 11}\n")
    write_run(tmp_path, "hold", names[1], f"release_cycles = {10 if names[1] == 'tt' else 11}\n")
    runs = sweeps.read_runs(str(tmp_path), ["hold"])
    assert list(runs) == [("hold", "tt")]
    assert runs[("hold", "tt")][0]["release_cycles"] == 10


def test_values_read_by_row_and_corner(tmp_path):
    write_values(tmp_path, [("range_high", "ss cwire=3e-16", "8.17"), ("range_low", "ff", "3.4")])
    assert sweeps.read_values(os.path.join(tmp_path, "values.csv")) == {
        ("range_high", "ss"): 8.17, ("range_low", "ff"): 3.4}


def test_garbled_or_missing_values_fail(tmp_path):
    write_values(tmp_path, [("range_high", "ss", "eight")])
    with pytest.raises(sweeps.SweepError, match="unreadable"):
        sweeps.read_values(os.path.join(tmp_path, "values.csv"))
    with pytest.raises(sweeps.SweepError, match="no values file"):
        sweeps.read_values(os.path.join(tmp_path, "none.csv"))


def test_rows_of_the_configuration():
    rows = {row.name: row for row in sweeps.read_rows()}
    assert rows["range_high"].low == 7.0 and rows["range_high"].bench == "vco"
    assert rows["power"].corners == ("tt",)
    assert rows["preset_settle"].high == 200


# ------------------------------------------------------------------------------
# Whole table
# ------------------------------------------------------------------------------

def test_wire_load_table_and_exit(tmp_path):
    normal, swept = tmp_path / "normal", tmp_path / "swept"
    for corner in ("tt", "ss", "ff"):
        write_run(normal, "preset", corner, "settle_ns = 100\n")
        write_run(swept, "preset", f"{corner}_cwire_3e-16", "settle_ns = 150\n")
    write_values(normal, [("preset_settle", corner, "100") for corner in ("tt", "ss", "ff")])
    write_values(swept, [("preset_settle", "tt cwire=3e-16", "150"),
                         ("preset_settle", "ss cwire=3e-16", "210"),
                         ("preset_settle", "ff cwire=3e-16", "120")])
    output = tmp_path / "table.rst"
    code = sweeps.main(["wire-loads", str(normal), str(swept), str(output), "--benches",
                        "preset", "--source", "a test", "--normal-source", "another"])
    text = output.read_text()
    assert code == 1
    assert "preset_settle at ss: 210" in text
    assert "+110" in text and "-10" in text


@pytest.mark.parametrize("names", [("tt_cwire_3e-16", "tt_cwire_3e-16_temp_125"),
                                   ("tt_cwire_3e-16_temp_125", "tt_cwire_3e-16")])
def test_sweep_keeps_the_corners_own_run_beside_a_rows_conditions(tmp_path, names):
    for name in names:
        write_run(tmp_path, "hold", name, f"release_cycles = {10 if name.endswith('16') else 11}\n")
    runs = sweeps.read_runs(str(tmp_path), ["hold"])
    assert list(runs) == [("hold", "tt")]
    assert runs[("hold", "tt")][0]["release_cycles"] == 10


def test_a_failed_run_keeps_its_figures_but_counts_as_failed(tmp_path):
    write_run(tmp_path, "loop", "ss", "phase_error_ps = 57.6\nloop: lock never rises\n")
    write_run(tmp_path, "loop", "tt", "phase_error_ps = 0.52\nsettle_diff_pct = -1.5\n")
    runs = sweeps.read_runs(str(tmp_path), ["loop"])
    assert runs[("loop", "ss")] == ({"phase_error_ps": 57.6}, "loop: lock never rises")
    assert sweeps.failures(runs) == ["loop at ss: loop: lock never rises"]
    assert sweeps.cell(runs, "loop", "ss", "phase_error_ps") == (None, "failed")
    assert sweeps.cell(runs, "loop", "tt", "phase_error_ps")[0] == 0.52


def test_values_filled_from_runs_that_ended_well(tmp_path):
    write_run(tmp_path, "loop", "ss", "settle_diff_pct = 30.0\nloop: lock never rises\n")
    write_run(tmp_path, "loop", "tt", "settle_diff_pct = -1.5\npower_mw = 2.5\n")
    write_run(tmp_path, "loop", "ff", "settle_diff_pct = -0.5\npower_mw = 3.4\n")
    runs = sweeps.read_runs(str(tmp_path), ["loop"])
    held = {("model_settling", "ff"): -0.7}
    rows = ROWS[2:] + [ROWS[3]._replace(name="power_hot", at=(("temp", 125),))]
    filled = sweeps.fill_values(rows, held, runs)
    assert filled == {("model_settling", "ff"): -0.7, ("model_settling", "tt"): -1.5,
                      ("power", "tt"): 2.5}
    assert held == {("model_settling", "ff"): -0.7}

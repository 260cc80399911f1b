# ==============================================================================
# test_datasheet.py : datasheet tables from sign-off runs
# ==============================================================================

import json
import os
import shutil

import pytest

from ermis import datasheet, sweeps

ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIXTURE  = os.path.join(ROOT, "tests", "fixtures", "signoff_run")
ABSENT   = datasheet.ABSENT

SETTLE   = sweeps.Row("preset_settle", "Settle", "preset", "settle_ns", None, 200.0, "ns",
                      ("tt", "ss", "ff"), False)
TRACKING = sweeps.Row("servo_tracking", "Servo", "preset", "servo_slope_min", 0.5, None, "",
                      ("tt", "ss", "ff"), False)
SETTLING = sweeps.Row("model_settling", "Settling", "loop", "settle_diff_pct", -20.0, 20.0,
                      "%", ("tt", "ss", "ff"), False)
COUNT    = sweeps.Row("divide_ratio", "Count", "divider", "count_errors", None, 0, "",
                      ("tt", "ss", "ff"), False)


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def copy_run(tmp_path):
    run_dir = tmp_path / "ermis"
    shutil.copytree(FIXTURE, run_dir)
    return run_dir


def write_log(run_dir, bench, folder, text, name="command.log"):
    path = run_dir / "spec" / bench / folder
    path.mkdir(parents=True, exist_ok=True)
    (path / name).write_text(text)


def add_values(run_dir, entries):
    with open(run_dir / "spec" / "values.csv", "a") as handle:
        for row, where, value, unit in entries:
            handle.write(f"{row},{where},{value},{unit},configured\n")


def edit_report(run_dir, change):
    path = run_dir / "report.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def set_item(data, name, status, text="", pending=None):
    for item in data["checks"]["spec"]["items"]:
        if item["name"] == name:
            item["status"], item["text"] = status, text
            if pending:
                item["pending"] = pending


def lines_by_name(run_dir):
    _, _, lines = datasheet.build(str(run_dir), "test run")
    return {line.row.name: line for line in lines}


def part(parts, name):
    return dict(parts)[name]


# ------------------------------------------------------------------------------
# Margins and the worst corner
# ------------------------------------------------------------------------------

def test_margin_of_an_upper_limit_at_the_worst_corner():
    margin, worst, share = datasheet.least_margin(SETTLE, {"tt": 112.35, "ss": 167.61,
                                                           "ff": 69.92})
    assert margin == pytest.approx(32.39)
    assert worst == "ss"
    assert share == pytest.approx(0.16195)


def test_margin_of_a_lower_limit():
    margin, worst, share = datasheet.least_margin(TRACKING, {"tt": 0.8969, "ss": 0.6709})
    assert margin == pytest.approx(0.1709)
    assert worst == "ss"
    assert share == pytest.approx(0.3418)


def test_missed_row_has_a_negative_margin():
    margin, worst, share = datasheet.least_margin(SETTLE, {"tt": 150.0, "ff": 250.0})
    assert margin == pytest.approx(-50.0)
    assert worst == "ff"
    assert share == pytest.approx(-0.25)


@pytest.mark.parametrize("values, worst", [({"tt": 5.0, "ss": 7.0}, "ss"),
                                           ({"tt": 7.0, "ss": 5.0}, "tt"),
                                           ({"ss": 1.0, "ff": 3.0}, "ff"),
                                           ({"ss": 3.0, "ff": 1.0}, "ss")])
def test_worst_corner_in_either_order(values, worst):
    row = SETTLE._replace(high=10.0)
    assert datasheet.least_margin(row, values)[1] == worst


@pytest.mark.parametrize("value, margin, share", [(-4.5, 15.5, 0.775), (18.0, 2.0, 0.1),
                                                  (-19.0, 1.0, 0.05), (25.0, -5.0, -0.25)])
def test_two_sided_row_measures_to_the_nearer_limit(value, margin, share):
    found = datasheet.least_margin(SETTLING, {"tt": value})
    assert found[0] == pytest.approx(margin)
    assert found[2] == pytest.approx(share)


def stretch_line(tmp_path, name, values, status):
    run_dir = copy_run(tmp_path)
    add_values(run_dir, [(name, corner, value, "") for corner, value in values.items()])

    def set_note(data):
        data["checks"]["spec"]["notes"] = [
            note if not note.startswith(f"stretch row {name},") else
            f"stretch row {name}, {status}: as given" for note in data["checks"]["spec"]["notes"]]
    edit_report(run_dir, set_note)
    return lines_by_name(run_dir)[name]


def test_stretch_jitter_within_resolution(tmp_path):
    line = stretch_line(tmp_path, "jitter_stretch", {"tt": 4.47, "ss": 3.0}, "met")
    assert line.status == "within the estimate's resolution, stretch"
    assert line.worst == "tt"


@pytest.mark.parametrize("name, value, status, expected", [
    ("jitter_stretch", 4.44, "met", "met, stretch"),
    ("jitter_stretch", 4.6, "missed", "missed, stretch"),
    ("standby_power", 49.8, "met", "met, stretch"),
])
def test_stretch_rows_keep_the_report_status(tmp_path, name, value, status, expected):
    assert stretch_line(tmp_path, name, {"tt": value}, status).status == expected


def test_equal_margins_take_the_first_corner():
    assert datasheet.least_margin(SETTLE, {"tt": 150.0, "ss": 150.0, "ff": 100.0})[1] == "tt"


def test_window_share_is_of_the_nearer_limit():
    row = SETTLING._replace(low=4.0, high=4.15, unit="ns")
    margin, _, share = datasheet.least_margin(row, {"tt": 4.03})
    assert margin == pytest.approx(0.03)
    assert share == pytest.approx(0.0075, rel=1e-6)
    margin, _, share = datasheet.least_margin(row, {"tt": 4.12})
    assert share == pytest.approx(0.03 / 4.15, rel=1e-6)


def test_nearer_limit_of_a_row_without_limits_fails():
    with pytest.raises(datasheet.DatasheetError, match="no limit"):
        datasheet.nearer_limit(SETTLE._replace(high=None), 1.0)


def test_zero_limit_has_no_share():
    assert datasheet.least_margin(COUNT, {"tt": 0.0, "ss": 1.0}) == (-1.0, "ss", None)


def test_no_figure_gives_no_margin():
    line = datasheet.Line(SETTLE, {}, *datasheet.least_margin(SETTLE, {}), "transistors",
                          "not measured")
    assert datasheet.margin_cell(line) == ABSENT
    assert datasheet.corner_cells(line) == [ABSENT] * 3


# ------------------------------------------------------------------------------
# A real sign-off report
# ------------------------------------------------------------------------------

def test_fixture_report_reads():
    report = datasheet.read_report(os.path.join(FIXTURE, "report.json"))
    assert report.verdict == "FAIL"
    assert report.items["preset_settle"]["status"] == "pass"
    assert report.items["wake_drift"]["pending"].startswith("the hold bench")
    assert report.stretch["standby_power"]["status"] == "not measured"


def test_fixture_rows_have_their_figures(tmp_path):
    lines = lines_by_name(copy_run(tmp_path))
    settle = lines["preset_settle"]
    assert settle.values == {"tt": 112.35, "ss": 167.61, "ff": 69.92}
    assert settle.worst == "ss"
    assert settle.margin == pytest.approx(32.39)
    assert settle.status == "met"
    assert datasheet.margin_cell(settle) == "32.39 ns (16.2%) at ss"
    assert lines["logic_bench"].values == {"tt": 0.0}


def test_every_row_of_the_configuration_is_a_line(tmp_path):
    lines = lines_by_name(copy_run(tmp_path))
    assert set(lines) == {row.name for row in sweeps.read_rows(datasheet.CONFIG)}


def test_absent_figures_are_not_zero(tmp_path):
    lines = lines_by_name(copy_run(tmp_path))
    for name in ("range_low", "flow_setup", "wake_drift", "wake_release"):
        cells = datasheet.row_cells(lines[name])
        assert ABSENT in cells
        assert "0" not in cells[2:5]
    assert lines["flow_setup"].status == "not measured, pending"


def test_new_bench_figures_appear_when_present(tmp_path):
    run_dir = copy_run(tmp_path)
    add_values(run_dir, [("flow_setup", "tt", 120.5, "ps"), ("flow_hold", "tt", -3.2, "ps"),
                         ("wake_release", "ss temp=125", 10.0, "cycles")])
    edit_report(run_dir, lambda data: (set_item(data, "flow_setup", "pass"),
                                       set_item(data, "flow_hold", "fail")))
    for corner in ("tt", "ss", "ff"):
        write_log(run_dir, "hold", f"{corner}_temp_125",
                  "release_cycles = 10\nwake_error_pct = 0.12\nwake_error_low_end_pct = -0.05\n"
                  "bench_cpu_s = 240\n")
    write_log(run_dir, "hold", "tt", "standby_uw = 12.5\nbench_cpu_s = 60\n")
    parts, _, lines = datasheet.build(str(run_dir), "test run")
    by_name = {line.row.name: line for line in lines}
    assert by_name["flow_setup"].values == {"tt": 120.5}
    assert by_name["flow_hold"].margin == pytest.approx(-3.2)
    assert by_name["flow_hold"].status == "missed, pending"
    assert by_name["wake_release"].values == {"ss": 10.0}
    assert by_name["wake_release"].status == "missed"
    standby = part(parts, "standby")
    assert "low end" in standby and "-0.05" in standby and "0.12" in standby
    assert "12.5" in part(parts, "power")
    cpu = part(parts, "cpu")
    assert "hold at 125 C" in cpu and "4.0" in cpu and "1.0" in cpu


def test_missing_report_fails(tmp_path):
    run_dir = copy_run(tmp_path)
    os.remove(run_dir / "report.json")
    with pytest.raises(datasheet.DatasheetError, match="no report"):
        datasheet.build(str(run_dir), "test run")


def test_garbled_report_fails(tmp_path):
    run_dir = copy_run(tmp_path)
    (run_dir / "report.json").write_text('{"verdict": "PASS", "checks": ')
    with pytest.raises(datasheet.DatasheetError, match="not JSON"):
        datasheet.build(str(run_dir), "test run")
    (run_dir / "report.json").write_text('{"verdict": "PASS", "checks": {"spec": {"items": 3}}}')
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.build(str(run_dir), "test run")


@pytest.mark.parametrize("text", ['[1, 2]', '{"checks": {}}', '{"verdict": "PASS"}',
                                  '{"verdict": 1, "checks": {}}'])
def test_report_without_verdict_and_checks_fails(tmp_path, text):
    run_dir = copy_run(tmp_path)
    (run_dir / "report.json").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="no verdict and checks"):
        datasheet.build(str(run_dir), "test run")


def test_report_item_without_status_fails(tmp_path):
    run_dir = copy_run(tmp_path)
    edit_report(run_dir, lambda data: data["checks"]["spec"]["items"][0].pop("status"))
    with pytest.raises(datasheet.DatasheetError, match="without name, status and text"):
        datasheet.build(str(run_dir), "test run")


def test_report_row_unknown_to_the_configuration_fails(tmp_path):
    run_dir = copy_run(tmp_path)
    edit_report(run_dir, lambda data: data["checks"]["spec"]["items"].append(
        {"name": "old_row", "status": "pass", "text": "1 at tt"}))
    with pytest.raises(datasheet.DatasheetError, match="old_row"):
        datasheet.build(str(run_dir), "test run")


def test_pending_items_of_the_report_are_no_rows(tmp_path):
    run_dir = copy_run(tmp_path)
    edit_report(run_dir, lambda data: data["checks"]["spec"]["items"].append(
        {"name": "pending/flow_setup", "status": "fail",
         "text": "nothing fails under the pending row ermis:spec:flow_setup: remove the row"}))
    pending = tmp_path / "pending"
    pending.write_text("ermis:spec:flow_setup  the flow is not built\n")
    parts, _, _ = datasheet.build(str(run_dir), "test run", pending=str(pending))
    flow = next(line for line in part(parts, "pending").splitlines()
                if "ermis:spec:flow_setup" in line)
    index = part(parts, "pending").splitlines().index(flow)
    assert part(parts, "pending").splitlines()[index + 1].strip() == "- nothing fails under it"


def test_report_without_spec_check_fails(tmp_path):
    run_dir = copy_run(tmp_path)
    edit_report(run_dir, lambda data: data["not_run"].append("spec"))
    with pytest.raises(datasheet.DatasheetError, match="left out the spec"):
        datasheet.build(str(run_dir), "test run")


def test_row_missing_from_report_fails(tmp_path):
    run_dir = copy_run(tmp_path)

    def drop(data):
        data["checks"]["spec"]["items"] = [item for item in data["checks"]["spec"]["items"]
                                           if item["name"] != "ref_spur"]
    edit_report(run_dir, drop)
    with pytest.raises(datasheet.DatasheetError, match="ref_spur"):
        datasheet.build(str(run_dir), "test run")


def test_stretch_row_missing_from_notes_fails(tmp_path):
    run_dir = copy_run(tmp_path)
    edit_report(run_dir, lambda data: data["checks"]["spec"].update(notes=[]))
    with pytest.raises(datasheet.DatasheetError, match="jitter_stretch"):
        datasheet.build(str(run_dir), "test run")


def test_garbled_values_fail(tmp_path):
    run_dir = copy_run(tmp_path)
    add_values(run_dir, [("range_low", "tt", "fast", "GHz")])
    with pytest.raises(datasheet.DatasheetError, match="unreadable value"):
        datasheet.build(str(run_dir), "test run")


def test_garbled_bench_log_fails(tmp_path):
    run_dir = copy_run(tmp_path)
    write_log(run_dir, "vco", "tt", "f_low_ghz = 1.9x\n")
    with pytest.raises(datasheet.DatasheetError, match="unreadable figure"):
        datasheet.build(str(run_dir), "test run")


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

def test_power_by_block_takes_the_remainder(tmp_path):
    run_dir = copy_run(tmp_path)
    write_log(run_dir, "loop", "tt", "loop_form = two-run\npower_mw = 2.50\n")
    write_log(run_dir, "divider", "tt", "count_errors = 0\npower_uw_n28 = 34.0\n")
    write_log(run_dir, "glitch", "tt", "power_uw = 115.0\nclock_ghz = 7.09\n")
    parts, _, _ = datasheet.build(str(run_dir), "test run")
    power = part(parts, "power")
    assert "2.351" in power
    assert "0.034" in power and "0.115" in power


def test_failed_run_is_left_out(tmp_path):
    run_dir = copy_run(tmp_path)
    write_log(run_dir, "loop", "tt", "loop_form = two-run\npower_mw = 2.50\n")
    write_log(run_dir, "loop", "ss", "loop_form = two-run\npower_mw = 1.55\n")
    edit_report(run_dir, lambda data: set_item(
        data, "lock_corners", "error", "1 of 3 runs gave no value: at tt, the command of bench "
        "loop exited with 1: loop: not settled; see build/signoff/ermis/spec/loop/tt/command.log"))
    parts, _, _ = datasheet.build(str(run_dir), "test run")
    whole = next(line for line in part(parts, "power").splitlines() if line.startswith("Whole"))
    assert "2.5" not in whole and "1.55" in whole and ABSENT in whole
    assert "These bench runs failed: loop at tt." in part(parts, "run")


def test_bench_that_says_it_failed_is_left_out(tmp_path):
    run_dir = copy_run(tmp_path)
    write_log(run_dir, "model", "tt", "jitter_ps = 2.17\nmodel: phase noise: no kicks\n")
    parts, _, _ = datasheet.build(str(run_dir), "test run")
    assert "2.17" not in part(parts, "jitter")
    assert "model at tt" in part(parts, "run")


def column(table, heading, starts):
    """The cell under heading on the line that starts with starts."""
    lines = table.splitlines()
    at = lines[1].index(heading)
    line = next(line for line in lines if line.startswith(starts))
    return line[at:].split("  ")[0].strip()


def test_jitter_by_source(tmp_path):
    run_dir = copy_run(tmp_path)
    write_log(run_dir, "model", "ss", "jitter_ps = 3.28\njitter_ring_ps = 3.16\n"
                                      "jitter_pump_fine_ps = 0.28\n")
    jitter = part(datasheet.build(str(run_dir), "test run")[0], "jitter")
    assert column(jitter, "ss (ps)", "Ring") == "3.16"
    assert column(jitter, "tt (ps)", "Ring") == ABSENT
    assert column(jitter, "ss (ps)", "Fine pump") == "0.28"
    assert column(jitter, "ss (ps)", "Total") == "3.28"
    assert column(jitter, "ss (ps)", "Coarse pump") == ABSENT


def test_supply_step_from_the_pushing(tmp_path):
    run_dir = copy_run(tmp_path)
    write_log(run_dir, "vco", "tt", "push_pct_per_v = 263.0\npush_band = 5\n")
    supply = part(datasheet.build(str(run_dir), "test run")[0], "supply")
    step = next(line for line in supply.splitlines() if "10 mV" in line)
    assert "2.63" in step


def test_loop_source_names_each_run(tmp_path):
    run_dir = copy_run(tmp_path)
    write_log(run_dir, "loop", "tt", "loop_form = two-run\nphase_error_ps = 0.3\n")
    write_log(run_dir, "loop", "ss", "loop_form = two-run\nphase_error_ps = 0.8\n")
    write_log(run_dir, "loop", "ff", "loop_form = whole\nphase_error_ps = 0.05\n")
    lines = lines_by_name(run_dir)
    assert lines["lock_corners"].source == ("transistors, settling run (tt, ss), "
                                            "whole loop (ff)")
    assert lines["power"].source == "transistors, run B (tt)"
    assert lines["lock_corners"].values == {}
    assert lines["jitter"].source == datasheet.ESTIMATE


def test_sources_of_model_rows_and_a_loop_without_log(tmp_path):
    lines = lines_by_name(copy_run(tmp_path))
    assert lines["jitter_stretch"].source == datasheet.ESTIMATE
    assert lines["relock"].source == "model around the RTL in Icarus"
    assert lines["loopgain_relock"].source == "model around the RTL in Icarus"
    assert lines["loopgain_bw_low"].source == "model, fitted to transistor block runs"
    assert lines["coarse_zero"].source == "model, fitted to transistor block runs"
    assert lines["range_low"].source == "transistors"
    assert lines["logic_bench"].source == "RTL in Icarus"
    assert lines["flow_setup"].source == "routed netlist"
    assert lines["model_agreement"].source == "transistors"
    write_log(tmp_path / "ermis", "loop", "tt", "loop_form = two-run\nphase_error_ps = 0.3\n")
    lines = lines_by_name(tmp_path / "ermis")
    assert lines["model_agreement"].source == ("transistors, settling run (tt), "
                                               "form not printed (ss, ff)")


def test_cpu_minutes_of_each_bench(tmp_path):
    run_dir = copy_run(tmp_path)
    write_log(run_dir, "vco", "tt", "f_low_ghz = 1.9\nbench_cpu_s = 600\n")
    write_log(run_dir, "vco", "ss", "f_low_ghz = 1.2\nbench_cpu_s = 300\n")
    cpu = part(datasheet.build(str(run_dir), "test run")[0], "cpu")
    vco = next(line for line in cpu.splitlines() if line.startswith("vco"))
    assert vco.split() == ["vco", "10.0", "5.0", "15.0"]


@pytest.mark.parametrize("text, expected", [
    ("11404.20user 56.40system 38:12.00elapsed 500%CPU\n", (11460.6, 2292.0)),
    ("1.00user 2.00system 1:02:03elapsed 5%CPU\n", (3.0, 3723.0)),
    ("\tUser time (seconds): 9686.90\n\tSystem time (seconds): 49.40\n"
     "\tElapsed (wall clock) time (h:mm:ss or m:ss): 34:18.00\n", (9736.3, 2058.0)),
    ("\tUser time (seconds): 100.00\n\tSystem time (seconds): 20.00\n"
     "\tElapsed (wall clock) time (h:mm:ss or m:ss): 1:02:03\n", (120.0, 3723.0)),
])
def test_gnu_time(tmp_path, text, expected):
    path = tmp_path / "time.txt"
    path.write_text(text)
    assert datasheet.read_time(str(path)) == pytest.approx(expected)


@pytest.mark.parametrize("text", [
    "Command exited with non-zero status 1\n",
    "\tUser time (seconds): 9686.90\n\tElapsed (wall clock) time (h:mm:ss or m:ss): 34:18\n",
    "\tSystem time (seconds): 49.40\n\tElapsed (wall clock) time (h:mm:ss or m:ss): 34:18\n",
    "\tUser time (seconds): 9686.90\n\tSystem time (seconds): 49.40\n",
])
def test_gnu_time_garbled(tmp_path, text):
    path = tmp_path / "time.txt"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="GNU time"):
        datasheet.read_time(str(path))


def test_pending_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("ermis:spec:wake_drift   no bench\nflow\n")
    with pytest.raises(datasheet.DatasheetError, match="without a reason"):
        datasheet.read_pending(str(path))


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def test_simple_table_columns_line_up():
    table = datasheet.simple_table(["Row", "tt"], [["range_low", "1.939"], ["jitter", ""]])
    lines = table.splitlines()
    assert lines[0] == lines[2] == lines[-1] == "=========  ====="
    assert lines[3] == "range_low  1.939"
    assert lines[4] == "jitter"


@pytest.mark.parametrize("cell", ["-", "- 3", "* note", "+"])
def test_simple_table_refuses_a_list_marker(cell):
    with pytest.raises(datasheet.DatasheetError, match="list item"):
        datasheet.simple_table(["Row", "tt"], [["range_low", cell]])


def test_results_file_names_its_generator_and_run(tmp_path):
    run_dir = copy_run(tmp_path)
    output = tmp_path / "results.rst"
    assert datasheet.main([str(run_dir), "--source", "commit abc1234 and .ci/run",
                           "--output", str(output)]) == 0
    text = output.read_text()
    assert text.startswith(".. This file is written by python -m ermis.datasheet")
    assert "commit abc1234 and .ci/run" in text.splitlines()[1]
    for name in ("run", "limits", "own", "standby", "power", "jitter", "supply", "cpu",
                 "faults", "pending"):
        assert text.count(f".. <part {name}>") == 1
        assert text.count(f".. </part {name}>") == 1


def test_readme_rows_agree_with_the_datasheet(tmp_path):
    run_dir = copy_run(tmp_path)
    readme = tmp_path / "README.md"
    readme.write_text(f"# Top\n\n{datasheet.README_BEGIN}\nold table\n{datasheet.README_END}\n"
                      "\n## 3. Logic\n")
    output = tmp_path / "results.rst"
    datasheet.main([str(run_dir), "--source", "test run", "--output", str(output),
                    "--readme", str(readme)])
    text = readme.read_text()
    assert "old table" not in text
    assert text.endswith(f"{datasheet.README_END}\n\n## 3. Logic\n")
    row = next(line for line in text.splitlines() if line.startswith("| preset_settle"))
    assert row == ("| preset_settle | at most 200 ns | 112.3 | 167.6 | 69.92 | "
                   "32.39 ns (16.2%) at ss | transistors | met |")
    rst = next(line for line in output.read_text().splitlines()
               if line.startswith("preset_settle"))
    assert rst.split() == row.strip("| ").replace(" | ", " ").split()


def test_readme_without_markers_fails(tmp_path):
    run_dir = copy_run(tmp_path)
    readme = tmp_path / "README.md"
    readme.write_text("# Top\n")
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.main([str(run_dir), "--source", "test run", "--output",
                        str(tmp_path / "results.rst"), "--readme", str(readme)])


def test_blank_tables_hold_every_row_and_no_figure(tmp_path):
    output = tmp_path / "results.rst"
    assert datasheet.main(["--blank", "--output", str(output)]) == 0
    text = output.read_text()
    assert "from no sign-off run" in text.splitlines()[0]
    for row in sweeps.read_rows(datasheet.CONFIG):
        line = next(line for line in text.splitlines() if line.startswith(row.name + " "))
        assert ABSENT in line
        assert line.endswith(f"{ABSENT}, stretch") == row.stretch


@pytest.mark.parametrize("argv", [[], ["build/signoff/ermis"], ["--blank", "--source", "x"],
                                  ["--blank", "build/signoff/ermis", "--source", "x"]])
def test_run_and_source_go_together(argv):
    with pytest.raises(SystemExit):
        datasheet.main(argv)


def test_command_log_comes_before_a_simulator_log(tmp_path):
    run_dir = copy_run(tmp_path)
    write_log(run_dir, "model", "tt", "jitter_ps = 2.17\n")
    write_log(run_dir, "model", "tt", "jitter_ps = 9.99\n", name="run.log")
    jitter = part(datasheet.build(str(run_dir), "test run")[0], "jitter")
    assert column(jitter, "tt (ps)", "Total") == "2.17"


def test_cpu_total_and_benches_without_time(tmp_path):
    run_dir = copy_run(tmp_path)
    write_log(run_dir, "vco", "tt", "f_low_ghz = 1.9\nbench_cpu_s = 600\n")
    write_log(run_dir, "vco", "ss", "f_low_ghz = 1.2\nbench_cpu_s = 300\n")
    time_path = tmp_path / "time.txt"
    time_path.write_text("11404.20user 56.40system 38:12.00elapsed 500%CPU\n")
    parts, _, _ = datasheet.build(str(run_dir), "test run", time_path=str(time_path))
    cpu = part(parts, "cpu").splitlines()
    logic = next(line for line in cpu if line.startswith("logic"))
    assert logic.split("  ")[0] == "logic" and logic.count("not printed") == 2
    total = next(line for line in cpu if line.startswith("Every bench"))
    assert total.split()[-1] == "15.1"
    assert "took 191.0 CPU-minutes and 38.2 minutes of wall time" in part(parts, "cpu")


def test_pending_states(tmp_path):
    run_dir = copy_run(tmp_path)
    pending = tmp_path / "pending"
    pending.write_text("ermis:spec:wake_drift     no bench yet\n"
                       "ermis:spec:preset_settle  thin margin\n"
                       "ermis:spec:no_such_row    gone\n"
                       "hold                      the standby run\n")
    parts, _, _ = datasheet.build(str(run_dir), "test run", pending=str(pending))
    lines = part(parts, "pending").splitlines()
    states = {lines[index].split("- ")[1]: lines[index + 1].strip()
              for index, line in enumerate(lines) if line.startswith("   * - ")}
    assert states["ermis:spec:wake_drift"] == "- fails"
    assert states["ermis:spec:preset_settle"] == "- met"
    assert states["ermis:spec:no_such_row"] == f"- {ABSENT}"
    assert states["hold"] == "-"
    parts, _, _ = datasheet.build(None, None, pending=str(pending))
    assert part(parts, "pending").count(f"- {ABSENT}") == 4


def test_failed_run_without_folder_is_passed_over(tmp_path):
    run_dir = copy_run(tmp_path)
    edit_report(run_dir, lambda data: set_item(
        data, "range_low", "error", "3 of 3 runs gave no value: at tt, the command of bench vco "
        "exited with 1: vco: no ring run"))
    parts, _, _ = datasheet.build(str(run_dir), "test run")
    assert "These bench runs failed" not in part(parts, "run")


def add_bench_log(run_dir, bench, folder, name):
    write_log(run_dir, bench, folder, open(os.path.join(ROOT, "tests", "fixtures", "bench_logs",
                                                        name)).read())


def test_real_glitch_log_gives_the_buffer_power(tmp_path):
    run_dir = copy_run(tmp_path)
    add_bench_log(run_dir, "glitch", "tt", "glitch_tt.log")
    parts, _, _ = datasheet.build(str(run_dir), "test run")
    assert column(part(parts, "power"), "tt", "Output buffer into") == "0.1146"
    assert column(part(parts, "power"), "tt", "Output buffer's clock") == "7.086"
    assert column(part(parts, "power"), "tt", "Whole") == ABSENT
    assert column(part(parts, "cpu"), "tt (min)", "glitch") == "1.3"


@pytest.mark.parametrize("folder", ["tt_temp_125", "tt_temp_125.0"])
def test_real_hold_log_gives_the_wake(tmp_path, folder):
    run_dir = copy_run(tmp_path)
    add_bench_log(run_dir, "hold", folder, "hold_tt_temp_125.log")
    standby = part(datasheet.build(str(run_dir), "test run")[0], "standby")
    assert column(standby, "tt, 125 C", "Ring restart") == "10"
    assert column(standby, "tt, 125 C", "Release edge") == "4.026"
    assert column(standby, "tt, 125 C", "First phase error") == "163.6"
    assert column(standby, "tt, 125 C", "Ring frequency on wake") == "0.0329"
    assert column(standby, "tt, 125 C", "Standby power") == ABSENT
    assert column(standby, "ss, 125 C", "Ring restart") == ABSENT
    assert column(standby, "tt, 25 C", "Ring restart") == ABSENT


def test_values_at_a_float_condition(tmp_path):
    run_dir = copy_run(tmp_path)
    add_values(run_dir, [("wake_pfd_start", "tt temp=125.0", 4.0259, "ns")])
    assert lines_by_name(run_dir)["wake_pfd_start"].values == {"tt": 4.0259}

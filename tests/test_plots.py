# ==============================================================================
# test_plots.py : lock table reader and plot command line
# ==============================================================================

import pytest

from ermis import plots

LOCK = "time_s,phase_error_s,vfine_v,vcoarse_v\n1e-9,1e-10,0.35,0.30\n5e-9,-2e-11,0.36,0.31\n"


def test_lock_table_reads_its_columns(tmp_path):
    path = tmp_path / "lock.csv"
    path.write_text(LOCK)
    lock = plots.read_lock(str(path))
    assert lock["phase_error_s"].tolist() == [1e-10, -2e-11]
    assert lock["vcoarse_v"][1] == pytest.approx(0.31)


@pytest.mark.parametrize("text", ["", "time_s,phase_error_s\n1,2\n", LOCK.replace("0.36", "x")])
def test_garbled_lock_table_fails(tmp_path, text):
    path = tmp_path / "lock.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        plots.read_lock(str(path))


def test_missing_inputs_exit_nonzero(tmp_path):
    with pytest.raises(SystemExit) as stop:
        plots.main([str(tmp_path), str(tmp_path), str(tmp_path / "out")])
    assert "no such file" in str(stop.value.code)

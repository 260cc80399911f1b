# ==============================================================================
# test_plots.py : plot readers, plots and command line
# ==============================================================================

import numpy as np
import pytest

from ermis import plots

LOCK = "time_s,phase_error_s,vfine_v,vcoarse_v\n1e-9,1e-10,0.35,0.30\n5e-9,-2e-11,0.36,0.31\n"


def _write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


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


# ------------------------------------------------------------------------------
# Phase noise and the model's error
# ------------------------------------------------------------------------------

NOISE = ("f_hz,ring,reference,total\n"
         "1e4,1e-9,4e-10,1.4e-9\n"
         "1e6,2e-11,1e-11,3e-11\n"
         "1e8,2e-15,0,2e-15\n")

LOCK_MODEL = ("time_s,phase_error_s,vfine_v,vcoarse_v,model_error_s\n"
              "1e-9,1e-10,0.35,0.30,9e-11\n"
              "5e-9,-2e-11,0.36,0.31,-1.5e-11\n")

VCO = "band,vcoarse,vfine,f_hz\n0,0.2,0.35,6e9\n0,0.5,0.35,8e9\n1,0.2,0.35,5e9\n1,0.5,0.35,7e9\n"


def test_phase_noise_table_reads_its_columns(tmp_path):
    path = tmp_path / "phase_noise.csv"
    path.write_text(NOISE)
    table = plots.read_phase_noise(str(path))
    assert list(table) == ["f_hz", "ring", "reference", "total"]
    assert table["reference"][2] == 0.0
    assert table["total"][1] == pytest.approx(3e-11)


def test_phase_noise_plot_writes_a_small_png(tmp_path):
    path = tmp_path / "phase_noise.csv"
    path.write_text(NOISE)
    png = tmp_path / "phase_noise.png"
    plots.phase_noise(str(path), str(png))
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < 80_000


@pytest.mark.parametrize("text", [
    NOISE.replace("total", "sum"),
    NOISE.replace("f_hz", "f"),
    "f_hz,total\n1e4,1e-9\n",
    NOISE.replace("2e-11", "x"),
    NOISE.replace("4e-10", "-4e-10"),
    NOISE.replace("1e6", "1e3"),
    "f_hz,ring,total\n",
])
def test_garbled_phase_noise_table_fails(tmp_path, text):
    path = tmp_path / "phase_noise.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        plots.phase_noise(str(path), str(tmp_path / "phase_noise.png"))
    assert not (tmp_path / "phase_noise.png").exists()


def test_model_writes_a_table_the_plot_reads(tmp_path):
    from ermis import model

    f_hz = np.array([1e4, 1e6, 1e8])
    shaped = {"ring": np.array([1e-9, 2e-11, 2e-15]), "pump": np.array([3e-10, 1e-12, 0.0])}
    path = tmp_path / "phase_noise.csv"
    model.write_phase_noise(str(path), f_hz, shaped)
    table = plots.read_phase_noise(str(path))
    assert table["total"] == pytest.approx(shaped["ring"] + shaped["pump"], rel=1e-6, abs=0)


def test_lock_table_keeps_the_model_error(tmp_path):
    path = tmp_path / "lock.csv"
    path.write_text(LOCK_MODEL)
    lock = plots.read_lock(str(path))
    assert lock["model_error_s"].tolist() == [9e-11, -1.5e-11]
    assert "model_error_s" not in plots.read_lock(str(_write(tmp_path, "plain.csv", LOCK)))

    path.write_text(LOCK_MODEL.replace("-1.5e-11", "x"))
    with pytest.raises(ValueError):
        plots.read_lock(str(path))


def test_lock_plot_with_the_model_error(tmp_path):
    lock = plots.read_lock(str(_write(tmp_path, "lock.csv", LOCK_MODEL)))
    png = tmp_path / "lock.png"
    plots.lock_transient(lock["time_s"], lock["phase_error_s"], lock["vcoarse_v"],
                         lock["vfine_v"], str(png), lock["model_error_s"])
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < 80_000


def test_command_line_draws_the_phase_noise_from_a_model_run(tmp_path):
    vco, loop, noise = (tmp_path / name for name in ("vco", "loop", "model"))
    for folder in (vco, loop, noise):
        folder.mkdir()
    _write(vco, "vco_table.csv", VCO)
    _write(loop, "lock.csv", LOCK_MODEL)
    out = tmp_path / "out"
    with pytest.raises(SystemExit) as stop:
        plots.main([str(vco), str(loop), str(out), str(noise)])
    assert "no such file" in str(stop.value.code)

    _write(noise, "phase_noise.csv", NOISE)
    plots.main([str(vco), str(loop), str(out), str(noise)])
    assert sorted(path.name for path in out.iterdir()) == ["lock.png", "phase_noise.png",
                                                           "tuning.png"]

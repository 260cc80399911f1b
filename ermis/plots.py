# ==============================================================================
# plots.py : small PNG plots of tuning, lock and phase noise
# ==============================================================================

import csv
import os
import sys

import numpy as np

WIDTH_IN  = 6.4
HEIGHT_IN = 4.0
DPI       = 100


def _pyplot():
    # Import late, because matplotlib is only present where plots are drawn.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def _save(figure, pyplot, png_path):
    from PIL import Image

    # Store through a 128-colour palette, because antialiased curves in many
    # colours otherwise push a plot well past 60 kB.
    figure.tight_layout()
    figure.set_dpi(DPI)
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    pyplot.close(figure)
    image.quantize(colors=128).save(png_path, optimize=True)


# ------------------------------------------------------------------------------
# Tuning curves
# ------------------------------------------------------------------------------

def read_tuning(csv_path):
    """Rows of (band, vcoarse, vfine, f_hz) from a CSV with those column names."""
    if not os.path.isfile(csv_path):
        raise ValueError(f"{csv_path}: no such file")
    with open(csv_path, newline="") as handle:
        reader = csv.DictReader(handle)
        names = ("band", "vcoarse", "vfine", "f_hz")
        missing = [name for name in names if name not in (reader.fieldnames or [])]
        if missing:
            raise ValueError(f"{csv_path}: no column '{missing[0]}'")
        try:
            rows = [(int(row["band"]), float(row["vcoarse"]), float(row["vfine"]),
                     float(row["f_hz"])) for row in reader]
        except (TypeError, ValueError):
            raise ValueError(f"{csv_path}: non-numeric field") from None
    if not rows:
        raise ValueError(f"{csv_path}: no data")
    return np.array(rows)


def tuning_curves(csv_path, png_path):
    """Frequency against vcoarse for every band, at the vfine nearest mid-range."""
    pyplot = _pyplot()
    table = read_tuning(csv_path)
    bands, vcoarse, vfine, f_hz = table.T

    # Draw one vfine setting only, so that each band is a single curve.
    settings = np.unique(vfine)
    middle = settings[np.argmin(np.abs(settings - np.median(settings)))]
    chosen = vfine == middle

    figure, axes = pyplot.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    colours = pyplot.get_cmap("viridis")
    top = max(bands.max(), 1)
    for band in np.unique(bands[chosen]):
        rows = chosen & (bands == band)
        order = np.argsort(vcoarse[rows])
        axes.plot(vcoarse[rows][order], f_hz[rows][order] / 1e9,
                  color=colours(band / top), linewidth=1)

    scale = pyplot.cm.ScalarMappable(cmap=colours, norm=pyplot.Normalize(0, top))
    figure.colorbar(scale, ax=axes, label="band")
    axes.set_xlabel("vcoarse (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Tuning at vfine = {middle:.3f} V", fontsize=10)
    axes.grid(True, linewidth=0.3)
    _save(figure, pyplot, png_path)


# ------------------------------------------------------------------------------
# Lock transient
# ------------------------------------------------------------------------------

def lock_transient(time_s, phase_error_s, vcoarse, vfine, png_path, model_error_s=None):
    """Phase error and both control voltages against time, the model's error over it."""
    pyplot = _pyplot()
    time_ns = np.asarray(time_s) * 1e9

    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN))
    upper.plot(time_ns, np.asarray(phase_error_s) * 1e12, linewidth=1, label="transistors")
    if model_error_s is not None:
        upper.plot(time_ns, np.asarray(model_error_s) * 1e12, linewidth=1, linestyle="--",
                   label="model")
        upper.legend(fontsize=8, loc="best")
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("phase error (ps)")
    upper.grid(True, linewidth=0.3)

    lower.plot(time_ns, vcoarse, label="vcoarse", linewidth=1)
    lower.plot(time_ns, vfine, label="vfine", linewidth=1)
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("control (V)")
    lower.legend(fontsize=8, loc="best")
    lower.grid(True, linewidth=0.3)
    _save(figure, pyplot, png_path)


# ------------------------------------------------------------------------------
# Phase noise by source
# ------------------------------------------------------------------------------

def read_phase_noise(csv_path):
    """Columns of phase_noise.csv: f_hz, one S_out column (rad^2/Hz) a source, and total."""
    if not os.path.isfile(csv_path):
        raise ValueError(f"{csv_path}: no such file")
    with open(csv_path, newline="") as handle:
        reader = csv.DictReader(handle)
        names = list(reader.fieldnames or [])
        rows = list(reader)
    for name in ("f_hz", "total"):
        if name not in names:
            raise ValueError(f"{csv_path}: no column '{name}'")
    if len(names) < 3:
        raise ValueError(f"{csv_path}: no source column beside f_hz and total")
    if not rows:
        raise ValueError(f"{csv_path}: no rows")
    try:
        table = {name: np.array([float(row[name]) for row in rows]) for name in names}
    except (TypeError, ValueError):
        raise ValueError(f"{csv_path}: non-numeric field") from None
    if np.any(table["f_hz"] <= 0) or np.any(np.diff(table["f_hz"]) <= 0):
        raise ValueError(f"{csv_path}: f_hz is not positive and ascending")
    for name in names[1:]:
        if not np.all(np.isfinite(table[name])) or np.any(table[name] < 0):
            raise ValueError(f"{csv_path}: column '{name}' holds a negative or non-finite value")
    return table


def phase_noise(csv_path, png_path):
    """L(f) = 10 log10(S_out / 2) of every source and of the total."""
    pyplot = _pyplot()
    table = read_phase_noise(csv_path)
    f_hz = table.pop("f_hz")
    total = table.pop("total")

    def dbc(density):
        with np.errstate(divide="ignore"):
            return np.where(density > 0, 10 * np.log10(density / 2), np.nan)

    figure, axes = pyplot.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    for name, density in table.items():
        axes.semilogx(f_hz, dbc(density), linewidth=1, label=name)
    axes.semilogx(f_hz, dbc(total), color="black", linewidth=1.6, label="total")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Output phase noise by source (model estimate)", fontsize=10)
    axes.legend(fontsize=7, loc="best", ncol=2)
    axes.grid(True, which="both", linewidth=0.3)
    _save(figure, pyplot, png_path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def read_lock(csv_path):
    """Columns of the loop bench's lock.csv as numpy arrays, with model_error_s if present."""
    if not os.path.isfile(csv_path):
        raise ValueError(f"{csv_path}: no such file")
    with open(csv_path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{csv_path}: no rows")
    names = ["time_s", "phase_error_s", "vfine_v", "vcoarse_v"]
    if "model_error_s" in rows[0]:
        names.append("model_error_s")
    try:
        return {name: np.array([float(row[name]) for row in rows]) for name in names}
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{csv_path}: garbled table ({error})") from None


def main(argv):
    """plots VCO_RUN_DIR LOOP_RUN_DIR OUT_DIR [MODEL_RUN_DIR]: tuning.png, lock.png and,
    with a model run, phase_noise.png."""
    if len(argv) not in (3, 4):
        sys.exit("usage: python -m ermis.plots VCO_RUN_DIR LOOP_RUN_DIR OUT_DIR [MODEL_RUN_DIR]")
    vco_dir, loop_dir, out_dir = argv[:3]
    os.makedirs(out_dir, exist_ok=True)
    try:
        tuning_curves(os.path.join(vco_dir, "vco_table.csv"), os.path.join(out_dir, "tuning.png"))
        lock = read_lock(os.path.join(loop_dir, "lock.csv"))
        lock_transient(lock["time_s"], lock["phase_error_s"], lock["vcoarse_v"], lock["vfine_v"],
                       os.path.join(out_dir, "lock.png"), lock.get("model_error_s"))
        if len(argv) == 4:
            phase_noise(os.path.join(argv[3], "phase_noise.csv"),
                        os.path.join(out_dir, "phase_noise.png"))
    except ValueError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])

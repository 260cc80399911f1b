# ==============================================================================
# plots.py : small PNG plots of tuning and lock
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

def lock_transient(time_s, phase_error_s, vcoarse, vfine, png_path):
    """Phase error and both control voltages against time."""
    pyplot = _pyplot()
    time_ns = np.asarray(time_s) * 1e9

    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN))
    upper.plot(time_ns, np.asarray(phase_error_s) * 1e12, linewidth=1)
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
# Command line
# ------------------------------------------------------------------------------

def read_lock(csv_path):
    """Columns of the loop bench's lock.csv as numpy arrays."""
    if not os.path.isfile(csv_path):
        raise ValueError(f"{csv_path}: no such file")
    with open(csv_path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{csv_path}: no rows")
    try:
        return {name: np.array([float(row[name]) for row in rows])
                for name in ("time_s", "phase_error_s", "vfine_v", "vcoarse_v")}
    except (KeyError, ValueError) as error:
        raise ValueError(f"{csv_path}: garbled table ({error})") from None


def main(argv):
    """plots VCO_RUN_DIR LOOP_RUN_DIR OUT_DIR: draw tuning.png and lock.png."""
    if len(argv) != 3:
        sys.exit("usage: python -m ermis.plots VCO_RUN_DIR LOOP_RUN_DIR OUT_DIR")
    vco_dir, loop_dir, out_dir = argv
    os.makedirs(out_dir, exist_ok=True)
    try:
        tuning_curves(os.path.join(vco_dir, "vco_table.csv"), os.path.join(out_dir, "tuning.png"))
        lock = read_lock(os.path.join(loop_dir, "lock.csv"))
        lock_transient(lock["time_s"], lock["phase_error_s"], lock["vcoarse_v"], lock["vfine_v"],
                       os.path.join(out_dir, "lock.png"))
    except ValueError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])

import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUNS = Path("build/curves/spec")
CORNER = "tt"
BAND_HZ = 10e3
SPECTRUM_FROM_HZ = 10.0
SPECTRUM_TO_HZ = 200e3
SNDR_LIMIT_DB = 76
SIZE_INCHES = (6.4, 4.0)
DPI = 100
CAPTION_CHARACTERS = 120

# points of the architecture's budgets, in full scales and dB of SNR lost by a -1 dBFS tone
STUDY_POINTS = [(1.2, 45.0), (1.6, 1.5)]
STUDY_RANGE = (1.5, 3.0, 15.0)
STUDY_BELOW = (1.7, 1.0)

MODEL = "model, tt, block parameters from the drawn int1"
IDEAL = "ideal model"
COMMAND = "make curves plots"


class PlotError(Exception):
    pass


def run_file(root, bench, name):
    path = Path(root) / RUNS / bench / CORNER / name
    if not path.is_file():
        raise PlotError(f"{path} is missing; make curves writes it")
    return path


def number(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path} line {line_number} holds '{text}', not a number") from None
    if np.isnan(value):
        raise PlotError(f"{path} line {line_number} holds a value that is not a number")
    return value


def read_table(path, names, least_rows=2):
    """Comment lines and columns of a whitespace table. The column names stand on a line of their own or
    end the last comment line, as numpy.savetxt writes them."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    comments, rows = [], []
    named = False
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            comments.append(text.lstrip("# "))
            continue
        fields = text.split()
        if not rows and not named and fields == names:
            named = True
            continue
        if len(fields) != len(names):
            raise PlotError(f"{path} line {index} holds {len(fields)} fields, not {len(names)}")
        rows.append([number(field, path, index) for field in fields])
    if not named and not (comments and comments[-1].split()[-len(names):] == names):
        raise PlotError(f"{path} does not name its columns {' '.join(names)}")
    if len(rows) < least_rows:
        raise PlotError(f"{path} holds {len(rows)} rows, fewer than {least_rows}")
    table = np.array(rows)
    return comments, {name: table[:, column] for column, name in enumerate(names)}


def finite(path, columns, names):
    for name in names:
        if not np.all(np.isfinite(columns[name])):
            raise PlotError(f"{path} holds a {name} that is not finite")


def read_levels(path):
    names = ["level_dbfs", "sndr_db", "snr_db"]
    comments, columns = read_table(path, names)
    finite(path, columns, names)
    if np.any(np.diff(columns["level_dbfs"]) <= 0):
        raise PlotError(f"{path} does not list its levels in rising order")
    return comments, columns


def read_spectrum(path):
    names = ["frequency_hz", "level_dbfs"]
    comments, columns = read_table(path, names, least_rows=100)
    finite(path, columns, names)
    if np.any(np.diff(columns["frequency_hz"]) <= 0):
        raise PlotError(f"{path} does not list its frequencies in rising order")
    if columns["frequency_hz"][-1] < SPECTRUM_TO_HZ * 0.99:
        raise PlotError(f"{path} ends at {columns['frequency_hz'][-1]:g} Hz, short of {SPECTRUM_TO_HZ:g} Hz")
    return comments, columns


def read_clipping(path):
    """The clipping curve with the unclipped run, which is its last line (level inf), taken apart."""
    names = ["level_fs", "noise_v2", "snr_db", "loss_db", "sndr_db"]
    comments, columns = read_table(path, names, least_rows=3)
    levels = columns["level_fs"]
    if not np.isinf(levels[-1]) or levels[-1] < 0:
        raise PlotError(f"{path} does not end with the unclipped run (level inf)")
    clipped = {name: values[:-1] for name, values in columns.items()}
    unclipped = {name: values[-1] for name, values in columns.items()}
    finite(path, clipped, names)
    finite(path, {name: np.atleast_1d(value) for name, value in unclipped.items() if name != "level_fs"},
           names[1:])
    if np.any(np.diff(clipped["level_fs"]) <= 0):
        raise PlotError(f"{path} does not list its clipping levels in rising order")
    return comments, clipped, unclipped


def figure(pyplot, title):
    fig, axes = pyplot.subplots(figsize=SIZE_INCHES, dpi=DPI)
    axes.set_title(title, fontsize=11)
    axes.grid(True, which="major", color="0.85", linewidth=0.6)
    return fig, axes


def save(fig, path, comments, source):
    """Caption with the run's own header, less any column names, and the source, then the file."""
    header = comments[0].split(":")[0] if comments else ""
    lines = textwrap.wrap(header, CAPTION_CHARACTERS) + [f"{source}, {COMMAND}"]
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="0.35", linespacing=1.3)
    fig.tight_layout(rect=(0, 0.03 * len(lines), 1, 1))
    fig.savefig(path, dpi=DPI)


def plot_spectrum(pyplot, path, out):
    comments, columns = read_spectrum(path)
    keep = (columns["frequency_hz"] >= SPECTRUM_FROM_HZ) & (columns["frequency_hz"] <= SPECTRUM_TO_HZ)
    fig, axes = figure(pyplot, "Output spectrum")
    axes.semilogx(columns["frequency_hz"][keep], columns["level_dbfs"][keep], linewidth=0.5, color="tab:blue")
    axes.axvline(BAND_HZ, color="tab:red", linestyle="--", linewidth=0.8)
    axes.text(BAND_HZ * 1.08, 0.95, f"band edge, {BAND_HZ / 1e3:g} kHz", transform=axes.get_xaxis_transform(),
              fontsize=8, color="tab:red", va="top")
    axes.set_xlim(SPECTRUM_FROM_HZ, SPECTRUM_TO_HZ)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("level (dBFS per bin, Hann)")
    save(fig, out, comments, MODEL)


def plot_levels(pyplot, path, out):
    comments, columns = read_levels(path)
    fig, axes = figure(pyplot, "SNDR and SNR against input level")
    axes.plot(columns["level_dbfs"], columns["snr_db"], marker="o", markersize=3, linewidth=1, label="SNR")
    axes.plot(columns["level_dbfs"], columns["sndr_db"], marker="s", markersize=3, linewidth=1, label="SNDR")
    axes.axhline(SNDR_LIMIT_DB, color="tab:red", linestyle="--", linewidth=0.8,
                 label=f"SNDR limit at -3 dBFS, {SNDR_LIMIT_DB} dB")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("dB in 10 kHz")
    axes.legend(fontsize=8, loc="lower right")
    save(fig, out, comments, MODEL)


def plot_clipping(pyplot, path, out):
    comments, clipped, unclipped = read_clipping(path)
    levels = clipped["level_fs"]
    sndr_loss = unclipped["sndr_db"] - clipped["sndr_db"]
    fig, axes = figure(pyplot, "Loss against integrator clipping level")
    axes.plot(levels, clipped["loss_db"], marker="o", markersize=3, linewidth=1, label="SNR loss")
    axes.plot(levels, sndr_loss, marker="s", markersize=3, linewidth=1, label="SNDR loss")

    # the architecture's budgets
    study = dict(color="black", markersize=6, linestyle="none")
    axes.plot(*zip(*STUDY_POINTS), marker="x", label="architecture study", **study)
    level, low, high = STUDY_RANGE
    axes.errorbar(level, (low + high) / 2, yerr=(high - low) / 2, color="black", linewidth=1.5, capsize=4)
    below, bound = STUDY_BELOW
    axes.hlines(bound, below, levels[-1], color="black", linestyle=":", linewidth=1)
    axes.text(below, bound + 1, f"under {bound:g} dB from {below:g} FS", fontsize=8)

    axes.set_xlabel("clipping level (full scales)")
    axes.set_ylabel("loss against unclipped (dB)")
    axes.legend(fontsize=8, loc="upper right")
    save(fig, out, comments, IDEAL)


def main(root=ROOT):
    try:
        spectrum = run_file(root, "model_sndr", "spectrum.txt")
        levels = run_file(root, "levels", "levels.txt")
        clipping = run_file(root, "model_ideal", "clip_curve.txt")
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
        plot_spectrum(pyplot, spectrum, Path(root) / "doc/spectrum.png")
        plot_levels(pyplot, levels, Path(root) / "doc/sndr_level.png")
        plot_clipping(pyplot, clipping, Path(root) / "doc/clipping.png")
    except (PlotError, OSError, ImportError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

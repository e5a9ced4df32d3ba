import argparse
import io
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.lines
import matplotlib.patches
import matplotlib.pyplot as plt
from PIL import Image, PngImagePlugin

CORNERS = ("tt", "ss", "ff")
WINDOW = (0.6, 1.2)
TARGETS = (500.0, 800.0)
REFERENCE_MHZ = 100.0


def read_rows(path, header, kinds):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        sys.exit(f"plot_tuning_curves: cannot read {path}: {error.strerror}")
    if not lines or lines[0] != header:
        sys.exit(f"plot_tuning_curves: {path} does not start with the header {' '.join(header)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(kinds):
            sys.exit(f"plot_tuning_curves: {path} line {number} has {len(line)} fields, expected {len(kinds)}")
        try:
            rows.append([kind(value) for kind, value in zip(kinds, line)])
        except ValueError:
            sys.exit(f"plot_tuning_curves: {path} line {number} holds a field that is not a number")
    if not rows:
        sys.exit(f"plot_tuning_curves: {path} has no rows")
    return rows


def corner_conditions(path):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"plot_tuning_curves: cannot read the corners from {path}: {error}")
    return {corner["name"]: f"{corner['name']}, {corner['vdd']} V, {corner['temp']} C"
            for corner in limits.get("corner", [])}


def main(argv):
    parser = argparse.ArgumentParser(description="Tuning curves of every band from the tuning bench's tables.")
    parser.add_argument("table", help="corner, band, vctrl and frequency, as bench/tuning.tcl writes them")
    parser.add_argument("locks", help="each ratio's lock point at each corner")
    parser.add_argument("--title", default="", help="the run that made the tables")
    parser.add_argument("--limits", default="signoff/phemul.limits.toml", help="the corners' supply and temperature")
    parser.add_argument("--out", default="doc/tuning_curves.png")
    arguments = parser.parse_args(argv)

    curves = read_rows(arguments.table, ["corner", "band", "vctrl_v", "frequency_mhz"], (str, int, float, float))
    locks = read_rows(arguments.locks, ["corner", "n", "band", "vlock_v", "kvco_mhz_per_v"], (str, int, int, float, float))
    conditions = corner_conditions(arguments.limits)
    corners = [corner for corner in CORNERS if any(row[0] == corner for row in curves)]
    if not corners:
        sys.exit(f"plot_tuning_curves: {arguments.table} holds none of the corners {', '.join(CORNERS)}")
    for corner in corners:
        if corner not in conditions:
            sys.exit(f"plot_tuning_curves: {arguments.limits} defines no corner {corner}")

    figure, axes = plt.subplots(1, len(corners), figsize=(3.3 * len(corners), 4.0), dpi=100, sharey=True,
                                squeeze=False)
    colours = plt.get_cmap("viridis")
    for axis, corner in zip(axes[0], corners):
        bands = sorted({row[1] for row in curves if row[0] == corner})
        for band in bands:
            points = sorted((row[2], row[3]) for row in curves if row[0] == corner and row[1] == band)
            axis.plot([point[0] for point in points], [point[1] for point in points], marker=".", markersize=3,
                      linewidth=1.0, color=colours(band / 7.0), label=f"band {band}")
        for n, band, vlock in [(row[1], row[2], row[3]) for row in locks if row[0] == corner]:
            axis.plot(vlock, n * REFERENCE_MHZ, marker="o", markersize=5, markerfacecolor="white",
                      markeredgecolor="black", zorder=5)
            axis.annotate(f"N={n}", (vlock, n * REFERENCE_MHZ), textcoords="offset points", xytext=(5, -9),
                          fontsize=7)
        axis.axvspan(*WINDOW, color="0.93", zorder=0)
        for target in TARGETS:
            axis.axhline(target, color="0.4", linewidth=0.8, linestyle="--")
        axis.set_title(conditions[corner], fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("ring frequency (MHz)")
    keys = [matplotlib.patches.Patch(color="0.93", label="control window"),
            matplotlib.lines.Line2D([], [], color="0.4", linewidth=0.8, linestyle="--", label="500 and 800 MHz"),
            matplotlib.lines.Line2D([], [], linestyle="none", marker="o", markerfacecolor="white",
                                    markeredgecolor="black", label="lock point of N")]
    axes[0][0].legend(handles=keys, loc="upper left", fontsize=6)
    axes[0][-1].legend(loc="lower right", fontsize=6, ncol=2)
    figure.suptitle(arguments.title, fontsize=9)
    figure.tight_layout()

    # A full-colour PNG of three panels is over 100 kB, so the picture is
    # stored with a palette of 64 colours, which keeps it near 25 kB.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    picture = Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    text = PngImagePlugin.PngInfo()
    text.add_text("Software", "doc/plot_tuning_curves.py (make tuning-plot)")
    text.add_text("Title", arguments.title)
    picture.save(arguments.out, optimize=True, pnginfo=text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

SOURCES = ("ring", "bias", "reference", "pump", "total")
BAND = (10e3, 50e6)


def read_table(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        sys.exit(f"plot_phase_noise: cannot read {path}: {error.strerror}")
    if not lines or lines[0] != ["frequency_hz", *SOURCES]:
        sys.exit(f"plot_phase_noise: {path} is not a phase noise table of model/jitter_budget.py")
    try:
        rows = [[float(value) for value in line] for line in lines[1:]]
    except ValueError:
        sys.exit(f"plot_phase_noise: {path} holds a value that is not a number")
    if not rows or any(len(row) != len(SOURCES) + 1 for row in rows):
        sys.exit(f"plot_phase_noise: {path} has no rows or a short row")
    return rows


def main(argv):
    parser = argparse.ArgumentParser(description="Phase noise by source from the jitter budget's table.")
    parser.add_argument("table", help="table written by model/jitter_budget.py --psd")
    parser.add_argument("--title", default="", help="the run that made the table")
    parser.add_argument("--out", default="doc/phase_noise.png")
    arguments = parser.parse_args(argv)

    rows = [row for row in read_table(arguments.table) if row[0] >= BAND[0] / 2]
    frequencies = [row[0] for row in rows]
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for column, source in enumerate(SOURCES, 1):
        style = {"color": "black", "linewidth": 2} if source == "total" else {"linewidth": 1.2}
        axes.semilogx(frequencies, [row[column] for row in rows], label=source, **style)
    axes.axvspan(*BAND, color="0.93", zorder=0)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at 800 MHz (dBc/Hz)")
    axes.set_ylim(bottom=max(min(row[-1] for row in rows) - 40, -200))
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="best", fontsize=8)
    axes.set_title(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

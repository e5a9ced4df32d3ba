# Makes doc/cold_start.png from the cycle table of make model-demo (model, tt parameters, 1.8 V, N = 8).
import argparse
import math
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

COLUMNS = ["time_us", "vctrl_v", "state", "band", "trim", "lock", "error_ps", "pfd_error_ps"]
STEPS = (("bias", "bias"), ("search", "search"), ("align", "align"), ("acquire", "acquire"),
         ("trim", "lock"), ("frozen", "trim frozen"))
SEARCH = 1


def read_table(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        sys.exit(f"plot_cold_start: cannot read {path}: {error.strerror}")
    moments = {}
    rows = []
    header = False
    for line in lines:
        if line[0] == "#":
            if len(line) != 3:
                sys.exit(f"plot_cold_start: {path} has a garbled moment line: {' '.join(line)}")
            try:
                moments[line[1]] = float(line[2])
            except ValueError:
                sys.exit(f"plot_cold_start: {path} gives {line[1]} as {line[2]}, not a number")
        elif line == COLUMNS:
            header = True
        elif not header:
            sys.exit(f"plot_cold_start: {path} is not a cycle table of make model-demo")
        elif len(line) != len(COLUMNS):
            sys.exit(f"plot_cold_start: {path} has a row of {len(line)} fields, needs {len(COLUMNS)}")
        else:
            try:
                rows.append([float(value) for value in line])
            except ValueError:
                sys.exit(f"plot_cold_start: {path} holds a value that is not a number")
    missing = [name for name in ["enable"] + [step for step, _ in STEPS] if name not in moments]
    if missing:
        sys.exit(f"plot_cold_start: {path} gives no moment for {', '.join(missing)}")
    if not rows:
        sys.exit(f"plot_cold_start: {path} has no rows")
    return moments, rows


def column(rows, name):
    index = COLUMNS.index(name)
    return [row[index] for row in rows]


# The last label goes left of its line, where the end of the run leaves no room.
def mark_steps(axes, moments, enable, heights):
    for index, ((step, label), height) in enumerate(zip(STEPS, heights)):
        moment = moments[step] - enable
        axes.axvline(moment, color="0.5", linewidth=0.6, linestyle="--")
        if height is not None:
            last = index == len(STEPS) - 1
            axes.annotate(label, (moment, height), xycoords=("data", "axes fraction"),
                          xytext=(-2 if last else 2, 0), textcoords="offset points",
                          horizontalalignment="right" if last else "left", fontsize=7, color="0.25")


def main(argv):
    parser = argparse.ArgumentParser(description="Cold start of the model: vctrl and phase error against time.")
    parser.add_argument("table", help="cycles.txt written by make model-demo")
    parser.add_argument("--title", default="", help="the run that made the table")
    parser.add_argument("--out", default="doc/cold_start.png")
    arguments = parser.parse_args(argv)

    moments, rows = read_table(arguments.table)
    enable = moments["enable"]
    times = [time - enable for time in column(rows, "time_us")]
    figure, (top, bottom, codes) = plt.subplots(3, 1, figsize=(6.4, 6.4), dpi=100,
                                                gridspec_kw={"height_ratios": (3, 3, 1.3)})

    # VCTRL
    top.plot(times, column(rows, "vctrl_v"), color="tab:blue", linewidth=1.2)
    mark_steps(top, moments, enable, (0.18, 0.08, 0.50, 0.40, 0.30, 0.20))
    states = column(rows, "state")
    bands = column(rows, "band")
    for index in range(1, len(rows)):
        if states[index] == SEARCH and bands[index] != bands[index - 1]:
            top.annotate(f"band {int(bands[index])}", (times[index], 0.9), xycoords=("data", "axes fraction"),
                         xytext=(2, 0), textcoords="offset points", fontsize=7, color="0.25")
    top.set_xlim(-0.1, times[-1])
    top.set_ylim(0, 1.4)
    top.set_xlabel("time after enable (us)")
    top.set_ylabel("vctrl (V)")
    top.grid(True, linewidth=0.3)
    top.set_title(arguments.title, fontsize=9)

    # PHASE ERROR
    # The first compares are two decades larger than the settled error, so
    # the axis is logarithmic beyond 20 ps.
    compared = [(time, error) for time, error in zip(times, column(rows, "error_ps")) if not math.isnan(error)]
    if not compared:
        sys.exit(f"plot_cold_start: {arguments.table} holds no compare")
    start = moments["align"] - enable - 0.02
    bottom.plot([time for time, _ in compared], [error for _, error in compared], marker=".",
                markersize=3, linewidth=0.6, color="tab:red")
    bottom.set_yscale("symlog", linthresh=20, linscale=0.6)
    ticks = [-1000, -100, -20, 0, 20, 40]
    bottom.set_yticks(ticks)
    bottom.set_yticklabels([str(tick) for tick in ticks])
    bottom.set_ylim(-3000, 60)
    bottom.axhline(0, color="0.3", linewidth=0.5)
    bottom.set_xlim(start, times[-1])
    mark_steps(bottom, moments, enable, (None, None, None, 0.08, 0.08, 0.08))
    bottom.set_ylabel("error at the mux (ps)")
    bottom.grid(True, linewidth=0.3)
    bottom.tick_params(labelbottom=False)

    # TRIM CODE
    shown = [index for index, time in enumerate(times) if time >= start]
    codes.step([times[index] for index in shown], [column(rows, "trim")[index] for index in shown],
               where="post", color="tab:green", linewidth=1.0)
    mark_steps(codes, moments, enable, (None,) * len(STEPS))
    codes.set_xlim(start, times[-1])
    codes.set_xlabel("time after enable (us)")
    codes.set_ylabel("trim code")
    codes.grid(True, linewidth=0.3)

    figure.tight_layout()
    figure.savefig(arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

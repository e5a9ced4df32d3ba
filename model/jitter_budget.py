import argparse
import math
import sys

import numpy

BAND = (10e3, 50e6)                 # integration band, Hz
CYCLES = 2 ** 17                    # reference cycles of the per-edge run
SOURCES = ("ring", "bias", "reference", "pump")
SEEDS = {"ring": 11, "bias": 23, "reference": 37, "pump": 41}
NAMES = ("n", "reference_hz", "gain",
         "ring_white", "ring_flicker", "bias_white", "bias_flicker",
         "reference_white", "reference_flicker", "pump_white", "pump_flicker")


class BudgetError(Exception):
    pass


# INPUT

def read_inputs(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error.strerror}")

    values = {}
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = text.partition("=")
        name, value = name.strip(), value.strip()
        if not equals or not name or not value:
            raise BudgetError(f"{path}:{number}: not a 'name = value' line: {line.strip()}")
        if name not in NAMES:
            raise BudgetError(f"{path}:{number}: unknown name {name}")
        if name in values:
            raise BudgetError(f"{path}:{number}: {name} is given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise BudgetError(f"{path}:{number}: {name} is not a number: {value}")
        if not math.isfinite(values[name]):
            raise BudgetError(f"{path}:{number}: {name} is not finite: {value}")

    missing = [name for name in NAMES if name not in values]
    if missing:
        raise BudgetError(f"{path}: missing {', '.join(missing)}")
    if values["n"] not in (5, 6, 7, 8):
        raise BudgetError(f"{path}: n must be 5, 6, 7 or 8, not {values['n']:g}")
    values["n"] = int(values["n"])
    if values["reference_hz"] <= 0:
        raise BudgetError(f"{path}: reference_hz must be positive")
    if not 0 <= values["gain"] < 1:
        raise BudgetError(f"{path}: gain {values['gain']:g} is outside 0 to 1")
    for name in NAMES[3:]:
        if values[name] < 0:
            raise BudgetError(f"{path}: {name} is negative")
    return values


# NOISE SEQUENCES

# Each bin gets the PSD's own magnitude and a random phase, so that the few
# bins at the bottom of the band, where 1/f noise puts most of its power, do
# not scatter the figure from seed to seed.
def shaped(rng, count, rate, white, flicker):
    """Samples at rate whose one-sided PSD is white + flicker / f."""
    frequencies = numpy.fft.rfftfreq(count, 1 / rate)
    density = numpy.zeros_like(frequencies)
    density[1:] = white + flicker / frequencies[1:]
    magnitude = numpy.sqrt(density * rate * count / 2)
    if count % 2 == 0:
        magnitude[-1] *= math.sqrt(2)
    phase = numpy.exp(2j * math.pi * rng.random(len(frequencies)))
    return numpy.fft.irfft(magnitude * phase, count)


# PER-EDGE LOOP
# Edge j of reference cycle k lies at the injected edge plus j ring periods,
# each T (1 + u_k) plus its own noise. The ring's N-th edge is replaced by the
# next reference edge, and the PFD compares the two: e_k = x[k, N] - r[k + 1].
# The pump then moves the period for the next cycle, N T u[k + 1] = N T u[k]
# - G (e_k + pump error), so injection clears the phase and only the loop
# removes a frequency error.

def edges(values, source, cycles):
    n = values["n"]
    period = 1 / values["reference_hz"] / n
    gain = values["gain"]
    rng = numpy.random.default_rng(SEEDS[source])

    steps = numpy.zeros((cycles, n))
    reference = numpy.zeros(cycles + 1)
    pump = numpy.zeros(cycles)
    if source in ("ring", "bias"):
        rate = n * values["reference_hz"]
        fractional = shaped(rng, cycles * n, rate, values[f"{source}_white"], values[f"{source}_flicker"])
        steps = period * fractional.reshape(cycles, n)
    elif source == "reference":
        reference = shaped(rng, cycles + 1, values["reference_hz"],
                           2 * values["reference_white"] ** 2 / values["reference_hz"],
                           values["reference_flicker"])
    else:
        pump = shaped(rng, cycles, values["reference_hz"],
                      2 * values["pump_white"] ** 2 / values["reference_hz"],
                      values["pump_flicker"])

    accumulated = numpy.cumsum(steps, axis=1)
    drive = reference[:-1] - reference[1:] + accumulated[:, -1] + pump
    fraction = numpy.zeros(cycles)          # u_k, the ring's period error in cycle k
    current = 0.0
    for k in range(cycles):
        fraction[k] = current
        current = (1 - gain) * current - gain / (n * period) * drive[k]

    index = numpy.arange(n)
    times = reference[:-1, None] + index[None, :] * period * fraction[:, None]
    times[:, 1:] += accumulated[:, :-1]
    return times.ravel()


# SPECTRUM

def spectrum(times, rate):
    """One-sided PSD of the edges' time error, s^2/Hz, Hann window."""
    window = numpy.hanning(len(times))
    transform = numpy.fft.rfft((times - times.mean()) * window)
    density = 2 * numpy.abs(transform) ** 2 / (rate * numpy.sum(window ** 2))
    density[0] /= 2
    return numpy.fft.rfftfreq(len(times), 1 / rate), density


def in_band(frequencies, density):
    step = frequencies[1] - frequencies[0]
    inside = (frequencies >= BAND[0]) & (frequencies <= BAND[1])
    return math.sqrt(numpy.sum(density[inside]) * step)


def budget(values, cycles=CYCLES):
    rate = values["n"] * values["reference_hz"]
    result = {}
    frequencies = numpy.fft.rfftfreq(cycles * values["n"], 1 / rate)
    for source in SOURCES:
        if values[f"{source}_white"] == 0 and values[f"{source}_flicker"] == 0:
            result[source] = (0.0, frequencies, numpy.zeros_like(frequencies))
            continue
        frequencies, density = spectrum(edges(values, source, cycles), rate)
        result[source] = (in_band(frequencies, density), frequencies, density)
    return result


# PHASE NOISE TABLE
# L(f) of each source and of their sum at the output frequency, averaged in
# bands of a tenth of a decade from 1 kHz to half the output rate.

def phase_noise(result, output_hz, path):
    frequencies = next(iter(result.values()))[1]
    edges_hz = 10 ** numpy.arange(3, math.log10(frequencies[-1]) + 1e-9, 0.1)
    rows = []
    for low, high in zip(edges_hz[:-1], edges_hz[1:]):
        inside = (frequencies >= low) & (frequencies < high)
        if not inside.any():
            continue
        levels = [numpy.mean(result[source][2][inside]) for source in SOURCES]
        levels.append(sum(levels))
        rows.append([math.sqrt(low * high)] +
                    [10 * math.log10((2 * math.pi * output_hz) ** 2 * level / 2) if level > 0 else -400
                     for level in levels])
    with open(path, "w") as handle:
        handle.write("# phase noise at the output, dBc/Hz, written by model/jitter_budget.py\n")
        handle.write("frequency_hz " + " ".join(SOURCES) + " total\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6g}" for value in row) + "\n")


# MAIN

def main(argv):
    parser = argparse.ArgumentParser(description="Random jitter budget of the MDLL (an estimate).")
    parser.add_argument("inputs", help="budget file of name = value lines")
    parser.add_argument("--psd", help="write the phase noise by source to this file")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles of the per-edge run")
    arguments = parser.parse_args(argv)
    if arguments.cycles < 1024:
        print("jitter_budget: --cycles must be at least 1024", file=sys.stderr)
        return 2

    try:
        values = read_inputs(arguments.inputs)
    except BudgetError as error:
        print(f"jitter_budget: {error}", file=sys.stderr)
        return 1

    result = budget(values, arguments.cycles)
    variances = {source: result[source][0] ** 2 for source in SOURCES}
    total = sum(variances.values())
    if not total > 0:
        print("jitter_budget: every source is zero", file=sys.stderr)
        return 1

    print("estimate: random jitter from simulated sensitivities and device noise through a per-edge "
          f"model of the loop, {arguments.cycles} reference cycles, {BAND[0]:g} to {BAND[1]:g} Hz; "
          "not from a noisy transient")
    for source in SOURCES:
        print(f"{source}_ps = {1e12 * result[source][0]:.4f}")
    print(f"rj_ps = {1e12 * math.sqrt(total):.4f}")
    for source in SOURCES:
        print(f"share_{source}_pct = {100 * variances[source] / total:.2f}")
    if arguments.psd:
        phase_noise(result, values["n"] * values["reference_hz"], arguments.psd)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

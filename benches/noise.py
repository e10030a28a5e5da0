"""Reading noise of the sensor, estimated from .noise on the blocks, because ngspice has no periodic noise
analysis and its devices are silent in a transient.

The capacitor is never reset, so each ramp starts where the last one turned. A crossing that comes late by n/s
on one ramp also raises the turning point, so the next ramp is longer by n/s too, and crossing errors add up over
the periods as a random walk instead of cancelling between the two ends of a conversion. Each crossing counts
with 1/s_rise + 1/s_fall, the white part of the count over N periods grows as sqrt(N) and its relative error
falls as 1/sqrt(N), and the flicker part moves every period alike and does not average.
"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import core_runs  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FLICKER_FROM = 10.0
WHITE_FROM = 1e3
SETTINGS = {"fast": 6, "fine": 11}
STEP = 10.0
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


class NoiseError(RuntimeError):
    """A spectrum or a figure that the estimate needs is missing or unusable."""


def read_spectrum(path, vectors):
    """Frequencies and one list of densities a vector from an ngspice wrdata file."""
    frequencies, columns = [], [[] for _ in range(vectors)]
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * vectors:
            raise NoiseError(f"{path}:{number}: expected {2 * vectors} columns, found {len(words)}")
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise NoiseError(f"{path}:{number}: not a finite number")
        if any(numbers[0] != scale for scale in numbers[2::2]):
            raise NoiseError(f"{path}:{number}: the vectors have different frequencies")
        if numbers[0] <= 0 or (frequencies and numbers[0] <= frequencies[-1]):
            raise NoiseError(f"{path}:{number}: frequencies must rise from above zero")
        if any(value <= 0 for value in numbers[1::2]):
            raise NoiseError(f"{path}:{number}: a density is not positive")
        frequencies.append(numbers[0])
        for column, value in zip(columns, numbers[1::2]):
            column.append(value)
    if len(frequencies) < 2:
        raise NoiseError(f"{path}: fewer than two frequencies")
    return frequencies, columns


def band_power(frequencies, power, low, high):
    """Integral of a power density from low to high, each segment taken as a power law between its points."""
    if not frequencies[0] <= low < high <= frequencies[-1] * (1 + 1e-9):
        raise NoiseError(f"the band {low:g} to {high:g} Hz is outside the spectrum")
    total = 0.0
    for f1, f2, p1, p2 in zip(frequencies, frequencies[1:], power, power[1:]):
        start, stop = max(f1, low), min(f2, high)
        if stop <= start:
            continue
        exponent = math.log(p2 / p1) / math.log(f2 / f1)
        level = p1 * (start / f1) ** exponent
        ratio = stop / start
        if abs(exponent + 1) < 1e-9:
            total += level * start * math.log(ratio)
        else:
            total += level * start * (ratio ** (exponent + 1) - 1) / (exponent + 1)
    return total


def response(output, referred):
    """|H(f)/H(0)|^2 of a comparator from its output and input-referred densities, H(0) at the lowest frequency."""
    gains = [(out / inp) ** 2 for out, inp in zip(output, referred)]
    return [gain / gains[0] for gain in gains]


def corner_frequency(frequencies, weight):
    """The first frequency at which the weight has fallen to one half, the -3 dB point."""
    for f1, f2, w1, w2 in zip(frequencies, frequencies[1:], weight, weight[1:]):
        if w1 >= 0.5 > w2:
            return f1 * (f2 / f1) ** (math.log(0.5 / w1) / math.log(w2 / w1))
    raise NoiseError("the comparator's response does not fall to -3 dB within the spectrum")


def split_rms(frequencies, density, weight):
    """White and flicker rms of a density weighted by a comparator's response."""
    power = [value ** 2 * share for value, share in zip(density, weight)]
    white = band_power(frequencies, power, WHITE_FROM, frequencies[-1])
    flicker = band_power(frequencies, power, FLICKER_FROM, WHITE_FROM)
    return math.sqrt(white), math.sqrt(flicker)


def reading_noise(upper, lower, flicker, rise_slope, fall_slope, period, alpha, fref):
    """Period jitter and reading noise from the rms noise in V at the crossings: the white noise of the upper and
    lower crossing, and the flicker of both together. Slopes in V/s, period in s, alpha in 1/K, fref in Hz."""
    if min(rise_slope, fall_slope, period, fref) <= 0 or alpha == 0:
        raise NoiseError("slopes, period and reference must be positive and alpha not zero")
    weight = 1 / rise_slope + 1 / fall_slope
    jitter = weight * math.hypot(upper, lower)
    drift = weight * flicker
    figures = {"period_jitter_ns": jitter * 1e9, "period_flicker_ns": drift * 1e9}
    for name, bits in SETTINGS.items():
        count = 2 ** bits
        white = jitter / period / math.sqrt(count)
        figures[f"{name}_white_c"] = white / abs(alpha)
        figures[f"{name}_noise_c"] = math.hypot(white, drift / period) / abs(alpha)
        figures[f"{name}_lsb_c"] = 1 / (count * fref * abs(alpha) * period)
    return figures


def figures_of(text, names):
    """The named 'name = value' figures of an ngspice log; every one must be there once and finite."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in names:
            if name in found:
                raise NoiseError(f"{name} printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise NoiseError(f"{name} is not a number: {value}") from None
            if not math.isfinite(found[name]):
                raise NoiseError(f"{name} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise NoiseError(f"no {', '.join(missing)} in the log")
    return found


def simulate(name, body, temp, fixture=False):
    """Runs one deck of the bench in $SIGNOFF_DIR at a temperature, and returns its log."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    title, text = (ROOT / "benches" / body).read_text().split("\n", 1)
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    if fixture:
        includes.append(ROOT / "benches" / "fixture.spice")
    return core_runs.ngspice(folder, name, f"{title}\n" + "".join(f".include \"{path}\"\n" for path in includes)
                             + f".param vdd={os.environ['SIGNOFF_VDD']} vref={os.environ['SIGNOFF_VREF']}\n"
                             f".temp {temp}\n{text}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    fref = float(os.environ["SIGNOFF_FREF"])

    for name in ("upper_noise", "lower_noise", "upper_crossing", "lower_crossing", "v1_noise", "v2_noise",
                 "swing_noise"):
        (folder / f"{name}.txt").unlink(missing_ok=True)
    blocks = figures_of(simulate("noise", "noise.sp", temp), ["above_op", "below_op", "above_crossing",
                                                                "below_crossing", "upper_offset_mv",
                                                                "lower_offset_mv"])
    for name in ("above_op", "below_op", "above_crossing", "below_crossing"):
        if not 0.25 * vdd < blocks[name] < 0.75 * vdd:
            raise NoiseError(f"{name} = {blocks[name]:g} V, the comparator is not at its trip point")
    pairs = {name: read_spectrum(folder / f"{name}.txt", 2)
             for name in ("upper_noise", "lower_noise", "upper_crossing", "lower_crossing")}
    singles = {name: read_spectrum(folder / f"{name}_noise.txt", 1) for name in ("v1", "v2", "swing")}
    frequencies = pairs["upper_noise"][0]
    if any(grid != frequencies for grid, _ in list(pairs.values()) + list(singles.values())):
        raise NoiseError("the spectra have different frequencies")
    weights = {name: response(*columns) for name, (_, columns) in pairs.items()}

    rms, printed = {}, {}
    # the comparators are flat below WHITE_FROM, so either weight serves the swing's flicker
    for name, density, weight in (("upper", pairs["upper_noise"][1][1], weights["upper_noise"]),
                                  ("lower", pairs["lower_noise"][1][1], weights["lower_noise"]),
                                  ("v1", singles["v1"][1][0], weights["upper_noise"]),
                                  ("v2", singles["v2"][1][0], weights["lower_noise"]),
                                  ("swing", singles["swing"][1][0], weights["upper_noise"]),
                                  ("upper_crossing", pairs["upper_crossing"][1][1], weights["upper_crossing"]),
                                  ("lower_crossing", pairs["lower_crossing"][1][1], weights["lower_crossing"])):
        white, flicker = split_rms(frequencies, density, weight)
        rms[name] = white, flicker
        printed[f"{name}_noise_uv"] = math.hypot(white, flicker) * 1e6
        printed[f"{name}_white_uv"] = white * 1e6
        printed[f"{name}_flicker_uv"] = flicker * 1e6
    for name in ("upper", "lower"):
        weight = weights[f"{name}_noise"]
        printed[f"{name}_bandwidth_khz"] = corner_frequency(frequencies, weight) / 1e3
        printed[f"{name}_noise_bandwidth_khz"] = band_power(frequencies, weight, frequencies[0],
                                                             frequencies[-1]) / 1e3

    # alpha over 10 K towards the middle of the range
    other = temp + STEP if temp + STEP <= 70 else temp - STEP
    names = ["period_us", "rise_slope_mv_per_us", "fall_slope_mv_per_us"]
    core = figures_of(simulate("period", "noise_period.sp", temp, fixture=True), names)
    shifted = figures_of(simulate("period_shifted", "noise_period.sp", other, fixture=True), names)
    period = core["period_us"] * 1e-6
    alpha = (shifted["period_us"] - core["period_us"]) / (core["period_us"] * (other - temp))
    printed["period_us"] = core["period_us"]
    printed["rise_slope_mv_per_us"] = core["rise_slope_mv_per_us"]
    printed["fall_slope_mv_per_us"] = core["fall_slope_mv_per_us"]
    printed["alpha_pct_per_k"] = alpha * 100
    printed["upper_offset_mv"] = blocks["upper_offset_mv"]
    printed["lower_offset_mv"] = blocks["lower_offset_mv"]
    # white from the whole crossings, which hold the coupling between threshold and comparator; flicker from the
    # swing, because V2 follows V1 and only their difference sets the period
    flicker = math.sqrt(rms["swing"][1] ** 2 + rms["upper"][1] ** 2 + rms["lower"][1] ** 2)
    printed.update(reading_noise(rms["upper_crossing"][0], rms["lower_crossing"][0], flicker,
                                 core["rise_slope_mv_per_us"] * 1e3, core["fall_slope_mv_per_us"] * 1e3, period,
                                 alpha, fref))
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, core_runs.SimulationError, OSError, KeyError, ValueError) as error:
        sys.exit(f"noise: {error}")

import math
import os
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

import core_runs  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SETTINGS = {"fast": 6, "fine": 11}
# readings ten seconds apart
LOWEST = 0.1
STEP = 10.0
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)
FLICKER = ("flicker", "1overf", "1/f")
# points a lobe of the window and a decade, and harmonics summed on that grid, below which the window's
# sidelobes still weigh against a density that changes within one period
LOBE_POINTS = 32
DECADE_POINTS = 200
GRID_HARMONICS = 16

CROSSING_SOURCES = ("vtgen", "bias", "comparator_upper", "comparator_lower")
CURRENT_SOURCES = ("resistor", "amplifier", "copies")
CROSSING_GROUPS = {"xvtgen": "vtgen", "xdecouple_v1": "vtgen", "xdecouple_v2": "vtgen",
                   "xbias": "bias", "xdecouple_pbias": "bias", "xdecouple_nbias": "bias", "xv2i_tail": "bias",
                   "xv2i_timer": "bias", "xv2i_replica": "bias", "xupper": "comparator_upper",
                   "xlower": "comparator_lower"}
# the bias block sets the amplifier's tail, so its share of the current counts with the amplifier
CURRENT_GROUPS = {"xresistor": "resistor", "xv2i.xcharge": "copies", "xv2i.xfeed": "copies",
                  "xv2i.xsink_diode": "copies", "xv2i.xdischarge": "copies", "xcharge_switch": "copies",
                  "xdischarge_switch": "copies", "xv2i": "amplifier", "xbias": "amplifier",
                  "xdecouple_pbias": "amplifier", "xdecouple_nbias": "amplifier"}


class NoiseError(RuntimeError):
    """A spectrum or a figure that the estimate needs is missing or unusable."""


def read_raw(path):
    """Frequencies and the named density vectors of an ngspice ascii raw file of a noise spectrum."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from None
    header, marker, values = text.partition("Values:\n")
    if not marker:
        raise NoiseError(f"{path}: no values")
    fields = dict(line.split(":", 1) for line in header.splitlines() if ":" in line and not line.startswith("\t"))
    if fields.get("Flags", "").strip() != "real":
        raise NoiseError(f"{path}: not a real spectrum")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no count of variables and points") from None
    names = [line.split("\t")[2] for line in header.splitlines() if line.startswith("\t")]
    if len(names) != count or not names or names[0] != "frequency":
        raise NoiseError(f"{path}: expected {count} variables from frequency, found {len(names)}")
    words = values.split()
    if len(words) != points * (count + 1):
        raise NoiseError(f"{path}: expected {points} points of {count} values, found {len(words)} numbers")
    try:
        table = numpy.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if not numpy.array_equal(table[:, 0], numpy.arange(points)):
        raise NoiseError(f"{path}: the points are out of order")
    table = table[:, 1:]
    if not numpy.isfinite(table).all():
        raise NoiseError(f"{path}: a value is not finite")
    frequencies = table[:, 0]
    if points < 2 or frequencies[0] <= 0 or (numpy.diff(frequencies) <= 0).any():
        raise NoiseError(f"{path}: frequencies must rise from above zero")
    if (table[:, 1:] < 0).any():
        raise NoiseError(f"{path}: a density is negative")
    return frequencies, names[1:], table[:, 1:]


def group_of(name, groups):
    """The source a device's noise vector belongs to, by its instance path in the deck."""
    path = re.sub(r"^onoise_[a-z]\.", "", name).split(".")
    for length in (2, 1):
        key = ".".join(path[:length])
        if key in groups:
            return groups[key]
        if length == 1 and re.sub(r"\d+$", "", key) in groups:
            return groups[re.sub(r"\d+$", "", key)]
    raise NoiseError(f"no source for the device of {name}")


def source_powers(runs, groups):
    """Power densities of each source, white and flicker apart, in each run. runs are (frequencies, names,
    densities) of one deck's runs, which list the same devices. Each vector that no other extends is one noise
    generator, and the generators of each run must add up to its total."""
    frequencies, names, _ = runs[0]
    for other, other_names, _ in runs[1:]:
        if other_names != names or not numpy.allclose(other, frequencies, rtol=1e-9):
            raise NoiseError("the runs of a deck list different devices or frequencies")
    if "onoise_spectrum" not in names:
        raise NoiseError("no total output noise in the spectrum")
    named = set(names)
    prefixes = {name[:cut] for name in named for cut in range(len(name)) if name[cut] == "_"}
    leaves = [index for index, name in enumerate(names)
              if name.startswith("onoise_") and name != "onoise_spectrum" and name not in prefixes]
    if not leaves:
        raise NoiseError("the spectrum has no device's noise")
    powers = {}
    for index in leaves:
        part = "flicker" if any(word in names[index] for word in FLICKER) else "white"
        key = group_of(names[index], groups), part
        powers[key] = powers.get(key, 0) + numpy.array([densities[:, index] ** 2 for _, _, densities in runs])
    total = sum(powers.values())
    for run, (_, _, densities) in enumerate(runs):
        expected = densities[:, names.index("onoise_spectrum")] ** 2
        if not numpy.allclose(total[run], expected, rtol=1e-3, atol=1e-12 * expected.max()):
            raise NoiseError("the devices' noise does not add up to the total")
    return frequencies, powers


def window(frequencies, count, period):
    """sin^2(pi f N T) / sin^2(pi f T), the weight of a density in the variance of a sum of N samples one period
    apart."""
    phase = numpy.pi * numpy.asarray(frequencies) * period
    below = numpy.sin(phase)
    near = numpy.abs(below) < 1e-12
    ratio = numpy.where(near, count, numpy.sin(count * phase) / numpy.where(near, 1, below))
    return ratio ** 2


def density_at(frequencies, power, grid, flicker):
    """A power density between its simulated points, as a power law where the density is positive throughout and
    with f S(f) linear in log f otherwise. Below the lowest point flicker follows 1/f and white noise stays flat,
    and above the highest there is none."""
    logs = numpy.log(frequencies)
    if (power > 0).all():
        values = numpy.exp(numpy.interp(numpy.log(grid), logs, numpy.log(power)))
    else:
        values = numpy.interp(numpy.log(grid), logs, frequencies * power) / grid
    low = grid < frequencies[0]
    values[low] = power[0] * (frequencies[0] / grid[low] if flicker else 1)
    values[grid > frequencies[-1] * (1 + 1e-9)] = 0
    return values


def integrate(frequencies, terms, count, period, flicker, lowest=LOWEST):
    """The integral from lowest to the top of the spectrum of the window times the sum of each term's power
    density, given on frequencies, and its weight, a function of frequency. Up to GRID_HARMONICS times the
    oscillation frequency it is summed on a grid that resolves the window's lobes, and above that each period of
    the window, which holds N/T, is taken at its harmonic."""
    if lowest <= 0 or count < 1 or period <= 0:
        raise NoiseError("the lowest frequency, count and period must be positive")

    def weighted(grid):
        return sum(density_at(frequencies, power, grid, flicker) * weight(grid) for power, weight in terms)

    edge = (GRID_HARMONICS + 0.5) / period
    total = 0.0
    if lowest < edge:
        grid = numpy.union1d(numpy.geomspace(lowest, edge, max(2, int(DECADE_POINTS * math.log10(edge / lowest)))),
                             numpy.arange(0, edge, 1 / (LOBE_POINTS * count * period)))
        grid = grid[grid >= lowest]
        total += numpy.trapezoid(window(grid, count, period) * weighted(grid), grid)
    first = max(GRID_HARMONICS + 1, math.ceil(lowest * period - 0.5))
    harmonics = numpy.arange(first, math.floor(frequencies[-1] * period + 0.5) + 1) / period
    if len(harmonics):
        total += count / period * weighted(harmonics).sum()
    return total


def flat(grid):
    return numpy.ones_like(grid)


def crossing_variance(frequencies, upper, lower, both, rise_slope, fall_slope, count, period, flicker):
    """Variance of the time of N periods from one source's power densities at the two crossings, upper and lower,
    and of the difference of its shifts there, both. The lower crossing comes one falling ramp after the upper one,
    and the two shifts are taken in phase, so the difference gives their correlation."""
    weight = 1 / rise_slope + 1 / fall_slope
    falling = period / (fall_slope * weight)

    def delay(grid):
        return -2 * numpy.cos(2 * numpy.pi * grid * falling)

    terms = ((upper, flat), (lower, flat), ((upper + lower - both) / 2, delay))
    return weight ** 2 * integrate(frequencies, terms, count, period, flicker)


def current_variance(frequencies, charge, discharge, both, rise_slope, fall_slope, count, period, flicker):
    """Variance of the time of N periods from one source's relative power densities in the charge and discharge
    currents and in their sum, both. Each ramp integrates its own current over its part of the period, and a
    source that moves both currents moves them in phase, so the sum gives their correlation."""
    rising = period / (rise_slope * (1 / rise_slope + 1 / fall_slope))

    def ramps(grid):
        omega = 2 * numpy.pi * grid
        turn = numpy.exp(-1j * omega * rising)
        return (1 - turn) / (1j * omega), (turn - numpy.exp(-1j * omega * period)) / (1j * omega)

    def rise(grid):
        return numpy.abs(ramps(grid)[0]) ** 2

    def fall(grid):
        return numpy.abs(ramps(grid)[1]) ** 2

    def shared(grid):
        up, down = ramps(grid)
        return 2 * numpy.real(up * numpy.conj(down))

    terms = ((charge, rise), (discharge, fall), ((both - charge - discharge) / 2, shared))
    return integrate(frequencies, terms, count, period, flicker)


def reading_noise(crossings, currents, rise_slope, fall_slope, period, alpha, fref):
    """Each source's white and flicker parts and each setting's reading noise. crossings maps (source, part) to
    frequencies and the power densities at the upper and lower crossing and of their difference in V^2/Hz;
    currents maps (source, part) to frequencies and the relative power densities of the charge and discharge
    currents and of their sum in 1/Hz. Slopes in V/s, period in s, alpha in 1/K, fref in Hz."""
    if min(rise_slope, fall_slope, period, fref) <= 0 or alpha == 0:
        raise NoiseError("slopes, period and reference must be positive and alpha not zero")
    weight = 1 / rise_slope + 1 / fall_slope
    figures = {}
    for name, bits in SETTINGS.items():
        count = 2 ** bits
        figures[f"{name}_window_ms"] = count * period * 1e3
        parts = {"white": 0.0, "flicker": 0.0}
        for (source, part), (frequencies, *densities) in sorted(crossings.items()):
            variance = crossing_variance(frequencies, *densities, rise_slope, fall_slope, count, period,
                                         part == "flicker")
            figures[f"{name}_{source}_{part}_uv"] = math.sqrt(max(variance, 0)) / (count * weight) * 1e6
            parts[part] += variance
        for (source, part), (frequencies, *densities) in sorted(currents.items()):
            variance = current_variance(frequencies, *densities, rise_slope, fall_slope, count, period,
                                        part == "flicker")
            figures[f"{name}_{source}_{part}_ppm"] = math.sqrt(max(variance, 0)) / (count * period) * 1e6
            parts[part] += variance
        scale = 1 / (count * period * abs(alpha))
        figures[f"{name}_white_c"] = math.sqrt(parts["white"]) * scale
        figures[f"{name}_flicker_c"] = math.sqrt(parts["flicker"]) * scale
        figures[f"{name}_noise_c"] = math.sqrt(parts["white"] + parts["flicker"]) * scale
        figures[f"{name}_lsb_c"] = 1 / (count * fref * abs(alpha) * period)
    return figures


def noise_bandwidth(frequencies, output, referred):
    """The integral of |H(f)/H(0)|^2 of a comparator from its output and input-referred densities, H(0) at the
    lowest frequency."""
    gains = (output / referred) ** 2
    return numpy.trapezoid(gains / gains[0], frequencies)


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


def by_source(folder, names, groups):
    """The power densities of each source and part from one deck's three spectra, as (frequencies, first,
    second, combined)."""
    frequencies, powers = source_powers([read_raw(folder / f"{name}.raw") for name in names], groups)
    return {key: (frequencies, *runs) for key, runs in powers.items()}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    fref = float(os.environ["SIGNOFF_FREF"])

    spectra = ("upper_crossing", "lower_crossing", "crossings", "charge_current", "discharge_current",
               "both_currents")
    for name in spectra:
        (folder / f"{name}.raw").unlink(missing_ok=True)
    blocks = figures_of(simulate("noise", "noise.sp", temp), ["above_crossing", "below_crossing", "upper_gain",
                                                                "lower_gain", "upper_offset_mv",
                                                                "lower_offset_mv"])
    for name in ("above_crossing", "below_crossing"):
        if not 0.25 * vdd < blocks[name] < 0.75 * vdd:
            raise NoiseError(f"{name} = {blocks[name]:g} V, the comparator is not at its trip point")
    converter = figures_of(simulate("current", "noise_current.sp", temp), ["charge_na", "discharge_na"])
    crossings = by_source(folder, spectra[:3], CROSSING_GROUPS)
    currents = by_source(folder, spectra[3:], CURRENT_GROUPS)
    missing = [source for source in CROSSING_SOURCES if (source, "white") not in crossings] + [
        source for source in CURRENT_SOURCES if (source, "white") not in currents]
    if missing:
        raise NoiseError(f"no noise from {', '.join(missing)}")

    printed = {"lowest_frequency_hz": LOWEST}
    for name in ("upper", "lower"):
        frequencies, names, densities = read_raw(folder / f"{name}_crossing.raw")
        output, referred = (densities[:, names.index(vector)] for vector in ("onoise_spectrum", "inoise_spectrum"))
        printed[f"{name}_noise_bandwidth_khz"] = noise_bandwidth(frequencies, output, referred) / 1e3

    # alpha over 10 K towards the middle of the range
    other = temp + STEP if temp + STEP <= 70 else temp - STEP
    names = ["period_us", "rise_slope_mv_per_us", "fall_slope_mv_per_us"]
    core = figures_of(simulate("period", "noise_period.sp", temp, fixture=True), names)
    shifted = figures_of(simulate("period_shifted", "noise_period.sp", other, fixture=True), names)
    alpha = (shifted["period_us"] - core["period_us"]) / (core["period_us"] * (other - temp))
    printed.update(core)
    printed["alpha_pct_per_k"] = alpha * 100
    printed.update(blocks)
    printed.update(converter)
    printed.update(reading_noise(crossings, currents, core["rise_slope_mv_per_us"] * 1e3,
                                 core["fall_slope_mv_per_us"] * 1e3, core["period_us"] * 1e-6, alpha, fref))
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, core_runs.SimulationError, OSError, KeyError, ValueError) as error:
        sys.exit(f"noise: {error}")

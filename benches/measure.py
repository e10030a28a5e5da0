import math
from typing import NamedTuple


class MeasureError(ValueError):
    """The waveform or the figures given cannot yield the asked measurement."""


def read_wrdata(path):
    """Time and value columns of an ngspice wrdata file with one vector."""
    times, (values,) = read_wrdata_vectors(path, 1)
    return times, values


def read_wrdata_vectors(path, vectors):
    """Time and one value column a vector of an ngspice wrdata file, which repeats time before each vector."""
    times, columns = [], [[] for _ in range(vectors)]
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * vectors:
                raise MeasureError(f"{path}:{number}: expected {2 * vectors} columns, found {len(words)}")
            try:
                numbers = [float(word) for word in words]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
            if not all(math.isfinite(value) for value in numbers):
                raise MeasureError(f"{path}:{number}: not a finite number: {line.strip()}")
            if any(time != numbers[0] for time in numbers[2::2]):
                raise MeasureError(f"{path}:{number}: the vectors have different times")
            if times and numbers[0] < times[-1]:
                raise MeasureError(f"{path}:{number}: time runs backwards")
            times.append(numbers[0])
            for column, value in zip(columns, numbers[1::2]):
                column.append(value)
    if len(times) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    return times, columns


def rising_edges(times, values, threshold):
    """Times at which the signal rises through threshold, interpolated linearly."""
    if len(times) != len(values):
        raise MeasureError("times and values differ in length")
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < threshold <= after:
            share = (threshold - before) / (after - before)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def periods(edges):
    return [later - earlier for earlier, later in zip(edges, edges[1:])]


def settled_period(edges, count=4):
    """Mean of the last count periods, which the run leaves for settling."""
    spans = periods(edges)
    if len(spans) < count:
        raise MeasureError(f"{len(spans)} periods found, {count} needed")
    return sum(spans[-count:]) / count


def first_valid_edge(edges, settled, tolerance=0.002):
    """The first edge that begins a period within tolerance of the settled period."""
    for edge, span in zip(edges, periods(edges)):
        if abs(span - settled) <= tolerance * settled:
            return edge
    raise MeasureError("no period came within the tolerance of the settled period")


def two_point_trim(temperatures, periods_by_temperature, low=10.0, high=60.0):
    """Readings after a straight-line trim through the periods at low and high."""
    table = dict(zip(temperatures, periods_by_temperature))
    if len(table) != len(temperatures):
        raise MeasureError("a temperature is given twice")
    for point in (low, high):
        if point not in table:
            raise MeasureError(f"no period at the trim point {point:g} C")
    slope = (table[high] - table[low]) / (high - low)
    if slope == 0:
        raise MeasureError("the period does not change between the trim points")
    return [low + (period - table[low]) / slope for period in periods_by_temperature]


def worst_error(temperatures, readings, lowest=None, highest=None):
    """The reading error of largest magnitude within the range, with its sign."""
    errors = [reading - temperature for temperature, reading in zip(temperatures, readings)
              if (lowest is None or temperature >= lowest) and (highest is None or temperature <= highest)]
    if not errors:
        raise MeasureError("no temperature lies in the range")
    return max(errors, key=abs)


def reading_shift(periods_by_supply, slope):
    """Spread of the readings over the supplies, in C, for a period slope in period units per C."""
    if len(periods_by_supply) < 2:
        raise MeasureError("at least two supplies are needed")
    if slope == 0:
        raise MeasureError("a zero slope gives no reading")
    return (max(periods_by_supply) - min(periods_by_supply)) / abs(slope)


def reference_sensitivity(references, periods_by_reference, slope):
    """Reading shift in C per volt of reference, from the least-squares line of period against reference, for a
    period slope in period units per C. A higher reference shortens the period, so with a falling period the
    reading rises and the figure is positive."""
    if len(references) != len(periods_by_reference):
        raise MeasureError("references and periods differ in length")
    if len(references) < 2:
        raise MeasureError("at least two references are needed")
    if not all(math.isfinite(value) for value in [*references, *periods_by_reference, slope]):
        raise MeasureError("a reference, period or slope is not a finite number")
    if slope == 0:
        raise MeasureError("a zero slope gives no reading")
    mean_reference = sum(references) / len(references)
    mean_period = sum(periods_by_reference) / len(periods_by_reference)
    spread = sum((reference - mean_reference) ** 2 for reference in references)
    if spread == 0:
        raise MeasureError("the references are all equal")
    covariance = sum((reference - mean_reference) * (period - mean_period)
                     for reference, period in zip(references, periods_by_reference))
    return covariance / spread / slope


def settle_time(times, values, tolerance=0.01, tail=10):
    """Time after which the signal stays within tolerance of its final value, the mean of its last tail samples."""
    if len(values) < tail + 1:
        raise MeasureError(f"{len(values)} samples, more than {tail} needed")
    final = sum(values[-tail:]) / tail
    if final == 0:
        raise MeasureError("the final value is zero, so a relative band has no width")
    band = tolerance * abs(final)
    outside = [index for index, value in enumerate(values) if abs(value - final) > band]
    if not outside:
        return times[0]
    if outside[-1] >= len(values) - tail:
        raise MeasureError("the signal was still outside the band at the end")
    return times[outside[-1] + 1]


class Settling(NamedTuple):
    time: float
    mean: float
    ripple: float


def settling(times, values, start, end, tolerance=0.01):
    """Settling of a signal that ends in a periodic ripple. Its final state is its time-weighted mean and its peak
    to peak ripple from start to end, and it has settled once it stays within tolerance of that mean, widened by
    half the ripple, up to end."""
    if len(times) != len(values):
        raise MeasureError("times and values differ in length")
    if not times[0] < start < end <= times[-1]:
        raise MeasureError("the final window must lie inside the run")
    window = [(time, value) for time, value in zip(times, values) if start <= time <= end]
    if len(window) < 2:
        raise MeasureError("the final window holds fewer than two samples")
    area = sum((later - earlier) * (first + second) / 2
               for (earlier, first), (later, second) in zip(window, window[1:]))
    mean = area / (window[-1][0] - window[0][0])
    if mean == 0:
        raise MeasureError("the final mean is zero, so a relative band has no width")
    ripple = max(value for _, value in window) - min(value for _, value in window)
    band = tolerance * abs(mean) + ripple / 2
    outside = [index for index, (time, value) in enumerate(zip(times, values))
               if time <= end and abs(value - mean) > band]
    if not outside:
        return Settling(times[0], mean, ripple)
    if times[outside[-1]] >= start:
        raise MeasureError("the signal leaves its band inside the final window")
    return Settling(times[outside[-1] + 1], mean, ripple)


def overshoot_pct(values, final):
    """Peak of the signal above its final value, in percent of that value."""
    if not values:
        raise MeasureError("no samples")
    if final <= 0:
        raise MeasureError("the final value must be positive")
    return (max(values) / final - 1) * 100

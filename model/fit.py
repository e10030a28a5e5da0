import math
import re

CENTRE = 27.0
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class FitError(ValueError):
    """A simulation output is missing, garbled or cannot give the asked parameter."""


def read_figures(text, names, source="output"):
    """The named `name = value` figures of a simulator transcript, each finite and found once at least."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise FitError(f"{source}: {match.group(1)} is not a number: {match.group(2)}") from None
            if not math.isfinite(value):
                raise FitError(f"{source}: {match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"{source}: no figure {', '.join(missing)}")
    return found


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise FitError(f"{path}: fewer than two samples")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise FitError(f"{path}:{number}: expected {len(names)} columns, found {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FitError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{path}:{number}: not a finite number")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise FitError(f"{path}: time runs backwards")
    return columns


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting, for the small normal equations below."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise FitError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][index] * result[index] for index in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def polynomial(temperatures, values, degree, centre=CENTRE):
    """Least-squares coefficients of values in powers of (t - centre), lowest power first."""
    if len(temperatures) != len(values):
        raise FitError("temperatures and values differ in length")
    if len(set(temperatures)) <= degree:
        raise FitError(f"a degree {degree} fit needs {degree + 1} distinct temperatures")
    powers = [[(temp - centre) ** power for power in range(degree + 1)] for temp in temperatures]
    normal = [[sum(row[i] * row[j] for row in powers) for j in range(degree + 1)] for i in range(degree + 1)]
    right = [sum(row[i] * value for row, value in zip(powers, values)) for i in range(degree + 1)]
    return solve(normal, right)


def quadratic(temperatures, values):
    """(value at 27 C, slope, curvature) of value = v0 + a (t - 27) + b (t - 27)^2."""
    return tuple(polynomial(temperatures, values, 2))


def relative_line(temperatures, values, centre=CENTRE):
    """(value at the centre, relative slope) of value = v0 (1 + c (x - centre)), where x is a temperature unless
    a centre such as a supply is given."""
    value, slope = polynomial(temperatures, values, 1, centre)
    if value == 0:
        raise FitError("a relative slope needs a value other than zero at the centre")
    return value, slope / value


def crossings(times, values, level, rising):
    """Times at which values pass level in the given direction, interpolated linearly."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            fraction = before / (before - after)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def mean_between(times, values, start, stop):
    """Time average of values from start to stop, by the trapezoid rule."""
    area, span = 0.0, 0.0
    for index in range(1, len(times)):
        low, high = max(times[index - 1], start), min(times[index], stop)
        if high <= low:
            continue
        width = times[index] - times[index - 1]
        at_low = values[index - 1] + (values[index] - values[index - 1]) * (low - times[index - 1]) / width
        at_high = values[index - 1] + (values[index] - values[index - 1]) * (high - times[index - 1]) / width
        area += (at_low + at_high) / 2 * (high - low)
        span += high - low
    if span <= 0:
        raise FitError("no samples between the averaging limits")
    return area / span


def ramp_slope(times, values, low, high, after):
    """Slope of the first rising pass from low to high after a given time, between its two crossings."""
    starts = [time for time in crossings(times, values, low, True) if time > after]
    if not starts:
        raise FitError(f"no rising pass through {low:.4f} V after {after:.3e} s")
    ends = [time for time in crossings(times, values, high, True) if time > starts[0]]
    if not ends:
        raise FitError(f"the ramp does not reach {high:.4f} V")
    return (high - low) / (ends[0] - starts[0])


def core_timing(columns, vdd, period_index=3):
    """Thresholds, ramp slope and both comparator delays of one settled period of the core's waveform.

    Each delay runs from cap crossing the core's own threshold to the osc edge that answers it."""
    for name in ("time", "v(osc)", "v(xcore.cap)", "v(xcore.v1)", "v(xcore.v2)"):
        if name not in columns:
            raise FitError(f"the core's waveform has no {name}")
    time, osc, cap = columns["time"], columns["v(osc)"], columns["v(xcore.cap)"]
    rises = crossings(time, osc, vdd / 2, True)
    falls = crossings(time, osc, vdd / 2, False)
    if len(rises) < period_index + 2:
        raise FitError(f"the core's waveform holds {len(rises)} rising edges, {period_index + 2} are needed")
    start, stop = rises[period_index - 1], rises[period_index + 1]
    v1 = mean_between(time, columns["v(xcore.v1)"], start, stop)
    v2 = mean_between(time, columns["v(xcore.v2)"], start, stop)
    upper_edge = rises[period_index]
    upper_cross = max(t for t in crossings(time, cap, v1, True) if t < upper_edge)
    lower_edge = min(t for t in falls if t > upper_edge)
    lower_cross = max(t for t in crossings(time, cap, v2, False) if t < lower_edge)
    if lower_cross < upper_edge:
        raise FitError("cap does not fall through v2 between the osc edges")
    quarter = (v1 - v2) / 4
    slope = ramp_slope(time, cap, v2 + quarter, v1 - quarter, lower_edge)
    return {
        "first_edge": rises[0],
        "period": (rises[period_index + 1] - rises[period_index - 1]) / 2,
        "v1": v1,
        "v2": v2,
        "slope": slope,
        "upper_delay": upper_edge - upper_cross,
        "lower_delay": lower_edge - lower_cross,
    }


def effective_delays(upper, lower, period, ramps):
    """Both delays grown in their own ratio until ramps + 2 (tu + tl) equals the core's period.

    The part added is the time the ramps take to turn after each osc edge while the switches steer."""
    if upper <= 0 or lower <= 0:
        raise FitError("a comparator delay is not positive")
    scale = (period - ramps) / (2 * (upper + lower))
    if scale <= 0:
        raise FitError("the ramps alone outlast the core's period")
    return upper * scale, lower * scale


def settled_period(columns, vdd, first=2, count=4):
    """Mean period over count periods from the given rising edge of osc."""
    rises = crossings(columns["time"], columns["v(osc)"], vdd / 2, True)
    if len(rises) < first + count + 1:
        raise FitError(f"the core's waveform holds {len(rises)} rising edges, {first + count + 1} are needed")
    return (rises[first + count] - rises[first]) / count


def read_period_table(text):
    """The model's period against temperature from lines `period <temp> <seconds>`."""
    table = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "period":
            if len(words) != 3:
                raise FitError(f"garbled period line: {line.strip()}")
            try:
                temp, period = float(words[1]), float(words[2])
            except ValueError:
                raise FitError(f"garbled period line: {line.strip()}") from None
            if not (math.isfinite(period) and period > 0):
                raise FitError(f"a period is not a positive number: {line.strip()}")
            table.append((temp, period))
    if len(table) < 2:
        raise FitError("the model printed no period table")
    return table


def worst_lsb(table, periods_counted, fref):
    """Largest temperature step of one count, 1 / (2^k fref |dT/dt|), over adjacent table entries."""
    worst = 0.0
    for (low_temp, low_period), (high_temp, high_period) in zip(table, table[1:]):
        slope = abs(high_period - low_period) / (high_temp - low_temp)
        if slope == 0:
            return math.inf
        worst = max(worst, 1.0 / (periods_counted * fref * slope))
    return worst


def conversion_bound(table, periods_counted, fref, wait_cycles=64, sync_cycles=3):
    """Conversion time from the core off: the wait, one period to the first edge, 2^k periods, the synchroniser."""
    longest = max(period for _, period in table)
    return (wait_cycles + sync_cycles) / fref + (periods_counted + 1) * longest


def agreement(model_periods, core_periods):
    """Largest relative difference in percent between the model's and the core's periods, by temperature."""
    if set(model_periods) != set(core_periods) or not core_periods:
        raise FitError("the model and the core are compared at different temperatures")
    return max(abs(model_periods[temp] / core_periods[temp] - 1) * 100 for temp in core_periods)

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402


def square_wave(period, count, rise=0.01, step=0.001, start=0.0, low=0.0, high=1.2):
    """Samples of a trapezoid wave whose rising edges cross mid-supply at start + k * period + rise / 2."""
    times, values = [], []
    time = 0.0
    while time < start + count * period:
        phase = (time - start) % period if time >= start else period - 0.001
        if phase < rise:
            value = low + (high - low) * phase / rise
        elif phase < period / 2:
            value = high
        elif phase < period / 2 + rise:
            value = high - (high - low) * (phase - period / 2) / rise
        else:
            value = low
        times.append(time)
        values.append(value)
        time += step
    return times, values


def test_rising_edges_known_period():
    times, values = square_wave(period=2.0, count=6)
    edges = measure.rising_edges(times, values, 0.6)
    assert measure.settled_period(edges) == pytest.approx(2.0, rel=1e-6)
    assert edges[1] == pytest.approx(2.005, abs=1e-6)


def test_rising_edges_ignores_falling_edges():
    times = [0, 1, 2, 3, 4, 5]
    values = [1.2, 0.0, 0.0, 1.2, 1.2, 0.0]
    assert measure.rising_edges(times, values, 0.6) == pytest.approx([2.5])


def test_settled_period_uses_the_last_periods():
    edges = [0.0, 3.0, 5.0, 7.0, 9.0, 11.0]
    assert measure.settled_period(edges, count=4) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        measure.settled_period(edges[:3], count=4)


def test_first_valid_edge():
    edges = [0.0, 1.0, 2.5, 4.5, 6.5, 8.5]
    assert measure.first_valid_edge(edges, 2.0) == pytest.approx(2.5)
    assert measure.first_valid_edge(edges, 2.0, tolerance=0.3) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.first_valid_edge(edges, 5.0)


def test_two_point_trim_is_exact_on_a_line():
    temperatures = [0, 10, 20, 60, 70]
    line = [18.0 - 0.03 * temperature for temperature in temperatures]
    assert measure.two_point_trim(temperatures, line) == pytest.approx(temperatures)


def test_two_point_trim_keeps_sign_and_size():
    temperatures = [0, 10, 35, 60, 70]
    bowed = [18.0 - 0.03 * temperature for temperature in temperatures]
    bowed[2] += 0.03  # one degree of period error at 35 C
    readings = measure.two_point_trim(temperatures, bowed)
    assert readings[2] - 35 == pytest.approx(-1.0)
    assert measure.worst_error(temperatures, readings) == pytest.approx(-1.0)


def test_two_point_trim_needs_its_points():
    with pytest.raises(measure.MeasureError):
        measure.two_point_trim([0, 10, 70], [1.0, 2.0, 3.0])
    with pytest.raises(measure.MeasureError):
        measure.two_point_trim([10, 60], [2.0, 2.0])


def test_worst_error_in_both_orders():
    temperatures = [0, 30, 45, 70]
    first = [0.5, 30.2, 44.1, 70.3]
    second = [-0.5, 29.8, 45.9, 69.7]
    assert measure.worst_error(temperatures, first) == pytest.approx(-0.9)
    assert measure.worst_error(temperatures, second) == pytest.approx(0.9)
    assert measure.worst_error(temperatures, first, 30, 45) == pytest.approx(-0.9)
    assert measure.worst_error(list(reversed(temperatures)), list(reversed(first)), 30, 45) == pytest.approx(-0.9)
    with pytest.raises(measure.MeasureError):
        measure.worst_error(temperatures, first, 80, 90)


def test_reading_shift_both_orders_and_sign():
    slope = -0.03
    assert measure.reading_shift([18.0, 18.015, 18.03], slope) == pytest.approx(1.0)
    assert measure.reading_shift([18.03, 18.015, 18.0], -slope) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.reading_shift([18.0], slope)
    with pytest.raises(measure.MeasureError):
        measure.reading_shift([18.0, 18.1], 0.0)


def test_reference_sensitivity_known_answer_and_sign():
    references = [0.495, 0.5, 0.505]
    periods = [18.75, 18.5, 18.25]
    # -50 us/V of period over -0.05 us/C of slope reads 1000 C/V
    assert measure.reference_sensitivity(references, periods, -0.05) == pytest.approx(1000.0, rel=1e-9)
    assert measure.reference_sensitivity(references, periods, 0.05) == pytest.approx(-1000.0, rel=1e-9)
    assert measure.reference_sensitivity(references, list(reversed(periods)), -0.05) == pytest.approx(-1000.0)


def test_reference_sensitivity_in_both_orders():
    references = [0.495, 0.5, 0.505]
    periods = [18.8, 18.6, 18.5]
    expected = -30.0 / -0.05
    assert measure.reference_sensitivity(references, periods, -0.05) == pytest.approx(expected)
    assert measure.reference_sensitivity(list(reversed(references)), list(reversed(periods)), -0.05) == \
        pytest.approx(expected)


@pytest.mark.parametrize("references, periods, slope", [
    ([0.5], [18.5], -0.05),
    ([], [], -0.05),
    ([0.495, 0.505], [18.75], -0.05),
    ([0.5, 0.5], [18.75, 18.25], -0.05),
    ([0.495, 0.505], [18.75, 18.25], 0.0),
    ([0.495, 0.505], [18.75, math.nan], -0.05),
    ([0.495, 0.505], [18.75, 18.25], math.inf),
])
def test_reference_sensitivity_refuses_bad_input(references, periods, slope):
    with pytest.raises(measure.MeasureError):
        measure.reference_sensitivity(references, periods, slope)


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0.0  0.0\n 1e-6 1.2\n 2e-6 0.0\n")
    times, values = measure.read_wrdata(good)
    assert times == [0.0, 1e-6, 2e-6]
    assert values == [0.0, 1.2, 0.0]


@pytest.mark.parametrize("text", ["", "0.0 0.0\n", "0.0 0.0\n1e-6 abc\n", "0.0 0.0 1.0\n1.0 1.0 1.0\n",
                                  "0.0 0.0\n2e-6 1.2\n1e-6 0.0\n", "0.0 nan\n1e-6 1.2\n"])
def test_read_wrdata_refuses_garbled_input(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(OSError):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_square_wave_helper_is_sane():
    times, values = square_wave(period=1.0, count=3)
    assert max(values) == pytest.approx(1.2)
    assert not any(math.isnan(value) for value in values)


def test_settle_time_of_a_step():
    times = [0.1 * index for index in range(100)]
    values = [0.0 if time < 2.0 else 0.5 for time in times]
    assert measure.settle_time(times, values) == pytest.approx(2.0)


def test_settle_time_of_an_exponential_in_both_directions():
    times = [0.01 * index for index in range(2000)]
    rising = [1.0 - math.exp(-time) for time in times]
    falling = [1.0 + math.exp(-time) for time in times]
    # within 1 % of 1.0 once exp(-t) is 0.01, at t = 4.605
    assert measure.settle_time(times, rising) == pytest.approx(4.61, abs=0.02)
    assert measure.settle_time(times, falling) == pytest.approx(4.61, abs=0.02)


def test_settle_time_refuses_a_signal_still_moving():
    times = [float(index) for index in range(50)]
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, [float(index) for index in range(50)], tail=10)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times[:5], [1.0] * 5)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, [0.0] * 50)


def decay(times, start, ripple, height=0.5):
    """Zero, then a step to 1.0 at start that comes down from 1 + height, with a sine ripple of the given peak to
    peak size and a period of 1."""
    return [(0.0 if time < start else 1.0 + height * math.exp(start - time))
            + ripple / 2 * math.sin(2 * math.pi * time) for time in times]


def test_settling_of_a_step():
    times = [0.01 * index for index in range(3001)]
    result = measure.settling(times, decay(times, 2.0, 0.0), 20.0, 30.0)
    # within 1 % once 0.5 exp(2 - t) is 0.01, at t = 2 + ln 50
    assert result.time == pytest.approx(2.0 + math.log(50), abs=0.02)
    assert result.mean == pytest.approx(1.0, abs=1e-6)
    assert result.ripple == pytest.approx(0.0, abs=1e-6)
    from_below = measure.settling(times, decay(times, 2.0, 0.0, height=-0.5), 20.0, 30.0)
    assert from_below.time == pytest.approx(2.0 + math.log(50), abs=0.02)
    halved = [value / 2 for value in decay(times, 2.0, 0.0)]
    assert measure.settling(times, halved, 20.0, 30.0).time == pytest.approx(2.0 + math.log(50), abs=0.02)


def test_settling_widens_the_band_by_half_the_ripple():
    times = [0.01 * index for index in range(3001)]
    result = measure.settling(times, decay(times, 2.0, 0.04), 20.0, 30.0)
    assert result.ripple == pytest.approx(0.04, rel=0.01)
    assert result.mean == pytest.approx(1.0, abs=1e-4)
    # the band is 1 % + 0.02, which 0.5 exp(2 - t) + 0.02 sin(2 pi t) leaves for the last time just after the
    # ripple peak at t = 5.25; a 2 % band ends at 4.5 and a band without the ripple at 5.9
    assert 5.35 < result.time < 5.45


def test_settling_refuses_a_bad_window_or_signal():
    times = [float(index) for index in range(10)]
    with pytest.raises(measure.MeasureError):
        measure.settling(times, [1.0] * 10, 5.0, 20.0)
    with pytest.raises(measure.MeasureError):
        measure.settling(times, [1.0] * 10, 0.0, 5.0)
    with pytest.raises(measure.MeasureError):
        measure.settling(times, [0.0] * 10, 5.0, 9.0)
    with pytest.raises(measure.MeasureError):
        measure.settling(times, [1.0] * 9, 5.0, 9.0)
    with pytest.raises(measure.MeasureError):
        measure.settling(times, [1.0] * 10, 5.2, 5.8)
    with pytest.raises(measure.MeasureError):
        measure.settling(times, [1.0] * 8 + [1.5, 1.0], 5.0, 9.0)


def test_overshoot_pct():
    assert measure.overshoot_pct([0.0, 0.5, 0.6, 0.5], 0.5) == pytest.approx(20.0)
    assert measure.overshoot_pct([0.0, 0.45, 0.5], 0.5) == pytest.approx(0.0)
    with pytest.raises(measure.MeasureError):
        measure.overshoot_pct([], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.overshoot_pct([0.1], 0.0)

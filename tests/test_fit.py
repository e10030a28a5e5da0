import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/model"
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402

specification = importlib.util.spec_from_file_location("model_bench_script", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)


def quadratic_values(temperatures, value, slope, curve):
    return [value + slope * (temp - 27) + curve * (temp - 27) ** 2 for temp in temperatures]


def triangle(v1, v2, rise, fall, upper, lower, vdd=1.2, periods=6, step=2e-9):
    """A core waveform whose cap ramps turn one delay after crossing each threshold, as the osc edges do."""
    columns = {"time": [], "v(osc)": [], "v(xcore.cap)": [], "v(xcore.v1)": [], "v(xcore.v2)": []}
    bottom = v2 - fall * lower
    top = v1 + rise * upper
    charge, discharge = (top - bottom) / rise, (top - bottom) / fall
    period = charge + discharge
    time = 0.0
    while time < periods * period:
        phase = time % period
        if phase < charge:
            cap, osc = bottom + rise * phase, 0.0
        else:
            cap, osc = top - fall * (phase - charge), vdd
        columns["time"].append(time)
        columns["v(osc)"].append(osc)
        columns["v(xcore.cap)"].append(cap)
        columns["v(xcore.v1)"].append(v1)
        columns["v(xcore.v2)"].append(v2)
        time += step
    return columns, period


def test_quadratic_recovers_known_curve():
    temperatures = [0, 27, 70]
    value, slope, curve = fit.quadratic(temperatures, quadratic_values(temperatures, 0.2677, -6.9e-4, -3.4e-7))
    assert value == pytest.approx(0.2677, rel=1e-9)
    assert slope == pytest.approx(-6.9e-4, rel=1e-6)
    assert curve == pytest.approx(-3.4e-7, rel=1e-5)


def test_quadratic_least_squares_over_more_points():
    temperatures = [0, 10, 27, 45, 70]
    value, slope, curve = fit.quadratic(temperatures, quadratic_values(temperatures, 0.1676, -3.6e-4, 2e-7))
    assert (value, slope, curve) == pytest.approx((0.1676, -3.6e-4, 2e-7), rel=1e-5)


def test_relative_line_recovers_known_slope():
    temperatures = [0, 27, 70]
    values = [49.95e-9 * (1 - 1.8e-4 * (temp - 27)) for temp in temperatures]
    value, relative = fit.relative_line(temperatures, values)
    assert value == pytest.approx(49.95e-9, rel=1e-9)
    assert relative == pytest.approx(-1.8e-4, rel=1e-6)


def test_relative_line_about_a_supply():
    supplies = [1.08, 1.2, 1.32]
    periods = [25.3e-6 * (1 - 5.5e-3 * (vdd - 1.08)) for vdd in supplies]
    value, relative = fit.relative_line(supplies, periods, centre=1.08)
    assert value == pytest.approx(25.3e-6, rel=1e-9)
    assert relative == pytest.approx(-5.5e-3, rel=1e-6)
    _, doubled = fit.relative_line(supplies, [25.3e-6 * (1 - 11e-3 * (vdd - 1.08)) for vdd in supplies], centre=1.08)
    assert doubled == pytest.approx(2 * relative, rel=1e-6)
    _, rising = fit.relative_line(list(reversed(supplies)), periods, centre=1.08)
    assert rising > 0


def test_fit_needs_distinct_temperatures():
    with pytest.raises(fit.FitError):
        fit.quadratic([27, 27, 70], [0.1, 0.1, 0.2])


def test_core_timing_of_known_triangle():
    columns, period = triangle(0.2677, 0.1676, rise=11800.0, fall=11700.0, upper=400e-9, lower=300e-9)
    timing = fit.core_timing(columns, 1.2)
    assert timing["period"] == pytest.approx(period, rel=1e-4)
    assert timing["slope"] == pytest.approx(11800.0, rel=1e-3)
    assert timing["upper_delay"] == pytest.approx(400e-9, abs=5e-9)
    assert timing["lower_delay"] == pytest.approx(300e-9, abs=5e-9)
    assert timing["v1"] == pytest.approx(0.2677)


def test_core_timing_keeps_delays_apart():
    columns, _ = triangle(0.2677, 0.1676, rise=11800.0, fall=11800.0, upper=250e-9, lower=450e-9)
    timing = fit.core_timing(columns, 1.2)
    assert timing["upper_delay"] == pytest.approx(250e-9, abs=5e-9)
    assert timing["lower_delay"] == pytest.approx(450e-9, abs=5e-9)


def test_core_timing_needs_enough_periods():
    columns, _ = triangle(0.2677, 0.1676, rise=11800.0, fall=11800.0, upper=400e-9, lower=300e-9, periods=3)
    with pytest.raises(fit.FitError):
        fit.core_timing(columns, 1.2)


def test_core_timing_needs_cap():
    columns, _ = triangle(0.2677, 0.1676, rise=11800.0, fall=11800.0, upper=400e-9, lower=300e-9)
    del columns["v(xcore.cap)"]
    with pytest.raises(fit.FitError):
        fit.core_timing(columns, 1.2)


def test_effective_delays_keep_their_ratio_and_close_the_period():
    upper, lower = fit.effective_delays(400e-9, 300e-9, 18.6e-6, 17.0e-6)
    assert upper / lower == pytest.approx(4 / 3)
    assert 17.0e-6 + 2 * (upper + lower) == pytest.approx(18.6e-6)


def test_effective_delays_refuse_a_period_shorter_than_the_ramps():
    with pytest.raises(fit.FitError):
        fit.effective_delays(400e-9, 300e-9, 16.0e-6, 17.0e-6)


def test_worst_lsb_takes_the_flattest_step_in_either_order():
    steep, flat = 60e-9, 20e-9
    rising = [(0.0, 20e-6), (0.1, 20e-6 - steep * 0.1), (0.2, 20e-6 - steep * 0.1 - flat * 0.1)]
    falling = [(0.0, 20e-6), (0.1, 20e-6 - flat * 0.1), (0.2, 20e-6 - flat * 0.1 - steep * 0.1)]
    for table in (rising, falling):
        assert fit.worst_lsb(table, 64, 1e6) == pytest.approx(1 / (64 * 1e6 * flat), rel=1e-6)


def test_conversion_bound_known_answer():
    table = [(0.0, 20e-6), (70.0, 15e-6)]
    assert fit.conversion_bound(table, 64, 1e6) == pytest.approx(67e-6 + 65 * 20e-6)


def test_agreement_takes_the_larger_end_in_either_order():
    core = {0.0: 20e-6, 70.0: 16e-6}
    assert fit.agreement({0.0: 20.2e-6, 70.0: 16.08e-6}, core) == pytest.approx(1.0)
    assert fit.agreement({0.0: 20.1e-6, 70.0: 15.68e-6}, core) == pytest.approx(2.0)


def test_agreement_needs_the_same_temperatures():
    with pytest.raises(fit.FitError):
        fit.agreement({0.0: 20e-6}, {0.0: 20e-6, 70.0: 16e-6})


def test_read_figures_known_transcript():
    figures = fit.read_figures((CASES / "thresholds.log").read_text(), ["v1", "v2", "supply_na"])
    assert figures == {"v1": 0.2676985, "v2": 0.1676210, "supply_na": 355.26}


@pytest.mark.parametrize("name", ["thresholds_missing.log", "thresholds_garbled.log"])
def test_read_figures_refuses_missing_or_garbled(name):
    with pytest.raises(fit.FitError):
        fit.read_figures((CASES / name).read_text(), ["v1", "v2", "supply_na"])


@pytest.mark.parametrize("name", ["table_short_row.txt", "table_garbled.txt", "table_backwards.txt", "absent.txt"])
def test_read_table_refuses_bad_waveforms(name):
    with pytest.raises(fit.FitError):
        fit.read_table(CASES / name)


def test_read_period_table_and_conversions():
    text = (CASES / "model_bench.log").read_text()
    assert fit.read_period_table(text)[1] == (0.1, 1.999e-05)
    conversions = bench.read_conversions(text)
    assert ("fine", 70.0, 32700, 32699.9, 32780.5) in conversions
    assert len(conversions) == 6


def test_read_period_table_refuses_garbled():
    with pytest.raises(fit.FitError):
        fit.read_period_table((CASES / "model_bench_period_garbled.log").read_text())


@pytest.mark.parametrize("name", ["model_bench_missing.log", "model_bench_garbled.log"])
def test_read_conversions_refuses_missing_or_garbled(name):
    with pytest.raises(fit.FitError):
        bench.read_conversions((CASES / name).read_text())


def test_delay_parameters_hold_each_slope_in_either_order():
    delays = bench.delay_parameters(400e-9, 300e-9, -2e-12, -1e-12, 5e-6)
    assert delays["TU_0"] * delays["TU_TC"] == pytest.approx(-2e-12)
    assert delays["TL_0"] * delays["TL_TC"] == pytest.approx(-1e-12)
    assert delays["START"] == pytest.approx(5e-6 - 400e-9)
    swapped = bench.delay_parameters(300e-9, 400e-9, -1e-12, -2e-12, 5e-6)
    assert (swapped["TU_0"], swapped["TL_0"]) == (300e-9, 400e-9)
    assert swapped["TU_TC"] == pytest.approx(delays["TL_TC"])
    assert bench.delay_parameters(400e-9, 300e-9, 0.0, 0.0, 100e-9)["START"] == 0.0


MODEL = {"V1_0": 0.27, "V1_SLOPE": 0.0, "V1_CURVE": 0.0, "V2_0": 0.17, "V2_SLOPE": 0.0, "V2_CURVE": 0.0,
         "ICH_0": 50e-9, "ICH_TC": 0.0, "IDIS_0": 40e-9, "IDIS_TC": 0.0, "CEFF": 4e-12, "TU_0": 400e-9,
         "TU_TC": -1e-3, "TL_0": 300e-9, "TL_TC": 0.0, "START": 0.0, "SUPPLY_SLOPE": 0.0, "VDD": 1.2}


def test_model_table_known_period(tmp_path):
    table = dict(fit.read_period_table(bench.run_model(tmp_path, MODEL, "table", table_only=True)))
    ramps = 4e-12 * 0.1 * (1 / 50e-9 + 1 / 40e-9)
    assert table[27.0] == pytest.approx(ramps + 2 * (400e-9 + 300e-9), rel=1e-6)
    assert table[70.0] == pytest.approx(ramps + 2 * (400e-9 * (1 - 43e-3) + 300e-9), rel=1e-6)
    assert (tmp_path / "table.log").exists()


def test_model_refuses_a_bench_that_does_not_compile(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.run_model(tmp_path, dict(MODEL, CEFF="garbled"), "garbled", table_only=True)

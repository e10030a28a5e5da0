import math
import shutil
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise"
sys.path.insert(0, str(ROOT / "benches"))

import noise  # noqa: E402

EULER = 0.5772156649015329
# the spectra end at 1 MHz, half a period of the window past the 20th harmonic
PERIOD = 20.5e-6
SHORT = numpy.geomspace(0.1, 1e6, 141)
# the decks' own grid, 20 points a decade from 0.1 Hz to 1 GHz
DECK = numpy.geomspace(0.1, 1e9, 201)
LOWPASS = 2e3
COMPARATOR_POLE = 300e3
CURRENT_POLE = 1e6
CROSSING_RUNS = {"upper_crossing": "crossing_upper.raw", "lower_crossing": "crossing_lower.raw",
                 "crossings": "crossing_both.raw", "charge_current": "current_charge.raw",
                 "discharge_current": "current_discharge.raw", "both_currents": "current_both.raw"}
# devices of the spectra as (instance, model, flicker at 1 Hz, white) in V/sqrt(Hz) or 1/sqrt(Hz), and their
# gain in each of the three runs
CROSSING_DEVICES = [("xupper.xinput_plus", "mos", 2e-5, 1e-7, (1, 0, 1)),
                    ("xlower.xinput_plus", "mos", 2e-5, 1e-7, (0, 1, 1)),
                    ("xvtgen.xn1", "mos", 1e-6, 1e-8, (8, 5, 3)),
                    ("xdecouple_v1", "cap", 0, 1e-12, (1, 0, 1)),
                    ("xbias.xr1", "rppd", 0, 1e-8, (3, 2, 1))]
CURRENT_DEVICES = [("xresistor1", "rppd", 0, 3.6e-7, (1, 1, 2)),
                   ("xv2i.xpass1", "mos", 3e-5, 3e-7, (1, 1, 2)),
                   ("xv2i.xcharge", "mos", 1.5e-4, 1.5e-6, (1, 0, 1)),
                   ("xv2i.xdischarge", "mos", 6e-5, 1e-6, (0, 1, 1)),
                   ("xbias.xm1a", "mos", 1e-6, 1e-7, (1, 1, 2))]


def approx(expected, rel=1e-6):
    # pytest's default absolute tolerance of 1e-12 would pass any variance in V^2
    return pytest.approx(expected, rel=rel, abs=0)


def raw_text(title, frequencies, vectors):
    """An ngspice ascii raw file of a noise spectrum with the named density vectors."""
    lines = [f"Title: {title}", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors) + 1}", f"No. Points: {len(frequencies)}", "Variables:",
             "\t0\tfrequency\tfrequency grid=3"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, (name, _) in enumerate(vectors, 1)]
    lines.append("Values:")
    for point, frequency in enumerate(frequencies):
        lines.append(f" {point}\t{frequency:.15e}")
        lines += [f"\t{values[point]:.15e}" for _, values in vectors]
    return "\n".join(lines) + "\n"


def generators(instance, model, flicker, white):
    """A device's total as ngspice names it, and each of its generators as name, level and whether it is flicker,
    PSP's flicker in two parts as the kit's devices give it."""
    if model == "mos":
        total = f"onoise_n.{instance}.nsg13_lv_nmos"
        return total, [(f"{total}_flicker", 0.8 * flicker, True), (f"{total}_flicker", 0.6 * flicker, True),
                       (f"{total}_idid", white, False)]
    if model == "rppd":
        total = f"onoise_n.{instance}.nr1"
        return total, [(f"{total}_body 1/f noise", flicker, True), (f"{total}_body thermal noise", white, False)]
    total = f"onoise_r.{instance}.r1"
    return total, [(f"{total}_1overf", flicker, True), (f"{total}_thermal", white, False)]


def deck_runs(devices, pole):
    """The vectors of a deck's three runs, every density through one pole, which the input-referred density leaves
    out."""
    response = 1 / numpy.sqrt(1 + (DECK / pole) ** 2)
    runs = []
    for run in range(3):
        vectors, leaves = [], []
        for instance, model, flicker, white, gains in devices:
            total, parts = generators(instance, model, flicker, white)
            parts = [(name, gains[run] * response * (level / numpy.sqrt(DECK) if is_flicker else level))
                     for name, level, is_flicker in parts]
            vectors += [(total, numpy.sqrt(sum(values ** 2 for _, values in parts)))] + parts
            leaves += parts
        output = numpy.sqrt(sum(values ** 2 for _, values in leaves))
        runs.append([("inoise_spectrum", output / response)] + vectors + [("onoise_spectrum", output)])
    return runs


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    """Every spectrum of the tests, written from its formula."""
    folder = tmp_path_factory.mktemp("noise")
    white = raw_text("white", SHORT, [("onoise_spectrum", numpy.full(len(SHORT), 1e-6))])
    spectra = {"white.raw": white,
               "flicker.raw": raw_text("flicker", SHORT, [("onoise_spectrum", 1e-6 / numpy.sqrt(SHORT))]),
               "flicker_from_1hz.raw": raw_text("flicker", SHORT[20:],
                                                [("onoise_spectrum", 1e-6 / numpy.sqrt(SHORT[20:]))]),
               "lowpass.raw": raw_text("lowpass", SHORT,
                                       [("onoise_spectrum", 1e-6 / (1 + (SHORT / LOWPASS) ** 2))]),
               "complex.raw": white.replace("Flags: real", "Flags: complex"),
               "cut.raw": white[:len(white) // 2],
               "empty.raw": "",
               "garbled.raw": white.replace("\t1.000000000000000e-06\n", "\t1.000000000000000e-06x\n", 1),
               "not_finite.raw": white.replace("\t1.000000000000000e-06\n", "\tnan\n", 1),
               "frequency_repeated.raw": white.replace(f" 1\t{SHORT[1]:.15e}", f" 1\t{SHORT[0]:.15e}")}
    crossing_title = "pomtic threshold and comparator noise at the crossings"
    crossing_runs = deck_runs(CROSSING_DEVICES, COMPARATOR_POLE)
    for run, vectors in zip(("upper", "lower", "both"), crossing_runs):
        spectra[f"crossing_{run}.raw"] = raw_text(crossing_title, DECK, vectors)
    for run, vectors in zip(("charge", "discharge", "both"), deck_runs(CURRENT_DEVICES, CURRENT_POLE)):
        spectra[f"current_{run}.raw"] = raw_text("pomtic converter current noise", DECK, vectors)
    upper = crossing_runs[0]
    spectra["unknown_device.raw"] = raw_text(crossing_title, DECK, [(name.replace("xdecouple_v1", "xdecouple_v3"),
                                                                     values) for name, values in upper])
    total = upper[-1][1] * numpy.where(DECK < 0.2, 2, 1)
    spectra["not_adding_up.raw"] = raw_text(crossing_title, DECK, upper[:-1] + [("onoise_spectrum", total)])
    for name, text in spectra.items():
        (folder / name).write_text(text)
    return folder


def power(folder, case):
    frequencies, names, densities = noise.read_raw(folder / case)
    return frequencies, densities[:, names.index("onoise_spectrum")] ** 2


def cosine_integral(x):
    """Ci(x) from its series for small x and its asymptotic expansion for large x."""
    if x < 0.5:
        return EULER + math.log(x) + sum((-1) ** k * x ** (2 * k) / (2 * k * math.factorial(2 * k))
                                         for k in range(1, 8))
    assert x > 40
    ratio = 1 / x ** 2
    f = (1 - 2 * ratio + 24 * ratio ** 2 - 720 * ratio ** 3) / x
    g = (1 - 6 * ratio + 120 * ratio ** 2 - 5040 * ratio ** 3) * ratio
    return f * math.sin(x) - g * math.cos(x)


def sampled_sum_variance(times, signs, covariance):
    """Variance of a signed sum of samples of a stationary process, straight from its covariance."""
    lags = numpy.subtract.outer(times, times)
    return signs @ covariance(numpy.abs(lags)) @ signs


@pytest.mark.parametrize("count", [64, 2048])
def test_white_density_through_the_window(count, cases):
    frequencies, density = power(cases, "white.raw")
    variance = noise.integrate(frequencies, ((density, noise.flat),), count, PERIOD, False)
    # the window holds N/T in each period, so N F up to F, less N^2 per hertz below 0.1 Hz
    assert variance == approx(1e-12 * (count * 1e6 - count ** 2 * 0.1), rel=1e-4)


@pytest.mark.parametrize("count", [64, 2048])
def test_flicker_density_through_the_window(count, cases):
    frequencies, density = power(cases, "flicker.raw")
    variance = noise.integrate(frequencies, ((density, noise.flat),), count, PERIOD, True)
    # sum over lags m of (N - |m|) times the covariance of 1/f noise from 0.1 Hz to 1 MHz at m T
    lags = sum((count - m) * (cosine_integral(2 * math.pi * m * PERIOD * 1e6)
                              - cosine_integral(2 * math.pi * m * PERIOD * 0.1)) for m in range(1, count))
    assert variance == approx(1e-12 * (count * math.log(1e7) + 2 * lags), rel=1e-4)


def test_flicker_below_the_spectrum_follows_one_over_f(cases):
    frequencies, density = power(cases, "flicker.raw")
    short_frequencies, short_density = power(cases, "flicker_from_1hz.raw")
    whole = noise.integrate(frequencies, ((density, noise.flat),), 2048, PERIOD, True)
    extended = noise.integrate(short_frequencies, ((short_density, noise.flat),), 2048, PERIOD, True)
    assert extended == approx(whole, rel=1e-4)
    # white noise stays flat instead, which leaves out most of the decade's flicker
    flat = noise.integrate(short_frequencies, ((short_density, noise.flat),), 2048, PERIOD, False)
    assert flat < 0.9 * whole


def test_density_extends_below_and_stops_above_the_spectrum(cases):
    frequencies, density = power(cases, "white.raw")
    grid = numpy.array([0.01, 0.1, 3.0, 1e6, 2e6])
    assert noise.density_at(frequencies, density, grid, False) == approx([1e-12, 1e-12, 1e-12, 1e-12, 0])
    assert noise.density_at(frequencies, density, grid, True)[0] == approx(1e-11)


@pytest.mark.parametrize("rise, fall", [(1e4, 1e4), (1e4, 2.5e4), (2.5e4, 1e4)])
def test_crossings_of_one_low_pass_source(rise, fall, cases):
    # a source that shifts both thresholds alike, sampled at the upper crossing and one falling ramp later
    frequencies, density = power(cases, "lowpass.raw")
    weight = 1 / rise + 1 / fall
    falling = PERIOD / (fall * weight)
    count = 64
    times = numpy.concatenate([numpy.arange(count) * PERIOD, numpy.arange(count) * PERIOD + falling])
    signs = numpy.repeat([1.0, -1.0], count)

    def covariance(lag):
        # 1e-12 / (1 + (f/fc)^2)^2 from zero to infinity, of which nothing that counts lies above 1 MHz
        phase = 2 * math.pi * LOWPASS * lag
        return 1e-12 * math.pi * LOWPASS / 4 * (1 + phase) * numpy.exp(-phase)

    alike = noise.crossing_variance(frequencies, density, density, 0 * density, rise, fall, count, PERIOD, False)
    assert alike == approx(weight ** 2 * sampled_sum_variance(times, signs, covariance), rel=2e-3)
    # shifts of opposite sign add instead, less (2N)^2 per hertz below 0.1 Hz
    opposite = noise.crossing_variance(frequencies, density, density, 4 * density, rise, fall, count, PERIOD,
                                       False)
    expected = sampled_sum_variance(times, abs(signs), covariance) - 1e-12 * (2 * count) ** 2 * 0.1
    assert opposite == approx(weight ** 2 * expected, rel=2e-3)
    assert opposite > 20 * alike


def test_white_crossing_noise_adds_up_as_a_random_walk(cases):
    frequencies, density = power(cases, "white.raw")
    zero = 0 * density
    single = noise.crossing_variance(frequencies, density, zero, density, 1e4, 2.5e4, 64, PERIOD, False)
    # each of the 64 samples holds S F of variance and counts with 1/s_rise + 1/s_fall
    assert single == approx((1 / 1e4 + 1 / 2.5e4) ** 2 * 64 * 1e-12 * 1e6, rel=1e-4)


@pytest.mark.parametrize("count", [64, 2048])
def test_current_moving_both_ramps_is_averaged_over_the_conversion(count, cases):
    frequencies, density = power(cases, "white.raw")
    variance = noise.current_variance(frequencies, density, density, 4 * density, 1e4, 2.5e4, count, PERIOD,
                                      False)
    # (N T)^2 sinc^2(f N T) from 0.1 Hz to 1 MHz
    span = count * PERIOD
    assert variance == approx(1e-12 * (span / 2 - span ** 2 * 0.1 - 1 / (2 * math.pi ** 2 * 1e6)),
                                     rel=1e-4)


def test_slow_currents_that_move_apart_cancel_over_each_period(cases):
    frequencies, density = power(cases, "flicker.raw")
    together = noise.current_variance(frequencies, density, density, 4 * density, 1e4, 1e4, 2048, PERIOD, True)
    apart = noise.current_variance(frequencies, density, density, 0 * density, 1e4, 1e4, 2048, PERIOD, True)
    assert apart < 0.01 * together


@pytest.mark.parametrize("rise, fall", [(1e4, 2.5e4), (2.5e4, 1e4)])
def test_each_copy_counts_over_its_own_ramp(rise, fall, cases):
    frequencies, density = power(cases, "white.raw")
    zero = 0 * density
    rising = PERIOD / (rise * (1 / rise + 1 / fall))
    charge = noise.current_variance(frequencies, density, zero, density, rise, fall, 2048, PERIOD, False)
    discharge = noise.current_variance(frequencies, zero, density, density, rise, fall, 2048, PERIOD, False)
    # white noise integrated over N ramps of the copy's own length, less N^2 t^2 per hertz below 0.1 Hz and the
    # harmonics above the spectrum's top, each holding N T (1 - cos(2 pi k t/T)) / (2 pi^2 k^2)
    harmonics = numpy.arange(21, 2_000_001)
    for variance, length in ((charge, rising), (discharge, PERIOD - rising)):
        above = 2048 * PERIOD / (2 * math.pi ** 2) * (
            numpy.sum((1 - numpy.cos(2 * math.pi * harmonics * length / PERIOD)) / harmonics ** 2) + 1 / 2e6)
        assert variance == approx(1e-12 * (2048 * length / 2 - (2048 * length) ** 2 * 0.1 - above), rel=1e-4)


def known_sources(cases):
    frequencies, density = power(cases, "white.raw")
    zero = 0 * density
    crossings = {("comparator_upper", "white"): (frequencies, density, zero, density)}
    currents = {("resistor", "white"): (frequencies, density, density, 4 * density)}
    return crossings, currents


def test_reading_noise_known_answer(cases):
    crossings, currents = known_sources(cases)
    figures = noise.reading_noise(crossings, currents, 1e4, 1e4, PERIOD, -0.003, 1e6)
    # 1 uV/sqrt(Hz) to 1 MHz is 1 mV a sample, averaged over N samples, less N^2 per hertz below 0.1 Hz
    assert figures["fast_comparator_upper_white_uv"] == approx(1e3 / 8, rel=1e-4)
    sample = 1e-3 * math.sqrt(1 - 2048 * 0.1 / 1e6)
    assert figures["fine_comparator_upper_white_uv"] == approx(1e6 * sample / math.sqrt(2048), rel=1e-4)
    span = 2048 * PERIOD
    ppm = 1e6 * math.sqrt(1e-12 * (span / 2 - span ** 2 * 0.1 - 1 / (2 * math.pi ** 2 * 1e6))) / span
    assert figures["fine_resistor_white_ppm"] == approx(ppm, rel=1e-4)
    # 2e-4 s/V over T |alpha| for the crossing, 1/|alpha| for the current
    crossing = 2e-4 * sample / math.sqrt(2048) / (PERIOD * 0.003)
    assert figures["fine_white_c"] == approx(math.hypot(crossing, ppm * 1e-6 / 0.003), rel=1e-4)
    assert figures["fine_flicker_c"] == 0
    assert figures["fine_noise_c"] == approx(figures["fine_white_c"], rel=1e-12)
    assert figures["fast_lsb_c"] == approx(1 / (64 * 1e6 * 0.003 * PERIOD), rel=1e-12)
    assert figures["fine_lsb_c"] == approx(1 / (2048 * 1e6 * 0.003 * PERIOD), rel=1e-12)


def test_reading_noise_takes_alpha_of_either_sign(cases):
    crossings, currents = known_sources(cases)
    assert noise.reading_noise(crossings, currents, 1e4, 2.5e4, PERIOD, -0.003, 1e6) == approx(
        noise.reading_noise(crossings, currents, 1e4, 2.5e4, PERIOD, 0.003, 1e6), rel=1e-12)


@pytest.mark.parametrize("alpha, slope", [(0.0, 1e4), (-0.003, 0.0), (-0.003, -1e4)])
def test_reading_noise_refuses_unusable_figures(alpha, slope, cases):
    crossings, currents = known_sources(cases)
    with pytest.raises(noise.NoiseError):
        noise.reading_noise(crossings, currents, slope, 1e4, PERIOD, alpha, 1e6)


def test_sources_of_the_crossing_runs(cases):
    frequencies, powers = noise.source_powers([noise.read_raw(cases / f"crossing_{run}.raw")
                                               for run in ("upper", "lower", "both")], noise.CROSSING_GROUPS)
    assert sorted({source for source, _ in powers}) == ["bias", "comparator_lower", "comparator_upper",
                                                        "vtgen"]
    # the threshold generator's flicker is 8 and 5 uV at 1 Hz at the two crossings, in phase
    upper, lower, both = powers["vtgen", "flicker"][:, 20]
    assert frequencies[20] == approx(1.0)
    assert (upper, lower, both) == approx(((8e-6) ** 2, (5e-6) ** 2, (3e-6) ** 2), rel=1e-6)
    # the bias's resistor has thermal noise only
    assert (powers["bias", "flicker"] == 0).all()
    assert powers["comparator_upper", "white"][1].max() == 0


def test_sources_of_the_current_runs(cases):
    _, powers = noise.source_powers([noise.read_raw(cases / f"current_{run}.raw")
                                     for run in ("charge", "discharge", "both")], noise.CURRENT_GROUPS)
    # the bias block counts with the amplifier, the copies alone are each in one run
    charge, discharge, both = powers["copies", "flicker"][:, 0]
    assert discharge == approx((6e-5 / math.sqrt(0.1)) ** 2, rel=1e-6)
    assert both == approx(charge + discharge, rel=1e-6)
    charge, discharge, both = powers["amplifier", "flicker"][:, 0]
    assert both == approx(4 * charge, rel=1e-6)


@pytest.mark.parametrize("case", ["garbled.raw", "not_finite.raw", "cut.raw", "empty.raw", "complex.raw",
                                  "frequency_repeated.raw", "absent.raw"])
def test_unusable_spectra_fail(case, cases):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(cases / case)


@pytest.mark.parametrize("case, message", [("unknown_device.raw", "no source"), ("not_adding_up.raw", "add up")])
def test_spectra_whose_devices_do_not_account_for_the_total_fail(case, message, cases):
    runs = [noise.read_raw(cases / case)] * 3
    with pytest.raises(noise.NoiseError, match=message):
        noise.source_powers(runs, noise.CROSSING_GROUPS)


def test_runs_of_different_decks_fail(cases):
    runs = [noise.read_raw(cases / name) for name in ("crossing_upper.raw", "current_discharge.raw",
                                                      "crossing_both.raw")]
    with pytest.raises(noise.NoiseError, match="different devices"):
        noise.source_powers(runs, noise.CROSSING_GROUPS)


def test_log_figures():
    text = (CASES / "noise_log.txt").read_text()
    figures = noise.figures_of(text, ["above_crossing", "upper_offset_mv", "lower_gain"])
    assert figures == {"above_crossing": 0.60131943501, "upper_offset_mv": -1.43451524, "lower_gain": -1982.972539}


@pytest.mark.parametrize("case, names", [("noise_log_cut.txt", ["above_crossing", "lower_gain"]),
                                         ("period_log_garbled.txt", ["period_us", "rise_slope_mv_per_us"])])
def test_missing_or_garbled_log_fails(case, names):
    with pytest.raises(noise.NoiseError):
        noise.figures_of((CASES / case).read_text(), names)


def test_figure_printed_twice_fails():
    with pytest.raises(noise.NoiseError):
        noise.figures_of("period_us = 18.6\nperiod_us = 18.7\n", ["period_us"])


def bench(monkeypatch, folder, cases, spectra=CROSSING_RUNS, logs=None):
    for name, value in {"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2",
                        "SIGNOFF_FREF": "1e6"}.items():
        monkeypatch.setenv(name, value)
    logs = {"noise": "noise_log.txt", "current": "current_log.txt", "period": "period_log.txt",
            "period_shifted": "period_shifted_log.txt", **(logs or {})}

    def simulate(name, body, temp, fixture=False):
        for target, case in spectra.items():
            shutil.copy(cases / case, folder / f"{target}.raw")
        return (CASES / logs[name]).read_text()

    monkeypatch.setattr(noise, "simulate", simulate)


def test_run_prints_every_source_and_setting(monkeypatch, tmp_path, capsys, cases):
    bench(monkeypatch, tmp_path, cases)
    noise.main()
    sources = [f"{setting}_{source}_{part}_{unit}" for setting in ("fast", "fine") for part in ("white", "flicker")
               for sources, unit in ((noise.CROSSING_SOURCES, "uv"), (noise.CURRENT_SOURCES, "ppm"))
               for source in sources]
    figures = noise.figures_of(capsys.readouterr().out, sources + [
        "alpha_pct_per_k", "fast_noise_c", "fine_noise_c", "fine_lsb_c", "upper_noise_bandwidth_khz",
        "lowest_frequency_hz", "fast_window_ms", "fine_window_ms"])
    # the bias's and the converter's resistors make thermal noise only
    silent = {f"{setting}_{source}" for setting in ("fast", "fine")
              for source in ("bias_flicker_uv", "resistor_flicker_ppm")}
    assert [name for name in sources if figures[name] == 0] == [name for name in sources if name in silent]
    assert figures["lowest_frequency_hz"] == 0.1
    assert (figures["fast_window_ms"], figures["fine_window_ms"]) == approx((64 * 0.02, 2048 * 0.02))
    assert figures["alpha_pct_per_k"] == approx(-0.3)
    assert figures["fine_lsb_c"] == approx(1 / (2048 * 0.003 * 20), rel=1e-5)
    assert 0 < figures["fine_noise_c"] < figures["fast_noise_c"]
    # a single pole at 300 kHz holds pi/2 times that
    assert figures["upper_noise_bandwidth_khz"] == approx(math.pi / 2 * 300, rel=2e-2)


def test_run_without_spectra_fails(monkeypatch, tmp_path, cases):
    bench(monkeypatch, tmp_path, cases, spectra={})
    with pytest.raises(noise.NoiseError):
        noise.main()


def test_run_with_a_garbled_spectrum_fails(monkeypatch, tmp_path, cases):
    bench(monkeypatch, tmp_path, cases, spectra={**CROSSING_RUNS, "both_currents": "garbled.raw"})
    with pytest.raises(noise.NoiseError):
        noise.main()


def test_run_without_a_source_fails(monkeypatch, tmp_path, cases):
    # the current runs in place of the crossing runs leave the comparators out
    spectra = {**CROSSING_RUNS, "upper_crossing": "current_charge.raw", "lower_crossing": "current_discharge.raw",
               "crossings": "current_both.raw"}
    bench(monkeypatch, tmp_path, cases, spectra=spectra)
    with pytest.raises(noise.NoiseError):
        noise.main()


def test_comparator_off_its_trip_point_fails(monkeypatch, tmp_path, cases):
    log = (CASES / "noise_log.txt").read_text().replace("above_crossing = 6.0131943501e-01",
                                                         "above_crossing = 1.188590e+00")
    bench(monkeypatch, tmp_path, cases)
    monkeypatch.setattr(noise, "simulate", lambda *arguments, **options: log)
    with pytest.raises(noise.NoiseError, match="trip point"):
        noise.main()

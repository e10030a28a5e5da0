import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise"
sys.path.insert(0, str(ROOT / "benches"))

import noise  # noqa: E402


def test_white_band_power():
    frequencies, (density,) = noise.read_spectrum(CASES / "white.txt", 1)
    power = noise.band_power(frequencies, [value ** 2 for value in density], 1e3, 1e6)
    assert math.sqrt(power) == pytest.approx(1e-7 * math.sqrt(999e3), rel=1e-4)


def test_flicker_band_power_is_exact_for_one_over_f():
    frequencies, (density,) = noise.read_spectrum(CASES / "flicker.txt", 1)
    white, flicker = noise.split_rms(frequencies, density, [1.0] * len(frequencies))
    assert flicker == pytest.approx(1e-6 * math.sqrt(math.log(100)), rel=1e-4)
    assert white == pytest.approx(1e-6 * math.sqrt(math.log(1e3)), rel=1e-4)


def test_comparator_response_and_bandwidth():
    frequencies, (output, referred) = noise.read_spectrum(CASES / "comparator.txt", 2)
    weight = noise.response(output, referred)
    assert weight[0] == 1.0
    assert weight[60] == pytest.approx(0.5, rel=1e-5)
    assert noise.corner_frequency(frequencies, weight) == pytest.approx(1e3, rel=1e-3)
    # single pole: noise bandwidth pi/2 times the corner, less the part below 1 Hz and above 1 MHz
    assert noise.band_power(frequencies, weight, frequencies[0], frequencies[-1]) == pytest.approx(
        math.pi / 2 * 1e3 - 2, rel=5e-3)


def test_reading_noise_known_answer():
    # 100 uV at each crossing, 10 uV of flicker, 10 mV/us both ways, 20 us, -0.3 %/K, 1 MHz
    figures = noise.reading_noise(100e-6, 100e-6, 10e-6, 1e4, 1e4, 20e-6, -0.003, 1e6)
    # each crossing counts with 1/s_rise + 1/s_fall = 2/s
    assert figures["period_jitter_ns"] == pytest.approx(2e-4 * math.sqrt(2) * 100e-6 * 1e9, rel=1e-9)
    assert figures["period_flicker_ns"] == pytest.approx(2.0, rel=1e-9)
    # white falls as 1/sqrt(N), flicker does not
    assert figures["fast_white_c"] == pytest.approx(28.2843e-9 / 20e-6 / 8 / 0.003, rel=1e-5)
    assert figures["fine_white_c"] == pytest.approx(28.2843e-9 / 20e-6 / math.sqrt(2048) / 0.003, rel=1e-5)
    assert figures["fast_noise_c"] == pytest.approx(math.hypot(0.0589256, 1e-4 / 0.003), rel=1e-5)
    assert figures["fine_noise_c"] == pytest.approx(math.hypot(0.0104167, 1e-4 / 0.003), rel=1e-5)
    assert figures["fast_lsb_c"] == pytest.approx(1 / (64 * 1e6 * 0.003 * 20e-6), rel=1e-9)
    assert figures["fine_lsb_c"] == pytest.approx(1 / (2048 * 1e6 * 0.003 * 20e-6), rel=1e-9)


def test_reading_noise_takes_slopes_in_either_order_and_alpha_of_either_sign():
    first = noise.reading_noise(80e-6, 50e-6, 10e-6, 1.2e4, 0.9e4, 18e-6, -0.0033, 1e6)
    second = noise.reading_noise(80e-6, 50e-6, 10e-6, 0.9e4, 1.2e4, 18e-6, 0.0033, 1e6)
    assert first == pytest.approx(second, rel=1e-12)
    assert first["period_jitter_ns"] == pytest.approx((1 / 1.2e4 + 1 / 0.9e4) * math.hypot(80e-6, 50e-6) * 1e9)


@pytest.mark.parametrize("alpha, slope", [(0.0, 1e4), (-0.003, 0.0), (-0.003, -1e4)])
def test_reading_noise_refuses_unusable_figures(alpha, slope):
    with pytest.raises(noise.NoiseError):
        noise.reading_noise(1e-4, 1e-4, 1e-5, slope, 1e4, 20e-6, alpha, 1e6)


@pytest.mark.parametrize("case", ["garbled.txt", "short_row.txt", "empty.txt", "frequency_repeated.txt",
                                  "absent.txt"])
def test_unusable_spectra_fail(case):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(CASES / case, 1)


def test_spectrum_with_too_few_vectors_fails():
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(CASES / "white.txt", 2)


def test_band_outside_the_spectrum_fails():
    frequencies, (density,) = noise.read_spectrum(CASES / "white.txt", 1)
    with pytest.raises(noise.NoiseError):
        noise.band_power(frequencies, density, 0.1, 1e3)


def test_log_figures():
    text = (CASES / "noise_log.txt").read_text()
    figures = noise.figures_of(text, ["above_op", "upper_offset_mv", "below_crossing"])
    assert figures == {"above_op": 0.6003296, "upper_offset_mv": -1.435, "below_crossing": 0.5996867}


@pytest.mark.parametrize("case, names", [("noise_log_cut.txt", ["above_op", "lower_offset_mv"]),
                                         ("period_log_garbled.txt", ["period_us", "rise_slope_mv_per_us"])])
def test_missing_or_garbled_log_fails(case, names):
    with pytest.raises(noise.NoiseError):
        noise.figures_of((CASES / case).read_text(), names)


def test_figure_printed_twice_fails():
    with pytest.raises(noise.NoiseError):
        noise.figures_of("period_us = 18.6\nperiod_us = 18.7\n", ["period_us"])


def environment(monkeypatch, folder):
    for name, value in {"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2",
                        "SIGNOFF_FREF": "1e6"}.items():
        monkeypatch.setenv(name, value)


def test_run_without_spectra_fails(monkeypatch, tmp_path):
    environment(monkeypatch, tmp_path)
    monkeypatch.setattr(noise, "simulate", lambda *arguments, **options: (CASES / "noise_log.txt").read_text())
    with pytest.raises(noise.NoiseError):
        noise.main()


def test_run_with_a_garbled_spectrum_fails(monkeypatch, tmp_path):
    environment(monkeypatch, tmp_path)

    def simulate(*arguments, **options):
        for name in ("upper_noise", "lower_noise", "upper_crossing", "lower_crossing"):
            shutil.copy(CASES / "comparator.txt", tmp_path / f"{name}.txt")
        for name in ("v1_noise", "v2_noise"):
            shutil.copy(CASES / "white.txt", tmp_path / f"{name}.txt")
        shutil.copy(CASES / "garbled.txt", tmp_path / "swing_noise.txt")
        return (CASES / "noise_log.txt").read_text()

    monkeypatch.setattr(noise, "simulate", simulate)
    with pytest.raises(noise.NoiseError):
        noise.main()


def test_comparator_off_its_trip_point_fails(monkeypatch, tmp_path):
    environment(monkeypatch, tmp_path)
    log = (CASES / "noise_log.txt").read_text().replace("above_crossing = 6.003296e-01",
                                                         "above_crossing = 1.188590e+00")
    monkeypatch.setattr(noise, "simulate", lambda *arguments, **options: log)
    with pytest.raises(noise.NoiseError, match="trip point"):
        noise.main()

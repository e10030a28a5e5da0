import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
import sensor  # noqa: E402

SUPPLY = 1.2
THRESHOLD = SUPPLY / 2


def bus_samples(reads, flip=None):
    """Read bus samples at each read's cycle start and read time, with one bit flipped on request."""
    times, columns = [], [[] for _ in range(sensor.DATA_WIDTH)]
    for cycle, address, expected in reads:
        word = expected ^ flip if flip and address == sensor.TRIM_LOW else expected
        for offset in (0.1, 0.9):
            times.append((cycle + offset) * sensor.CLOCK_S)
            for bit, column in zip(reversed(range(sensor.DATA_WIDTH)), columns):
                column.append(SUPPLY if word >> bit & 1 else 0.0)
    return times, columns


def write_run(folder, reads, count, word, alarm, flip=None):
    times, columns = bus_samples(reads, flip)
    lines = []
    for index, time in enumerate(times):
        lines.append(" ".join(f"{time:.9e} {column[index]:.4f}" for column in columns))
    (folder / "registers.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(f"count = {count:e}\nreading_word = {word:e}\nalarm_v = {alarm:e}\n")


def reading_word(celsius):
    return round(celsius * sensor.STEP_PER_C) & 0xFFFF


def test_committed_stimulus_is_the_generator_output():
    assert sensor.STIMULUS.read_text() == sensor.stimulus_text()


def test_sequence_expects_the_register_map():
    _, reads = sensor.sequence()
    first = {address: expected for cycle, address, expected in reads[:8]}
    assert first == {0: 0, 1: 0, 2: 4, 3: 0, 4: 0, 5: 4480, 6: 4160, 7: 0}
    after_first_pattern = {address: expected for cycle, address, expected in reads[8:16]}
    assert after_first_pattern[sensor.TRIM_LOW] == 0x0AAAA
    assert after_first_pattern[sensor.ALARM_HIGH] == 0xAAAA
    assert after_first_pattern[sensor.UNUSED] == 0
    assert after_first_pattern[sensor.STATUS] == sensor.TRIM_ERROR
    assert reads[-1][1:] == (sensor.STATUS, 0)
    assert sensor.run_start_s() == pytest.approx(45e-6)


def test_deck_raises_run_and_times_the_conversion_where_the_stimulus_ends():
    deck = (Path(sensor.ROOT) / "benches" / "sensor.sp").read_text()
    start_us = round(sensor.run_start_s() * 1e6)
    assert f"vrun run_source 0 pwl(0 0 {start_us}u 0 " in deck
    assert f"stop when time > {start_us}u" in deck
    assert f"let conversion_us = valid_rise_s * 1e6 - {start_us}" in deck


def test_stimulus_lines_carry_the_write_bits():
    lines = [line.split() for line in sensor.stimulus_text().splitlines() if not line.startswith("*")]
    assert all(len(words) == 22 for words in lines)
    first_write = next(words for words in lines if words[1] == "1s")
    assert float(first_write[0]) == pytest.approx(13e-6)
    assert first_write[2:5] == ["0s", "1s", "1s"]
    assert "".join(word[0] for word in first_write[5:]) == format(0x0AAAA, "017b")


def test_formula_known_answer():
    # a fast count of 1,000 is 32,000 fine counts, 12,000 below N10 in a window of 11,000
    steps = sensor.formula_steps(1000, 44000, 33000)
    assert steps / sensor.STEP_PER_C == pytest.approx(10 + 50 * 12000 / 11000)
    assert sensor.formula_steps(44000, 44000, 33000, scale=1) == pytest.approx(640)
    assert sensor.formula_steps(33000, 44000, 33000, scale=1) == pytest.approx(3840)


def test_signed_word():
    assert sensor.signed(0xFFFF, 16) == -1
    assert sensor.signed(0x7FFF, 16) == 32767
    assert sensor.signed(0x8000, 16) == -32768


def test_check_passes_a_matching_run(tmp_path):
    _, reads = sensor.sequence()
    count = 1133
    celsius = sensor.formula_steps(count, sensor.RUN_TRIM_LOW, sensor.RUN_TRIM_HIGH) / sensor.STEP_PER_C
    write_run(tmp_path, reads, count, reading_word(celsius), SUPPLY)
    result, errors = sensor.check(tmp_path, THRESHOLD)
    assert errors == []
    assert result["reading_c"] == pytest.approx(celsius, abs=1 / 64)
    assert result["alarm"] == 1


def test_check_takes_a_negative_reading(tmp_path):
    _, reads = sensor.sequence()
    count = 1747
    celsius = sensor.formula_steps(count, sensor.RUN_TRIM_LOW, sensor.RUN_TRIM_HIGH) / sensor.STEP_PER_C
    assert celsius < 0
    write_run(tmp_path, reads, count, reading_word(celsius), 0.0)
    result, errors = sensor.check(tmp_path, THRESHOLD)
    assert errors == []
    assert result["reading_c"] == pytest.approx(celsius, abs=1 / 64)


def test_check_finds_a_flipped_register_bit(tmp_path):
    _, reads = sensor.sequence()
    write_run(tmp_path, reads, 1133, reading_word(45.18), SUPPLY, flip=1 << 16)
    _, errors = sensor.check(tmp_path, THRESHOLD)
    assert len(errors) == 3
    assert all("address 3" in error for error in errors)


@pytest.mark.parametrize("offset", [2 / 64, -2 / 64])
def test_check_finds_a_reading_two_steps_off(tmp_path, offset):
    _, reads = sensor.sequence()
    celsius = sensor.formula_steps(1133, sensor.RUN_TRIM_LOW, sensor.RUN_TRIM_HIGH) / sensor.STEP_PER_C
    write_run(tmp_path, reads, 1133, reading_word(celsius + offset), SUPPLY)
    _, errors = sensor.check(tmp_path, THRESHOLD)
    assert len(errors) == 1 and "reading" in errors[0]


def test_check_finds_a_reading_with_a_swapped_sign(tmp_path):
    _, reads = sensor.sequence()
    celsius = sensor.formula_steps(1747, sensor.RUN_TRIM_LOW, sensor.RUN_TRIM_HIGH) / sensor.STEP_PER_C
    write_run(tmp_path, reads, 1747, reading_word(-celsius), SUPPLY)
    _, errors = sensor.check(tmp_path, THRESHOLD)
    assert any("reading" in error for error in errors)


@pytest.mark.parametrize("celsius, alarm", [(45.0, 0.0), (35.0, SUPPLY)])
def test_check_finds_a_wrong_alarm(tmp_path, celsius, alarm):
    _, reads = sensor.sequence()
    count = round((sensor.RUN_TRIM_LOW + (celsius - 10) / 50 * (sensor.RUN_TRIM_HIGH - sensor.RUN_TRIM_LOW)) / 32)
    exact = sensor.formula_steps(count, sensor.RUN_TRIM_LOW, sensor.RUN_TRIM_HIGH) / sensor.STEP_PER_C
    write_run(tmp_path, reads, count, reading_word(exact), alarm)
    _, errors = sensor.check(tmp_path, THRESHOLD)
    assert len(errors) == 1 and "alarm" in errors[0]


def test_check_fails_on_a_missing_figure(tmp_path):
    _, reads = sensor.sequence()
    write_run(tmp_path, reads, 1133, reading_word(45.18), SUPPLY)
    (tmp_path / "run.log").write_text("count = 1.133000e+03\nalarm_v = 1.2\n")
    with pytest.raises(sensor.SensorError):
        sensor.check(tmp_path, THRESHOLD)


def test_check_fails_on_a_garbled_bus_file(tmp_path):
    _, reads = sensor.sequence()
    write_run(tmp_path, reads, 1133, reading_word(45.18), SUPPLY)
    with (tmp_path / "registers.txt").open("a") as stream:
        stream.write("1e-5 0.0 garbled\n")
    with pytest.raises(measure.MeasureError):
        sensor.check(tmp_path, THRESHOLD)


def test_check_fails_on_a_missing_bus_file(tmp_path):
    (tmp_path / "run.log").write_text("count = 1\nreading_word = 1\nalarm_v = 0\n")
    with pytest.raises(OSError):
        sensor.check(tmp_path, THRESHOLD)


def test_check_fails_on_a_bit_between_levels(tmp_path):
    _, reads = sensor.sequence()
    times, columns = bus_samples(reads)
    columns[0][1] = THRESHOLD
    with pytest.raises(sensor.SensorError):
        sensor.readback_errors(times, columns, THRESHOLD, reads)

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
import reset  # noqa: E402


def read(name):
    return (CASES / name).read_text()


def test_passing_logic_transcript():
    failing, values = logic.parse(read("logic_pass.log"))
    assert failing == {}
    assert values["cases"] == 71
    assert values["fast_us_0c"] == pytest.approx(1379.5)
    assert values["fast_us_70c"] == pytest.approx(1108.5)
    assert values["watchdog_cycles"] == 131072
    assert values["division_cycles"] == 23
    assert values["reading_error_c"] == pytest.approx(0.3125)
    assert values["two_point_error_c"] == pytest.approx(0.1545)


# transcript of the bench on a copy with tests/faults/period_target_off_by_one.patch
def test_failures_are_counted_exactly():
    failing, values = logic.parse(read("logic_fault.log"))
    assert len(failing) == 54
    assert failing["count_fast_0c"] == "count 1309 against 1288.454"
    assert "held_low_fast" not in failing and "reset_values" not in failing
    assert values["fast_us_0c"] == pytest.approx(1399.5)


# transcript of the bench on a copy with tests/faults/trim_window_equal_only.patch
def test_trim_window_fault_is_named():
    failing, _ = logic.parse(read("logic_window_fault.log"))
    assert sorted(failing) == ["registers_walk", "trim_error_live", "trim_near_equal", "trim_span_12001",
                               "trim_span_2999", "trim_span_30000", "trim_swapped"]
    assert failing["trim_span_12001"] == "written, status 0001, trim error not 1 (and 2 more)"
    assert failing["trim_error_live"] == "swapped trims, status 0000, trim error not 1"


@pytest.mark.parametrize("case", ["logic_unfinished.log", "logic_garbled.log", "logic_miscounted.log",
                                  "logic_missing_case.log", "absent.log"])
def test_unusable_logic_transcripts_fail(case):
    with pytest.raises((logic.BenchError, OSError)):
        logic.parse(read(case))


def test_passing_reset_transcript():
    values, unknown = reset.parse(read("reset_pass.log"))
    assert values["unknown_outputs"] == 0
    assert values["samples"] == 2061074
    assert values["conversions"] == 28
    assert unknown == []


# transcript of the bench on a copy whose reading register has no reset value
def test_unknown_register_reads_are_named():
    values, unknown = reset.parse(read("reset_reading_not_reset.log"))
    assert values["unknown_outputs"] == 128712
    assert len(unknown) == reset.PRINTED
    assert unknown[0] == "unknown read_reading at 602.0 ns in_reset"


def test_unknown_samples_are_counted_exactly():
    values, unknown = reset.parse(read("reset_three_unknown.log"))
    assert values["unknown_outputs"] == 3
    assert unknown[2] == "unknown count at 90500.0 ns running"


# transcript of the bench on a copy whose count has no reset value
def test_more_unknown_samples_than_printed():
    values, unknown = reset.parse(read("reset_count_not_reset.log"))
    assert values["unknown_outputs"] == 892
    assert len(unknown) == reset.PRINTED
    assert unknown[0] == "unknown count at 600.0 ns in_reset"


@pytest.mark.parametrize("case", ["reset_unfinished.log", "reset_garbled.log", "reset_no_conversions.log",
                                  "reset_unknown_register.log", "logic_pass.log", "absent.log"])
def test_unusable_reset_transcripts_fail(case):
    with pytest.raises((logic.BenchError, OSError)):
        reset.parse(read(case))


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.simulate(tmp_path, "logic", logic.TOP, [tmp_path / "absent.sv"])


@pytest.mark.parametrize("script", ["logic.py", "reset.py"])
def test_scripts_fail_without_the_simulator(tmp_path, script):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script), "--out", str(tmp_path)],
                          env={"PATH": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "failures =" not in done.stdout and "unknown_outputs =" not in done.stdout

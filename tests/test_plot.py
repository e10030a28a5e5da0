import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/plot"

specification = importlib.util.spec_from_file_location("plot", ROOT / "doc/plot.py")
plot = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plot)


def test_sweep_curves_known_answer():
    temperatures, periods, errors = plot.sweep_curves(CASES / "run", "tt")
    assert temperatures == [0, 70]
    assert periods == [20.28882, 16.0067]
    assert errors == [-0.024, 0.063]


@pytest.mark.parametrize("run", ["garbled", "unitless", "absent"])
def test_sweep_curves_refuse_missing_or_garbled(run):
    with pytest.raises((SystemExit, OSError)):
        plot.sweep_curves(CASES / run, "tt")


def test_sample_periods_known_answer():
    assert plot.sample_periods(CASES / "mismatch") == [18.54825, 18.7]


@pytest.mark.parametrize("run", ["mismatch_garbled", "absent"])
def test_sample_periods_refuse_missing_or_garbled(run):
    with pytest.raises(SystemExit):
        plot.sample_periods(CASES / run)

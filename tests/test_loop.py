import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "loop"
sys.path.insert(0, str(ROOT / "benches"))

import core_runs  # noqa: E402
import loop  # noqa: E402


def test_loads_sum_every_capacitor_on_a_net():
    loads = loop.extracted_loads(CASES / "extracted.spice")
    assert loads["xv2i_gate"] == pytest.approx(4.0e-15, rel=1e-6, abs=0)
    assert loads["xv2i_output"] == pytest.approx(2.0e-15, rel=1e-6, abs=0)
    assert loads["xv2i_tail"] == pytest.approx(4.0e-15, rel=1e-6, abs=0)
    assert loads["xv2i_diode"] == pytest.approx(3.0e-15, rel=1e-6, abs=0)
    assert loads["res"] == pytest.approx(31.0e-15, rel=1e-6, abs=0)


def test_other_subcircuits_are_not_counted():
    assert "nbias" not in loop.extracted_loads(CASES / "extracted.spice")


@pytest.mark.parametrize("case", ["schematic.spice", "garbled.spice", "absent.spice"])
def test_unusable_netlists_fail(case):
    with pytest.raises((core_runs.SimulationError, OSError)):
        loop.extracted_loads(CASES / case)

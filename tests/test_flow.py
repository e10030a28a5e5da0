import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


def corners(name):
    return flow.parse_corners((CASES / name).read_text())


def metrics(name, keys):
    return flow.parse_metrics((CASES / name).read_text(), keys, name)


def test_corner_report_is_read_exactly():
    found = corners("corners.rpt")
    assert found[("setup", "slow")] == -1.2345
    assert found[("hold", "slow")] == 0.3237
    assert found[("setup", "fast")] == 798.8821
    assert found[("hold", "fast")] == 0.1063
    assert found["unrouted"] == 2


def test_known_figures():
    figures = flow.summarise(
        corners("corners.rpt"), metrics("route.json", flow.ROUTE_KEYS), metrics("final.json", flow.FINAL_KEYS)
    )
    assert figures["setup_slack_ns"] == -1.2345
    assert figures["hold_slack_ns"] == 0.1063
    assert figures["violations"] == 6
    assert figures["cells"] == 516
    assert figures["flip_flops"] == 76
    assert figures["core_area_um2"] == 16656.2


@pytest.mark.parametrize(
    "case, setup, hold",
    [("slow_setup_fast_hold.rpt", 5.0, 0.1), ("fast_setup_slow_hold.rpt", 4.0, 0.05)],
)
def test_worst_corner_in_either_order(case, setup, hold):
    found = corners(case)
    assert flow.worst(found, "setup") == setup
    assert flow.worst(found, "hold") == hold


@pytest.mark.parametrize("case", ["missing.rpt", "garbled.rpt", "extra_line.rpt"])
def test_bad_corner_reports_fail(case):
    with pytest.raises(flow.FlowError):
        corners(case)


@pytest.mark.parametrize("case", ["final_missing.json", "final_cut.json"])
def test_bad_metrics_fail(case):
    with pytest.raises(flow.FlowError):
        metrics(case, flow.FINAL_KEYS)


def test_missing_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read(CASES / "absent.rpt")


def test_flow_and_corner_run_must_agree():
    final = metrics("final.json", flow.FINAL_KEYS)
    final["flow_setup_slack_ns"] = 797.5
    with pytest.raises(flow.FlowError):
        flow.summarise(corners("corners.rpt"), metrics("route.json", flow.ROUTE_KEYS), final)


def test_derate_must_be_in_the_final_sdc():
    flow.check_derate((CASES / "derated.sdc").read_text())
    with pytest.raises(flow.FlowError):
        flow.check_derate((CASES / "late_only.sdc").read_text())

import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bias_start"
sys.path.insert(0, str(ROOT / "benches"))

import bias_start  # noqa: E402
import measure  # noqa: E402


def figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    bias_start.main()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_known_case(monkeypatch, capsys):
    result = figures(CASES, monkeypatch, capsys)
    # res comes down from 20 % over with a 2 us time constant, nbias from 50 % over with 4 us, both after the
    # supply ramp ends at 1 us; v1 holds a 2 % ripple from the start and v2 steps at 3 us
    assert result["res_overshoot_pct"] == pytest.approx(20.0, abs=0.1)
    assert result["settle_res_us"] == pytest.approx(2 * math.log(20), abs=0.3)
    assert result["settle_nbias_us"] == pytest.approx(4 * math.log(50), abs=0.3)
    assert result["ripple_v1_pct"] == pytest.approx(2.0, abs=0.05)
    assert result["settle_v1_us"] == pytest.approx(0.0, abs=0.3)
    assert result["settle_v2_us"] == pytest.approx(2.0, abs=0.3)
    assert result["settle_us"] == pytest.approx(result["settle_nbias_us"])


def test_final_window_needs_earlier_periods():
    edges = [10.0, 30.0, 50.0, 70.0, 90.0, 110.0]
    assert bias_start.final_window(edges) == (70.0, 110.0)
    with pytest.raises(measure.MeasureError):
        bias_start.final_window(edges[:5])


def test_short_run_fails(tmp_path, monkeypatch, capsys):
    for name in bias_start.NODES.values():
        shutil.copy(CASES / name, tmp_path / name)
    shutil.copy(CASES / "short" / "osc.txt", tmp_path / "osc.txt")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path, monkeypatch, capsys)


def test_missing_node_fails(tmp_path, monkeypatch, capsys):
    for name in ["osc.txt", "bias.txt", "upper.txt", "lower.txt"]:
        shutil.copy(CASES / name, tmp_path / name)
    with pytest.raises(OSError):
        figures(tmp_path, monkeypatch, capsys)


def test_garbled_node_fails(tmp_path, monkeypatch, capsys):
    for name in ["osc.txt", "bias.txt", "upper.txt", "lower.txt"]:
        shutil.copy(CASES / name, tmp_path / name)
    (tmp_path / "resistor.txt").write_text(" 0.0  0.0\n 1e-6  overflow\n")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path, monkeypatch, capsys)

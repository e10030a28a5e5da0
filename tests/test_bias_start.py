import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bias_start  # noqa: E402
import measure  # noqa: E402


STEP = 0.25e-6
STEPS = 561
RAMP_END = 1e-6
# osc has a 20 us period and rises a quarter step after each odd multiple of 10 us; a short run stops after 60 us
WAVES = {
    "bias.txt": lambda time: 0.24 * (1 + 0.5 * math.exp(-(time - RAMP_END) / 4e-6)),
    "resistor.txt": lambda time: 0.5 * (1 + 0.2 * math.exp(-(time - RAMP_END) / 2e-6)),
    "upper.txt": lambda time: 0.27 * (1 + 0.01 * math.sin(2 * math.pi * time / 20e-6)),
    "lower.txt": lambda time: 0.17 if time >= 3e-6 - STEP / 2 else 0.0,
}


def write_case(folder, short=False, skip=()):
    """Waveforms of a known start-up in the wrdata format of benches/bias_start.sp."""
    for name, wave in WAVES.items():
        if name in skip:
            continue
        lines = [f" {step * STEP:.6e}  {wave(step * STEP) if step * STEP >= RAMP_END - STEP / 2 else 0.0:.9e}"
                 for step in range(STEPS)]
        (folder / name).write_text("\n".join(lines) + "\n")
    high = [step >= 1 and (step - 1) % 80 >= 40 and not (short and step > 241) for step in range(STEPS)]
    (folder / "osc.txt").write_text("".join(f" {step * STEP:.6e}  {1.2 if up else 0.0:.9e}\n"
                                            for step, up in enumerate(high)))
    return folder


def figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    bias_start.main()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_known_case(tmp_path, monkeypatch, capsys):
    result = figures(write_case(tmp_path), monkeypatch, capsys)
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
    write_case(tmp_path, short=True)
    with pytest.raises(measure.MeasureError):
        figures(tmp_path, monkeypatch, capsys)


def test_missing_node_fails(tmp_path, monkeypatch, capsys):
    write_case(tmp_path, skip=["resistor.txt"])
    with pytest.raises(OSError):
        figures(tmp_path, monkeypatch, capsys)


def test_garbled_node_fails(tmp_path, monkeypatch, capsys):
    write_case(tmp_path, skip=["resistor.txt"])
    (tmp_path / "resistor.txt").write_text(" 0.0  0.0\n 1e-6  overflow\n")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path, monkeypatch, capsys)

import argparse
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss", "ff"]
FIGURE = re.compile(r"^(period_(\d+)c_us|error_(\d+)c_c) = (\S+)$")
ENABLE_EDGE = 350e-6


def sweep_curves(run, corner):
    """Period and error against temperature, as the sweep bench printed them."""
    path = run / "spec/sweep" / corner / "command.log"
    periods, errors = {}, {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            target = periods if match.group(2) else errors
            target[int(match.group(2) or match.group(3))] = float(match.group(4))
    if not periods or set(periods) != set(errors):
        sys.exit(f"{path}: no sweep figures")
    temperatures = sorted(periods)
    return temperatures, [periods[temp] for temp in temperatures], [errors[temp] for temp in temperatures]


def sample_periods(mismatch):
    periods = []
    for log in sorted((mismatch / "spec/period").glob("tt_sample_*/run.log")):
        found = [line for line in log.read_text().splitlines() if line.startswith("period_us = ")]
        if len(found) != 1:
            sys.exit(f"{log}: no period")
        periods.append(float(found[0].split("=")[1]))
    if not periods:
        sys.exit(f"{mismatch}: no samples")
    return periods


def oscillator(run, corner):
    times, values = [], []
    for line in (run / "spec/startup" / corner / "osc.txt").read_text().splitlines():
        time, value = map(float, line.split())
        times.append((time - ENABLE_EDGE) * 1e6)
        values.append(value)
    return times, values


def small_figure():
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4.8, 3.2), dpi=100)
    axes.grid(True, linewidth=0.4)
    return figure, axes


def main():
    import matplotlib

    matplotlib.use("Agg")
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, required=True, help="folder of a whole signoff run")
    parser.add_argument("--mismatch", type=Path, required=True, help="folder of the 200-sample run")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent)
    arguments = parser.parse_args()

    curves = {corner: sweep_curves(arguments.run, corner) for corner in CORNERS}

    figure, axes = small_figure()
    for corner in CORNERS:
        temperatures, periods, _ = curves[corner]
        axes.plot(temperatures, periods, marker="o", markersize=3, label=corner)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("period (us)")
    axes.legend()
    figure.tight_layout()
    figure.savefig(arguments.out / "period.png")

    figure, axes = small_figure()
    for corner in CORNERS:
        temperatures, _, errors = curves[corner]
        axes.plot(temperatures, errors, marker="o", markersize=3, label=corner)
    axes.axvline(10, color="grey", linewidth=0.6, linestyle=":")
    axes.axvline(60, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("error after trim (C)")
    axes.legend()
    figure.tight_layout()
    figure.savefig(arguments.out / "error.png")

    periods = sample_periods(arguments.mismatch)
    figure, axes = small_figure()
    axes.hist(periods, bins=20)
    axes.set_xlabel(f"period at tt, 27 C, {len(periods)} samples (us)")
    axes.set_ylabel("samples")
    figure.tight_layout()
    figure.savefig(arguments.out / "histogram.png")

    figure, axes = small_figure()
    for offset, corner in enumerate(CORNERS):
        times, values = oscillator(arguments.run, corner)
        axes.plot(times, [value + 1.5 * offset for value in values], linewidth=0.8, label=corner)
    axes.set_xlim(-5, 80)
    axes.set_xlabel("time after en rises (us)")
    axes.set_ylabel("osc, offset by corner (V)")
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(arguments.out / "startup.png")


if __name__ == "__main__":
    main()

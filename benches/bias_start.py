"""Time for the bias line, V1, V2 and the resistor voltage (so I in R) to settle after the supply ramp."""

import os
import sys
from pathlib import Path

import measure

SUPPLY_RAMP = 1e-6
SIGNALS = {"bias": "bias.txt", "v1": "upper.txt", "v2": "lower.txt", "resistor": "resistor.txt"}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    times, values = measure.read_wrdata(folder / "osc.txt")
    edges = measure.rising_edges(times, values, float(os.environ["SIGNOFF_VDD"]) / 2)
    # the comparators kick these nodes at every edge, so the last two periods give the final envelope
    final = edges[-1] - 2 * measure.settled_period(edges, count=2)
    settled = {}
    for name, file in SIGNALS.items():
        times, values = measure.read_wrdata(folder / file)
        settled[name] = measure.settle_into_envelope(times, values, final) - SUPPLY_RAMP
        last = [value for time, value in zip(times, values) if time >= final]
        print(f"settle_{name}_us = {settled[name] * 1e6:.3f}")
        print(f"ripple_{name}_pct = {(max(last) - min(last)) / (sum(last) / len(last)) * 100:.3f}")
    print(f"settle_us = {max(settled.values()) * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"bias_start: {error}")

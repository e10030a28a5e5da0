import os
import sys
from pathlib import Path

import measure

SUPPLY_RAMP = 1e-6
NODES = {"nbias": "bias.txt", "v1": "upper.txt", "v2": "lower.txt", "res": "resistor.txt"}
# the comparators kick these nodes at every edge, so each one's final state is its mean and ripple over the last
# two periods, which the run starts after three whole periods
FINAL_PERIODS = 2
EARLIER_PERIODS = 3


def final_window(edges):
    needed = EARLIER_PERIODS + FINAL_PERIODS + 1
    if len(edges) < needed:
        raise measure.MeasureError(f"{len(edges)} rising edges of osc, {needed} needed; run longer")
    return edges[-FINAL_PERIODS - 1], edges[-1]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    times, values = measure.read_wrdata(folder / "osc.txt")
    start, end = final_window(measure.rising_edges(times, values, float(os.environ["SIGNOFF_VDD"]) / 2))
    settled = {}
    for name, file in NODES.items():
        times, values = measure.read_wrdata(folder / file)
        result = measure.settling(times, values, start, end)
        settled[name] = result.time - SUPPLY_RAMP
        print(f"settle_{name}_us = {settled[name] * 1e6:.3f}")
        print(f"ripple_{name}_pct = {result.ripple / abs(result.mean) * 100:.3f}")
        if name == "res":
            after = [value for time, value in zip(times, values) if time >= SUPPLY_RAMP]
            print(f"res_overshoot_pct = {measure.overshoot_pct(after, result.mean):.2f}")
    print(f"settle_us = {max(settled.values()) * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        sys.exit(f"bias_start: {error}")

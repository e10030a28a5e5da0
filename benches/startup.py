import os
import sys
from pathlib import Path

import measure

SUPPLY_RAMP = 1e-6
ENABLE_OFF = 300e-6
ENABLE_EDGE = 350e-6


def first_valid(edges, start):
    settled = measure.settled_period(edges)
    return measure.first_valid_edge(edges, settled) - start


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    times, values = measure.read_wrdata(folder / "osc.txt")
    edges = measure.rising_edges(times, values, threshold)
    supply = [edge for edge in edges if edge < ENABLE_OFF]
    enable = [edge for edge in edges if edge > ENABLE_EDGE]
    print(f"supply_us = {first_valid(supply, SUPPLY_RAMP) * 1e6:.4f}")
    print(f"enable_us = {first_valid(enable, ENABLE_EDGE) * 1e6:.4f}")
    print(f"settled_period_us = {measure.settled_period(enable) * 1e6:.5f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"startup: {error}")

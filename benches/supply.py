import sys

import core_runs
import measure

SUPPLIES = [1.08, 1.2, 1.32]


def main():
    periods = [core_runs.settled_period(f"supply_{int(vdd * 100)}", vdd, 27) for vdd in SUPPLIES]
    for vdd, period in zip(SUPPLIES, periods):
        print(f"period_{int(vdd * 100)}_us = {period * 1e6:.5f}")
    _, _, slope = core_runs.trim_slope(1.2)
    print(f"shift_c = {measure.reading_shift(periods, slope):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, core_runs.SimulationError) as error:
        sys.exit(f"supply: {error}")

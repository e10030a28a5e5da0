import os
import sys

import core_runs
import measure

TEMPERATURES = [0, 10, 30, 35, 40, 45, 60, 70]


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    periods = [core_runs.settled_period(f"sweep_{temp}c", vdd, temp) for temp in TEMPERATURES]
    for temp, period in zip(TEMPERATURES, periods):
        print(f"period_{temp}c_us = {period * 1e6:.5f}")
    readings = measure.two_point_trim(TEMPERATURES, periods)
    for temp, reading in zip(TEMPERATURES, readings):
        print(f"error_{temp}c_c = {reading - temp:.4f}")
    slope = (periods[TEMPERATURES.index(60)] - periods[TEMPERATURES.index(10)]) / 50
    print(f"alpha_pct_per_k = {slope / periods[TEMPERATURES.index(30)] * 100:.5f}")
    print(f"error_c = {abs(measure.worst_error(TEMPERATURES, readings)):.4f}")
    print(f"error_skin_c = {abs(measure.worst_error(TEMPERATURES, readings, 30, 45)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, core_runs.SimulationError) as error:
        sys.exit(f"sweep: {error}")

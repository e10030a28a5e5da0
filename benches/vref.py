import os
import sys

import core_runs
import measure

REFERENCES = [0.495, 0.5, 0.505]


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    periods = [core_runs.settled_period(f"vref_{round(vref * 1000)}", vdd, 27, vref=vref) for vref in REFERENCES]
    for vref, period in zip(REFERENCES, periods):
        print(f"period_{round(vref * 1000)}_us = {period * 1e6:.5f}")
    low, high, slope = core_runs.trim_slope(vdd)
    print(f"period_10c_us = {low * 1e6:.5f}")
    print(f"period_60c_us = {high * 1e6:.5f}")
    print(f"vref_c_per_mv = {measure.reference_sensitivity(REFERENCES, periods, slope) / 1000:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, core_runs.SimulationError) as error:
        sys.exit(f"vref: {error}")

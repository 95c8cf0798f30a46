"""adc_power: supply and reference power over eight conversions with calibration running.

The figure counts only if the run included calibration flips.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, environment, average, crossings, print_figure, read_wrdata, run_post  # noqa: E402

CONVERSIONS = 8


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    vdd = environment("SIGNOFF_VDD")
    vref = environment("SIGNOFF_VREF")
    data = read_wrdata(os.path.join(folder, "adc_power.dat"),
                       ["clk", "cal_cycle", "supply_current", "reference_current"])
    time = data["time"]
    edges = crossings(time, data["clk"], vdd / 2, rising=True)
    if edges.size < CONVERSIONS + 2:
        raise MeasureError(f"expected {CONVERSIONS + 2} sampling edges, found {edges.size}")
    start, stop = edges[1], edges[1 + CONVERSIONS]
    flips = crossings(time, data["cal_cycle"], vdd / 2, rising=True)
    flips = flips[(flips > start) & (flips < stop)].size

    # source currents flow out of the positive terminal, so they read negative
    supply_uw = -average(time, data["supply_current"], start, stop) * vdd * 1e6
    reference_uw = -average(time, data["reference_current"], start, stop) * vref * 1e6
    print_figure("flips", float(flips))
    print_figure("supply_uw", supply_uw)
    print_figure("reference_uw", reference_uw)
    if flips == 0:
        raise MeasureError("no calibration flip ran, so the power is not with calibration running")
    print_figure("analog_uw", supply_uw + reference_uw)


if __name__ == "__main__":
    run_post("adc_power", main)

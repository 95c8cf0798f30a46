"""Codes of the adc_dc bench: best-fit line error, printed LSB and saturation beyond range."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from converter_run import conversions  # noqa: E402
from measure import MeasureError, best_fit, environment, fit_error, print_figure, run_post  # noqa: E402

FULL_SCALE = 0.9
IN_RANGE = 16
BEYOND = 2


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    vdd = environment("SIGNOFF_VDD")
    results = conversions(os.path.join(folder, "adc_dc.dat"), vdd)
    inside = [(vin, code) for vin, code in results if abs(vin) <= FULL_SCALE]
    outside = [(vin, code) for vin, code in results if abs(vin) > FULL_SCALE]
    if len(inside) != IN_RANGE or len(outside) != BEYOND:
        raise MeasureError(f"expected {IN_RANGE} inputs in range and {BEYOND} beyond, "
                           f"found {len(inside)} and {len(outside)}")
    for vin, code in results:
        print(f"input {vin * 1e3:9.3f} mV  code {code:5d}")

    inputs = [vin for vin, _ in inside]
    codes = [code for _, code in inside]
    slope, offset = best_fit(inputs, codes)
    wrong = sum(1 for vin, code in outside if code != (1023 if vin > 0 else 0))
    print_figure("fit_error_lsb", fit_error(inputs, codes))
    print_figure("lsb_mv", 1e3 / slope)
    print_figure("midscale_code", offset)
    print_figure("saturation_errors", float(wrong))


if __name__ == "__main__":
    run_post("adc_dc", main)

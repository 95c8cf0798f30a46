"""Delays of the co-simulated controller and its bridges at the corner's process.

At the slow corner the array outputs take the whole bound that the constraints allow after
valid. At typical they take the routed controller's latest array output, and at fast its
earliest, both as the logic_flow bench prints them (array_latest_typical_ns and
array_earliest_fast_ns, openroad on the routed layout with the typical and fast Liberty).
"""

import os
import re

from measure import MeasureError

SDC = "flow/sar_ctrl/constraint.sdc"

# logic_flow on the routed controller of commit 0e96a74, ns
ROUTED_TYPICAL_NS = 0.661
ROUTED_FAST_NS = 0.329

# share of the delay in the input buffer, the registers and gates, and the output edge, as the
# typical Liberty gives them: 50 ps, 250 ps and a 60 ps edge whose middle comes 30 ps after it starts
INPUT_SHARE, EDGE_SHARE = 0.05 / 0.33, 0.06 / 0.33


def array_bound_ns(sdc_text):
    """The time after valid within which the constraints hold the array outputs."""
    period = re.search(r"create_clock\s+-name\s+valid\s+-period\s+([\d.]+)", sdc_text)
    output = re.search(r"set_output_delay\s+-clock\s+valid\s+-max\s+([\d.]+)\s+\$array_outputs", sdc_text)
    if not period or not output:
        raise MeasureError("the constraints give no valid period or array output delay")
    bound = float(period.group(1)) - float(output.group(1))
    if bound <= 0:
        raise MeasureError(f"the constraints leave {bound:.3f} ns for the array outputs")
    return bound


def array_delay_ns(process, sdc_text):
    if process == "ss":
        return array_bound_ns(sdc_text)
    if process == "tt":
        return ROUTED_TYPICAL_NS
    if process == "ff":
        return ROUTED_FAST_NS
    raise MeasureError(f"no controller delay for process {process!r}")


def bridge_parameters(process, sdc_text):
    """ctrl_in, ctrl_core and ctrl_edge in seconds, whose valid-to-output midpoint is the delay."""
    total = array_delay_ns(process, sdc_text) * 1e-9
    edge = EDGE_SHARE * total
    parameters = {"ctrl_in": INPUT_SHARE * total, "ctrl_core": total - INPUT_SHARE * total - edge / 2,
                  "ctrl_edge": edge}
    if min(parameters.values()) <= 0:
        raise MeasureError(f"controller delays {parameters} at process {process!r}")
    return parameters


def corner_parameters(root=None):
    """The bridge parameters for the process that signoff names for this run."""
    process = os.environ.get("SIGNOFF_PROCESS")
    if not process:
        raise MeasureError("SIGNOFF_PROCESS is not set")
    path = os.path.join(root or os.getcwd(), SDC)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    return bridge_parameters(process, text)

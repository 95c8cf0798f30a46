"""switch_distortion: held-value polynomial of the sampling switch pair at the test tone, with its plate load."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, print_figure, run_post  # noqa: E402
from model_parameters import SIDES, block_decks, cubic  # noqa: E402
from spice_run import run_decks, signoff_files  # noqa: E402

DECKS = ["cdac_weights", "top_plate", "switch_distortion"]
TERMS = ["offset", "gain", "square", "cubic"]


def held_figures(held):
    """Offset, gain, square and cubic term of each side's held value against its source."""
    values = {}
    for side in SIDES:
        if f"vin_{side}" not in held or f"held_{side}" not in held:
            raise MeasureError(f"no held values of side {side}")
        for term, coefficient in zip(TERMS, cubic(held[f"vin_{side}"], held[f"held_{side}"])):
            values[f"{term}_{side}"] = coefficient
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    header, netlist = signoff_files()
    decks = [deck for deck in block_decks(os.getcwd(), header, netlist) if deck.name in DECKS]
    values = held_figures(run_decks(folder, decks)["switch_distortion"])
    for name, value in values.items():
        if name.startswith("offset"):
            print_figure(f"{name}_mv", value, 1e3)
        else:
            print_figure(name, value)


if __name__ == "__main__":
    run_post("switch_distortion", main)

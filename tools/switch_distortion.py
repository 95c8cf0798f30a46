"""switch_distortion: held-value polynomial of the sampling switch pair at the test tone, with its plate load."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import print_figure, run_post  # noqa: E402
from model_parameters import SIDES, block_decks, cubic  # noqa: E402
from spice_run import run_decks, signoff_files  # noqa: E402

DECKS = ["cdac_weights", "top_plate", "switch_distortion"]


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    header, netlist = signoff_files()
    decks = [deck for deck in block_decks(os.getcwd(), header, netlist) if deck.name in DECKS]
    held = run_decks(folder, decks)["switch_distortion"]
    for side in SIDES:
        coefficients = cubic(held[f"vin_{side}"], held[f"held_{side}"])
        print_figure(f"offset_{side}_mv", coefficients[0], 1e3)
        print_figure(f"gain_{side}", coefficients[1])
        print_figure(f"square_{side}", coefficients[2])
        print_figure(f"cubic_{side}", coefficients[3])


if __name__ == "__main__":
    run_post("switch_distortion", main)

#!/usr/bin/env python3
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cenra import MeasurementError, measures, pick, post


def main():
    parser = post.Parser(description="Worst of several values that the deck printed to run.log.")
    parser.add_argument("--name", required=True, help="figure to print")
    parser.add_argument("--sense", required=True, choices=pick.SENSES)
    parser.add_argument("--scale", type=float, default=1.0, help="factor for a unit change")
    parser.add_argument("--log", default="run.log", help="ngspice log in SIGNOFF_DIR")
    parser.add_argument("values", nargs="+", help="names printed by the deck")
    arguments = parser.parse_args()

    # a negative factor would turn the worst value into the best one
    if not (math.isfinite(arguments.scale) and arguments.scale > 0):
        raise MeasurementError(f"scale {arguments.scale} is not positive")

    found = measures.read_measures(post.run_file(arguments.log), arguments.values)
    result = pick.worst([found[name] for name in arguments.values], arguments.sense)

    post.figure(arguments.name, arguments.scale * result)


post.run(main)

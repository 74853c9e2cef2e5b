#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cenra import MeasurementError
from cenra.stages import members, read_listing


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: stages.py LISTING GROUP")
    try:
        text = Path(argv[1]).read_text()
        print(" ".join(members(read_listing(text), argv[2])))
    except (OSError, MeasurementError) as error:
        # a name that ngspice cannot resolve, so the bench fails rather than printing zero
        print(f"stage_group_error_{argv[2]}")
        sys.exit(f"stages.py: {error}")


if __name__ == "__main__":
    main(sys.argv)

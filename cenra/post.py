import argparse
import os
import sys
from pathlib import Path

from cenra import MeasurementError


class Parser(argparse.ArgumentParser):
    """Argument parser whose errors are one line on stderr, like every other failure."""

    def error(self, message):
        raise MeasurementError(message)


def run_file(name):
    """A file in the run folder that signoff names in SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder) / name


def figure(name, value):
    print(f"{name} = {value:.6g}")


def run(main):
    """Call main, turning any failure into one line on stderr and exit status 1."""
    script = Path(sys.argv[0]).name
    try:
        main()
    except Exception as error:
        message = " ".join(str(error).split()) or type(error).__name__
        print(f"{script}: {message}", file=sys.stderr)
        sys.exit(1)

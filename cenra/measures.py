import math
import re
from pathlib import Path

from cenra import MeasurementError

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
VALUE_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S*)")

# how ngspice reports a measure that found nothing
FAILURES = (
    re.compile(r"^\s*error:\s*measure\s+(\S+)", re.IGNORECASE),
    re.compile(r"^\s*\.?meas(?:ure)?\s+\S+\s+(\S+)\s.*\bfailed!?\s*$", re.IGNORECASE),
)


def read_measures(path, names):
    """Values printed as 'name = number' in an ngspice log, by name (the last print counts).

    A name that is missing, printed as something other than a number, or reported as a failed
    measure anywhere in the log is an error.
    """
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasurementError(f"{path}: can't be read ({error.strerror})") from None

    wanted = {name.lower() for name in names}
    printed = {}
    failed = {}
    for number, line in enumerate(text.splitlines(), start=1):
        for pattern in FAILURES:
            match = pattern.match(line)
            if match and match.group(1).lower() in wanted:
                failed.setdefault(match.group(1).lower(), number)
        match = VALUE_LINE.match(line)
        if match and match.group(1).lower() in wanted:
            printed[match.group(1).lower()] = (number, match.group(2))

    values = {}
    for name in names:
        key = name.lower()
        # a failed measure keeps its old value, so a later print of it proves nothing
        if key in failed:
            raise MeasurementError(f"{path}:{failed[key]}: measure '{name}' failed")
        if key not in printed:
            raise MeasurementError(f"{path}: '{name}' is not printed")
        number, token = printed[key]
        if not NUMBER.fullmatch(token):
            raise MeasurementError(f"{path}:{number}: '{name}' reads '{token}', not a number")
        value = float(token)
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: '{name}' is {value}")
        values[name] = value
    return values

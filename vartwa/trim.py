# ------------------------------------------------------------------------------
# trim.py    Replica-current trim code selection
# ------------------------------------------------------------------------------

import csv
import math
import numbers
import sys
from dataclasses import dataclass
from fractions import Fraction

CODES  = range(16)
HEADER = ["code", "current_a"]

# Replica currents the procedure accepts, in A. The replica reads about
# 1.67 mA at code 7 and spans 0.69 to 1.35 times that over the codes, so
# this range holds every corner with room, and refuses a value given in mA
# (1.667) or in uA (1667) instead of in A.
CURRENT_RANGE = (0.1e-3, 10e-3)

# Exit status of the command: a refused input, and a pick at a range end
# that lies more than half a step from the target, which must not be set.
EXIT_INPUT        = 2
EXIT_OUT_OF_RANGE = 3


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class TrimResult:
    code:         int
    reading:      float
    residual:     float
    step:         float
    out_of_range: bool


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (str, numbers.Real)):
        raise TrimError(f"{name}: {value!r} is not a number")
    try:
        number = float(value)
    except (ValueError, OverflowError):
        raise TrimError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(number) or number <= 0.0:
        raise TrimError(f"{name}: {number!r} is not a finite positive current")
    low, high = CURRENT_RANGE
    if not low <= number <= high:
        raise TrimError(f"{name}: {number:g} A lies outside the replica's plausible range of "
                        f"{low * 1e3:g} to {high * 1e3:g} mA; currents are given in A")
    return number


def _pairs(readings):
    items = readings.items() if hasattr(readings, "items") else readings
    try:
        items = [tuple(item) for item in items]
    except TypeError:
        raise TrimError("readings are not (code, current) pairs") from None

    pairs = {}
    for item in items:
        if len(item) != 2:
            raise TrimError(f"reading {item!r} is not a (code, current) pair")
        code, current = item
        if isinstance(code, bool) or not isinstance(code, numbers.Integral) or code not in CODES:
            raise TrimError(f"code {code!r} is not an integer in 0..15")
        if code in pairs:
            raise TrimError(f"code {code} is read more than once")
        pairs[int(code)] = _positive(current, f"code {code}")

    missing = [code for code in CODES if code not in pairs]
    if missing:
        raise TrimError(f"no reading for codes {missing}")
    return pairs


# ------------------------------------------------------------------------------
# Code selection
# ------------------------------------------------------------------------------

def pick_code(readings, target):
    """Return the trim code whose replica current lies nearest the target."""
    pairs  = _pairs(readings)
    target = _positive(target, "target")

    step = (pairs[15] - pairs[0]) / 15
    if step <= 0.0:
        raise TrimError(f"mean DAC step {step:.3e} A is not positive")

    # Distances are compared as exact fractions so that a tie never hinges on
    # rounding in the subtraction; a tie goes to the higher reading.
    exact = Fraction(target)
    code  = min(CODES, key=lambda c: (abs(Fraction(pairs[c]) - exact), -pairs[c], -c))

    reading = pairs[code]
    outside = code in (0, 15) and abs(reading - target) > step / 2
    return TrimResult(code, reading, (reading - target) / target, step, outside)


# ------------------------------------------------------------------------------
# Tester file
# ------------------------------------------------------------------------------

def read_readings(path):
    """Read (code, current) pairs from a CSV file headed code,current_a."""
    try:
        with open(path, newline="", encoding="utf-8-sig") as handle:
            rows = [row for row in csv.reader(handle) if row]
    except (OSError, UnicodeDecodeError, csv.Error) as exc:
        raise TrimError(f"{path}: {exc}") from None

    if not rows or [field.strip() for field in rows[0]] != HEADER:
        raise TrimError(f"{path}: header is not {','.join(HEADER)}")

    pairs = []
    for number, row in enumerate(rows[1:], start=1):
        if len(row) != 2:
            raise TrimError(f"{path} data row {number}: expected 2 fields, got {len(row)}")
        try:
            pairs.append((int(row[0]), float(row[1])))
        except ValueError:
            raise TrimError(f"{path} data row {number}: {','.join(row)!r} is not a code and a current") from None
    return pairs


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    try:
        if len(args) != 2:
            raise TrimError("usage: python3 -m vartwa.trim FILE.csv TARGET_A")
        result = pick_code(read_readings(args[0]), args[1])
    except TrimError as exc:
        print(f"trim: {exc}", file=sys.stderr)
        return EXIT_INPUT

    print(f"trim_code = {result.code}")
    print(f"trim_residual = {result.residual:.6g}")
    print(f"trim_out_of_range = {int(result.out_of_range)}")
    if result.out_of_range:
        print(f"trim: code {result.code} lies more than half a step ({result.step / 2:.4g} A) from the target; "
              f"the part cannot be trimmed to it", file=sys.stderr)
        return EXIT_OUT_OF_RANGE
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

COLUMNS = 12
BITS = 10
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


class ResultError(Exception):
    pass


def read_values(text):
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                values[match[1].lower()] = math.nan
    return values


def value(values, name):
    if name not in values:
        raise ResultError(f"{name} is missing from the run")
    if not math.isfinite(values[name]):
        raise ResultError(f"{name} is not a number")
    return values[name]


def logic_level(volts, vdd):
    """A bit must sit within 20 % of a rail; anything between is an unresolved output."""
    if volts > 0.8 * vdd:
        return 1
    if volts < 0.2 * vdd:
        return 0
    raise ResultError(f"a logic level of {volts} V is neither low nor high at vdd = {vdd} V")


def ideal_code(volts, vrefl, vrefh):
    """Code k covers VREFL + (k + 32) LSB to VREFL + (k + 33) LSB, clipped to 0 and 1023."""
    level = (volts - vrefl) * 1088 / (vrefh - vrefl)
    return min(max(math.floor(level + 1e-9) - 32, 0), 1023)


def decode(values, vdd, vrefl, vrefh):
    if logic_level(value(values, "read_valid"), vdd) != 1:
        raise ResultError("the row's codes were never marked valid")
    figures = {}
    for column in range(COLUMNS):
        code = sum(logic_level(value(values, f"read_code{column}_{bit}"), vdd) << bit for bit in range(BITS))
        over = logic_level(value(values, f"read_over{column}"), vdd)
        ideal = ideal_code(value(values, f"input{column}"), vrefl, vrefh)
        figures[f"code{column}"] = code
        figures[f"ideal{column}"] = ideal
        figures[f"over{column}"] = over
        figures[f"error{column}_lsb"] = abs(code - ideal)
    figures["code_error_lsb"] = max(figures[f"error{column}_lsb"] for column in range(COLUMNS))
    return figures


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = Path(arguments[0]) if arguments else folder / "run.log"
    if not log.is_file():
        raise ResultError(f"{log} does not exist")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    vrefl = float(os.environ.get("SIGNOFF_VREFL", "0.375"))
    vrefh = float(os.environ.get("SIGNOFF_VREFH", "1.225"))
    for name, number in decode(read_values(log.read_text()), vdd, vrefl, vrefh).items():
        print(f"{name} = {number}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ResultError as error:
        print(f"channel_codes: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
import os
import sys
from pathlib import Path

# Least VDS less VDSAT over the conducting transistors that ngspice's "show m : id vds vdsat"
# printed into run.log, for instances whose path starts with one of the given prefixes.
# Extracted devices are numbered afresh and may have drain and source swapped, so VDS is
# taken by magnitude; BSIM4 reports VDSAT in the device's own mode. Dummies and the idle
# clamp diodes carry no current and are left out by the current floor.
FLOOR = 0.1e-6


def least_margin(text, prefixes):
    """(margin in V, device) of the least saturation margin over every printed block."""
    worst, where = None, None
    block = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] in ("device", "id", "vds", "vdsat"):
            block[fields[0]] = fields[1:]
        if fields[0] == "vdsat" and "device" in block:
            for index, name in enumerate(block["device"]):
                if not any(name.startswith(prefix) for prefix in prefixes):
                    continue
                current = abs(float(block["id"][index]))
                if current < FLOOR:
                    continue
                margin = abs(float(block["vds"][index])) - float(block["vdsat"][index])
                if worst is None or margin < worst:
                    worst, where = margin, name
            block = {}
    if worst is None:
        raise ValueError("no conducting transistor found in run.log")
    return worst, where


def main(arguments):
    prefixes = arguments or ["m."]
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    worst, where = least_margin(log.read_text(), prefixes)
    print(f"least saturation margin at {where}")
    print(f"saturation_margin_mv = {1000 * worst:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError, IndexError) as error:
        print(f"saturation: {error}", file=sys.stderr)
        sys.exit(1)

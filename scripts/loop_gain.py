#!/usr/bin/env python3
"""Loop gain of the ramp buffers with the loop broken at the gate of the feedback input device.

A buffer's feedback runs inside its cell, from out to the gate of the input-pair device on that
side, so its deck cannot break the loop. This command bench copies each buffer of the netlist
that signoff supplies (extracted where drawn) as CELL_open, with that gate moved to a port of its
own, fb. The deck joins out to fb through a voltage source and injects a current into out, and
combines the two runs as Middlebrook's double injection:

    Tv = -v(out) / v(fb)                 with the series source at 1 and the current at 0
    Ti = -i_drive / i_gate               with the series source at 0 and 1 A into out
    T  = (Tv Ti - 1) / (Tv + Ti + 2)

where i_gate flows from out through the source to the gate and i_drive = i_gate - 1 comes from
the output stage. The result is the loop gain with the loading of both sides of the break in it.
The wiring capacitance that extraction puts on out stays on out, since a net's capacitance is
lumped.

The deck writes, for each level L of its sweep, voltL with v(out0) v(fb0) v(out1) v(fb1)
... and currL with i(vt0) i(vt1) ..., where vtK runs from fbK (+) to outK (-).
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402
import saturation  # noqa: E402

ROOT = model_params.ROOT
FEEDBACK_PORT = "fb"
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)


class LoopError(Exception):
    pass


# OPENING THE LOOP

def joined_lines(text):
    """Netlist lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit(text, cell):
    """(port list, body lines) of one subcircuit."""
    lines = joined_lines(text)
    for start, line in enumerate(lines):
        match = SUBCKT.match(line)
        if match and match[1].lower() == cell.lower():
            for end in range(start + 1, len(lines)):
                if ENDS.match(lines[end]):
                    return match[2].split(), lines[start + 1:end]
            raise LoopError(f"{cell} has no .ends")
    raise LoopError(f"the netlist has no subcircuit {cell}")


def transistor(line):
    """(gate, model, total width in um) of a kit MOS instance, or None."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "xX" or not MOS_MODEL.match(fields[5]):
        return None
    values = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
    try:
        width = float(values["w"]) * float(values.get("m", "1"))
    except (KeyError, ValueError):
        raise LoopError(f"no width in: {line.strip()}")
    return fields[2].lower(), fields[5].lower(), width


def open_loop(text, cell):
    """CELL_open: CELL with the gates that out drives moved to the port fb. They must be the
    input pair's other side, of the same device type and total width as those that in drives."""
    ports, body = subcircuit(text, cell)
    lowered = [port.lower() for port in ports]
    if "in" not in lowered or "out" not in lowered:
        raise LoopError(f"{cell} has no in and out ports")
    if any(FEEDBACK_PORT in (field.lower() for field in line.split()) for line in body):
        raise LoopError(f"{cell} already has a net {FEEDBACK_PORT}")
    feedback, inputs, lines = [], [], []
    for line in body:
        device = transistor(line)
        if device and device[0] == "out":
            feedback.append(device)
            fields = line.split()
            fields[2] = FEEDBACK_PORT
            line = " ".join(fields)
        elif device and device[0] == "in":
            inputs.append(device)
        lines.append(line)
    if not feedback:
        raise LoopError(f"no transistor of {cell} has its gate on out")
    models = {model for _, model, _ in feedback + inputs}
    if not inputs or len(models) != 1:
        raise LoopError(f"{cell}: the gates on out and on in are not one device type ({', '.join(sorted(models))})")
    out_width = sum(width for _, _, width in feedback)
    in_width = sum(width for _, _, width in inputs)
    if abs(out_width - in_width) > 1e-3 * in_width:
        raise LoopError(f"{cell}: {out_width:g} um of gate on out against {in_width:g} um on in")
    header = f".subckt {cell}_open {' '.join(ports)} {FEEDBACK_PORT}"
    note = (f"* {cell} with the gates of {len(feedback)} transistor(s), {out_width:g} um, moved "
            f"from out to {FEEDBACK_PORT}; written by scripts/loop_gain.py")
    return "\n".join([note, header] + lines + [f".ends {cell}_open"]) + "\n"


# READING THE LOOP

def read_complex(path, columns):
    """wrdata output of complex vectors: (frequency, [vector]), each vector written as the
    frequency, its real part and its imaginary part."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            fields = [float(field) for field in line.split()]
        except ValueError:
            raise LoopError(f"{path} line {number} is not numbers")
        if len(fields) != 3 * columns:
            raise LoopError(f"{path} line {number} has {len(fields)} fields, not {3 * columns}")
        rows.append(fields)
    if len(rows) < 2:
        raise LoopError(f"{path} holds fewer than two frequencies")
    data = np.array(rows)
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or np.any(data[:, 3::3] != data[:, 0:1]):
        raise LoopError(f"{path}: the frequencies do not rise, or differ between vectors")
    return frequency, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]


def injection_ratios(v_out, v_fb, i_vt):
    """Tv and Ti. v_out and v_fb come from the voltage run, i_vt (the current from fb through the
    source to out) from the current run with 1 A into out."""
    i_gate = -i_vt
    return -v_out / v_fb, -(i_gate - 1.0) / i_gate


def double_injection(v_out, v_fb, i_vt):
    """Middlebrook's combination of the two runs into the loop gain T."""
    tv, ti = injection_ratios(v_out, v_fb, i_vt)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def margins(frequency, loop):
    """DC gain in dB at the lowest frequency, and the unity-gain frequency and phase margin at
    each crossing of 0 dB, from the loop gain T (negative feedback: T near +|T| at low
    frequency). Between points the magnitude in dB and the phase are linear in log frequency."""
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 45:
        raise LoopError(f"the loop is not negative feedback at {frequency[0]:g} Hz "
                        f"(phase {phase[0]:.1f} deg)")
    if magnitude[0] <= 0:
        raise LoopError(f"the loop gain is under 0 dB at {frequency[0]:g} Hz")
    crossings = []
    for k in range(len(frequency) - 1):
        if (magnitude[k] >= 0) != (magnitude[k + 1] >= 0):
            part = magnitude[k] / (magnitude[k] - magnitude[k + 1])
            logf = math.log10(frequency[k]) + part * (math.log10(frequency[k + 1]) - math.log10(frequency[k]))
            crossings.append((10 ** logf, 180 + phase[k] + part * (phase[k + 1] - phase[k])))
    if not crossings:
        raise LoopError(f"the loop gain does not reach 0 dB below {frequency[-1]:g} Hz")
    return magnitude[0], crossings


def loop_figures(folder, loops, levels):
    """{(loop, level): (DC gain in dB, unity-gain frequency in Hz, phase margin in deg)}; with
    more than one crossing, the least margin and the highest frequency."""
    figures = {}
    for level in range(levels):
        frequency, voltages = read_complex(Path(folder) / f"volt{level}", 2 * loops)
        current_frequency, currents = read_complex(Path(folder) / f"curr{level}", loops)
        if not np.array_equal(frequency, current_frequency):
            raise LoopError(f"level {level}: the two runs have different frequencies")
        for k in range(loops):
            loop = double_injection(voltages[2 * k], voltages[2 * k + 1], currents[k])
            gain, crossings = margins(frequency, loop)
            figures[(k, level)] = (gain, max(f for f, _ in crossings), min(pm for _, pm in crossings))
    return figures


# RUNNING

def run_deck(template, folder, header, netlist, cells):
    """Writes the opened netlist and the deck into folder and runs it; ngspice's output goes to
    run.log, where scripts/saturation.py reads it."""
    text = Path(netlist).read_text()
    opened = Path(folder) / "loop.spice"
    opened.write_text(text + "\n" + "".join(open_loop(text, cell) for cell in cells))
    deck = Path(folder) / "loop.sp"
    deck.write_text(model_params.write_deck(Path(template).read_text(), header, netlist)
                    .replace("$LOOP_NETLIST", str(opened)))
    model_params.run_ngspice(deck, model_params.spice_environment(folder), Path(folder) / "run.log")


def main(arguments):
    parser = argparse.ArgumentParser(description="loop gain with the loop broken at the feedback gate")
    parser.add_argument("deck")
    parser.add_argument("--cells", nargs="+", required=True, help="buffer cells to open")
    parser.add_argument("--loops", type=int, required=True)
    parser.add_argument("--levels", type=int, required=True)
    parser.add_argument("--saturation", nargs="+", required=True, help="device prefixes")
    options = parser.parse_args(arguments)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise LoopError(f"{name} is not set; the bench runs under signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    run_deck(ROOT / options.deck, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
             options.cells)

    figures = loop_figures(folder, options.loops, options.levels)
    for (k, level), (gain, ugf, pm) in sorted(figures.items()):
        print(f"# buffer {k} level {level}: {pm:.2f} deg at {ugf / 1e6:.3f} MHz, {gain:.2f} dB")
    print(f"phase_margin_deg = {min(pm for _, _, pm in figures.values()):.4f}")
    print(f"loop_gain_db = {min(gain for gain, _, _ in figures.values()):.4f}")
    print(f"ugf_mhz = {min(ugf for _, ugf, _ in figures.values()) / 1e6:.4f}")
    print(f"ugf_max_mhz = {max(ugf for _, ugf, _ in figures.values()) / 1e6:.4f}")
    # the least saturation margin, from the operating points in run.log
    saturation.main(options.saturation)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (LoopError, model_params.BlockError, OSError, ValueError, IndexError) as problem:
        print(f"loop_gain: {problem}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "blocks"
ORDER = ["ladder", "settle", "noise", "column", "sampling"]
# The noise deck reads one line of each buffer cell, and the other line of that cell takes its
# figure (see noise.sp).
NOISE_LINE = {0: 0, 1: 0, 2: 2, 3: 2}
RAMPS = 4
LEVELS = 320
VALUE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*(\S+)\s*$")
NODE = re.compile(r"^\s*v\(([\w.]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)
SECTION = re.compile(r"^\s*section\s+(\w+)\s*$")
PARAMETER = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)", re.IGNORECASE | re.MULTILINE)

# Sequence of the settling deck in ns: the return edge, the step to n = 0, and for each measured
# segment change m the edges to n = 32 m (bottom bus) and 32 m + 1 (top bus), each level held
# SEGMENT_HOLD.
RETURN_EDGE = 10.0
START_EDGE = 360.0
START_END = 510.0
BOTTOM_EDGES = {1: 610.0, 5: 910.0, 9: 1210.0}
TOP_EDGES = {m: edge + 100.0 for m, edge in BOTTOM_EDGES.items()}
SEGMENT_HOLD = 100.0
SETTLE_STOP = 1410.0
SEGMENT_TERMS = ("start", "bottom", "top")

# Comparator delay edges of the column deck, in ns
DELAY_EDGES = [500, 750, 1000, 1250, 1500, 1750, 2000]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BlockError(Exception):
    pass


# READING

def header_parameters(text):
    """vdd, vrefl, vrefh and tclk from the .param lines of a run's header."""
    found = {}
    for line in text.splitlines():
        match = PARAMETER.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise BlockError(f"header parameter {match[1]} is not a number: {match[2]}")
    missing = [name for name in ("vdd", "vrefl", "vrefh", "tclk") if name not in found]
    if missing:
        raise BlockError("the header sets no " + ", ".join(missing))
    return found


def read_values(text):
    """Every 'name = number' line of an ngspice log; a name printed twice must agree."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        try:
            number = float(match[2])
        except ValueError:
            continue
        values[match[1].lower()] = number
    return values


def read_sections(text):
    """Node voltages printed as 'v(node) = number', by the 'section NAME' line above them."""
    sections = {}
    current = None
    for line in text.splitlines():
        match = SECTION.match(line)
        if match:
            current = sections.setdefault(match[1], {})
            continue
        match = NODE.match(line)
        if match:
            if current is None:
                raise BlockError(f"v({match[1]}) is printed outside a section")
            try:
                current[match[1].lower()] = float(match[2])
            except ValueError:
                raise BlockError(f"v({match[1]}) is not a number: {match[2]}")
    return sections


def ladder_values(sections):
    """level_i_n and cal_j_m from the ladder deck: coarse taps and dividers in 'taps', node f(k) of
    each ladder in 'segmentJ' for n = 32 J + k."""
    def section(name):
        if name not in sections:
            raise BlockError(f"the ladder deck printed no section {name}")
        return sections[name]

    def node(nodes, name, where):
        if name not in nodes:
            raise BlockError(f"the ladder deck printed no v({name}) in {where}")
        return nodes[name]

    values = {}
    taps = section("taps")
    for ramp in range(RAMPS):
        for segment in range(10):
            tap = 8 * ramp + segment
            values[f"level_{ramp}_{32 * segment}"] = node(taps, "vrefl" if tap == 0 else f"t{tap}", "taps")
    for overlap in range(3):
        for step in range(8):
            values[f"cal_{overlap}_{step}"] = node(taps, f"xcal.d{overlap}_{step}", "taps")
    for segment in range(10):
        nodes = section(f"segment{segment}")
        for ramp in range(RAMPS):
            for k in range(1, 32):
                values[f"level_{ramp}_{32 * segment + k}"] = node(nodes, f"xfine{ramp}.f{k}", f"segment{segment}")
    return values


def failures(text):
    """Lines by which ngspice reports a failed analysis, measure or expression."""
    return [line.strip() for line in text.splitlines()
            if re.match(r"^\s*(error|fatal)\b", line, re.IGNORECASE)
            or "simulation interrupted" in line.lower()
            or "is not available or has zero length" in line]


def value(values, name):
    if name not in values:
        raise BlockError(f"{name} is missing")
    if not math.isfinite(values[name]):
        raise BlockError(f"{name} is not a number")
    return values[name]


def read_waves(text, columns):
    """wrdata output: a time and a value column for each vector, as (time, [values])."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * columns:
            raise BlockError(f"waveform line {number} has {len(fields)} fields, not {2 * columns}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise BlockError(f"waveform line {number} is not numeric")
        rows.append((numbers[0] * 1e9, numbers[1::2]))
    if len(rows) < 2:
        raise BlockError("the waveform has no data")
    for (before, _), (after, _) in zip(rows, rows[1:]):
        if after < before:
            raise BlockError("the waveform's time runs backwards")
    return rows


def sample(rows, column, when):
    """Linear interpolation of one column at time when (ns)."""
    if when < rows[0][0] or when > rows[-1][0]:
        raise BlockError(f"{when} ns lies outside the waveform")
    low, high = 0, len(rows) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if rows[middle][0] <= when:
            low = middle
        else:
            high = middle
    (t0, v0), (t1, v1) = rows[low], rows[high]
    if t1 == t0:
        return v1[column]
    return v0[column] + (v1[column] - v0[column]) * (when - t0) / (t1 - t0)


# FITTING

def fit_exponential(points):
    """Least-squares e0 and tau (ns) of e0*exp(-t/tau) over weighted points (t, error, weight).

    tau is searched on a logarithmic grid from 0.5 ns to 500 ns and refined around the best
    point; e0 follows in closed form for each tau.
    """
    if len(points) < 3:
        raise BlockError("too few points to fit an exponential")
    if any(weight <= 0 or not math.isfinite(error) for _, error, weight in points):
        raise BlockError("a fit point is not usable")

    def solve(tau):
        shape = [(weight, math.exp(-t / tau), error) for t, error, weight in points]
        norm = sum(weight * x * x for weight, x, _ in shape)
        if norm == 0:
            return math.inf, 0.0
        e0 = sum(weight * x * error for weight, x, error in shape) / norm
        residual = sum(weight * (error - e0 * x) ** 2 for weight, x, error in shape)
        return residual, e0

    grid = [0.5 * 10 ** (3 * k / 300) for k in range(301)]
    best = min(grid, key=lambda tau: solve(tau)[0])
    low, high = best / 10 ** 0.01, best * 10 ** 0.01
    for _ in range(60):
        third = (high - low) / 3
        if solve(low + third)[0] <= solve(high - third)[0]:
            high = high - third
        else:
            low = low + third
    tau = (low + high) / 2
    return solve(tau)[1], tau


def window(rows, column, edge, reference, start, stop, step=1.0):
    """Error points of one column against reference from edge + start to edge + stop."""
    points = []
    t = start
    while t <= stop + 1e-9:
        points.append((t, sample(rows, column, edge + t) - reference))
        t += step
    return points


def decaying(points, floor):
    """The leading points of a window until the error falls under floor or changes sign."""
    kept = []
    for t, error in points:
        if abs(error) < floor or (kept and (error > 0) != (kept[0][1] > 0)):
            break
        kept.append((t, error))
    return kept


def segment_fit(rows, line, events, tclk_ns):
    """One exponential over the events (edge, time of the settled reference), each read from
    half a clock to two clocks after its edge (and 5 ns before the next level), where the
    comparator is sampled."""
    points = []
    for edge, settled in events:
        reference = sample(rows, line, settled)
        points += [(t, e, 1.0) for t, e in
                   window(rows, line, edge, reference, tclk_ns / 2, min(2 * tclk_ns, SEGMENT_HOLD - 5))]
    return fit_exponential(points)


def settling(rows, tclk_ns, lsb):
    """return, start, bottom, top and the two buffer-offset ends of each ramp from the settling
    deck."""
    if rows[-1][0] < SETTLE_STOP - 1:
        raise BlockError(f"the settling run stopped at {rows[-1][0]:.0f} ns")
    figures = {}
    for ramp in range(RAMPS):
        line, fine = ramp, RAMPS + ramp

        # Return to park, read from the second to the fifth clock, where the decisions see it.
        # Only the tail that still decays above 0.01 LSB is fitted, because the ringing beneath
        # it sent the fit to absurd values; a line settled by the second clock gets no error.
        park = sample(rows, line, START_EDGE - 1)
        points = decaying(window(rows, line, RETURN_EDGE, park, 2 * tclk_ns, 5 * tclk_ns), 0.01 * lsb)
        if len(points) < 3:
            figures[f"return{ramp}"] = (0.0, tclk_ns)
        else:
            figures[f"return{ramp}"] = fit_exponential([(t, e, 1.0) for t, e in points])

        # Step to n = 0, then the two bus moves of each segment change, each against the level it
        # settles to before the next edge
        figures[f"start{ramp}"] = segment_fit(rows, line, [(START_EDGE, START_END - 1)], tclk_ns)
        for key, edges in (("bottom", BOTTOM_EDGES), ("top", TOP_EDGES)):
            events = [(edge, edge + SEGMENT_HOLD - 1) for edge in edges.values()]
            figures[f"{key}{ramp}"] = segment_fit(rows, line, events, tclk_ns)

        # Buffer offset: line minus buffer input at n = 319 (the run's operating point) and at
        # the end of the n = 0 hold
        high = rows[0][1][line] - rows[0][1][fine]
        low = sample(rows, line, START_END - 1) - sample(rows, fine, START_END - 1)
        figures[f"buffer_offset{ramp}"] = (low, high)
    return figures


# PARAMETER FILE

def parameters(values, waves, header):
    """The model's parameter file as text, from the block runs' values and settling waves."""
    vrefl, vrefh, tclk = header["vrefl"], header["vrefh"], header["tclk"]
    lsb = (vrefh - vrefl) / 1088
    lines = [f"vrefl {vrefl:.9g}", f"vrefh {vrefh:.9g}"]

    for ramp in range(RAMPS):
        levels = [value(values, f"level_{ramp}_{n}") for n in range(LEVELS)]
        lines.append(f"ladder {ramp} " + " ".join(f"{level:.9g}" for level in levels))

    settle = settling(waves, tclk * 1e9, lsb)
    for ramp in range(RAMPS):
        low, high = settle[f"buffer_offset{ramp}"]
        lines.append(f"buffer_offset {ramp} {low:.6g} {high:.6g}")
    for key in ("return",) + SEGMENT_TERMS:
        for ramp in range(RAMPS):
            e0, tau = settle[f"{key}{ramp}"]
            lines.append(f"{key} {ramp} {e0:.6g} {tau:.6g}")
    for ramp in range(RAMPS):
        lines.append(f"noise {ramp} {value(values, f'noise_{NOISE_LINE[ramp]}'):.6g}")

    lines.append(f"comparator_offset {value(values, 'comparator_offset'):.6g}")
    lines.append(f"comparator_noise {value(values, 'comparator_noise'):.6g}")
    pairs = []
    for edge in DELAY_EDGES:
        overdrive = value(values, f"overdrive_{edge}")
        delay = value(values, f"delay_{edge}")
        if overdrive <= 0 or delay <= 0:
            raise BlockError(f"the comparator delay at the {edge} ns edge is not positive")
        pairs.append((overdrive * 1e3, delay * 1e9))
    pairs.sort()
    lines.append(f"comparator_delay {len(pairs)} "
                 + " ".join(f"{overdrive:.6g} {delay:.6g}" for overdrive, delay in pairs))

    for overlap in range(3):
        steps = [value(values, f"cal_{overlap}_{step}") for step in range(8)]
        lines.append(f"cal_level {overlap} " + " ".join(f"{step:.9g}" for step in steps))

    residues = [value(values, f"residue_{case}") for case in range(1, 5)]
    lines.append(f"sampling_residue {max(residues, key=abs):.6g}")

    summary = summarise(values, settle, lsb)
    return "\n".join(["# block parameters, volts and ns"] + lines) + "\n", summary


def summarise(values, settle, lsb):
    """Figures in LSB for the log."""
    figures = {}
    for ramp in range(RAMPS):
        low, high = settle[f"buffer_offset{ramp}"]
        figures[f"buffer_offset{ramp}_lsb"] = (low / lsb, high / lsb)
        for key in ("return",) + SEGMENT_TERMS:
            e0, tau = settle[f"{key}{ramp}"]
            figures[f"{key}{ramp}"] = (e0 / lsb, tau)
        figures[f"noise{ramp}_lsb"] = value(values, f"noise_{NOISE_LINE[ramp]}") / lsb
    figures["comparator_offset_lsb"] = value(values, "comparator_offset") / lsb
    figures["comparator_noise_lsb"] = value(values, "comparator_noise") / lsb
    return figures


# RUNNING

def required_cells(deck_texts):
    """Subcircuits that the decks and the project netlists they include instantiate but do not
    define; the kit's own devices come with the header."""
    texts = list(deck_texts)
    for text in deck_texts:
        for path in INCLUDE.findall(text):
            texts.append((ROOT / path).read_text())
    used, defined = set(), set()
    for text in texts:
        defined.update(name.lower() for name in SUBCKT.findall(text))
        joined = re.sub(r"\n\+", " ", text)
        for line in joined.splitlines():
            fields = line.split()
            if fields and fields[0][0] in "xX":
                names = [field for field in fields[1:] if "=" not in field]
                if names:
                    used.add(names[-1].lower())
    return sorted(name for name in used - defined if not name.startswith("sky130_fd_pr__"))


def check_cells(deck_texts, netlist_text):
    defined = {name.lower() for name in SUBCKT.findall(netlist_text)}
    missing = [name for name in required_cells(deck_texts) if name not in defined]
    if missing:
        raise BlockError("the netlist lacks " + ", ".join(missing))


def write_deck(text, header, netlist):
    return (text.replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))
            .replace("$ROOT", str(ROOT)))


def spice_environment(folder):
    """The environment for ngspice: signoff's .spiceinit where it gives one, else the same lines
    written into folder."""
    environment = dict(os.environ)
    if not environment.get("SPICE_USERINIT_DIR"):
        init = Path(folder) / "spiceinit"
        init.mkdir(parents=True, exist_ok=True)
        (init / ".spiceinit").write_text(SPICEINIT)
        environment["SPICE_USERINIT_DIR"] = str(init)
    return environment


def run_ngspice(deck, environment, log):
    """Runs a deck in batch mode in its own folder, writes ngspice's output to log and returns it;
    a non-zero exit or any failure line is an error."""
    deck = Path(deck)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    Path(log).write_text(output)
    if result.returncode != 0:
        raise BlockError(f"ngspice exited with {result.returncode} on {deck.name}")
    errors = failures(output)
    if errors:
        raise BlockError(f"{deck.name}: " + errors[0])
    return output


def run_decks(header, netlist, folder, log=sys.stderr):
    """Writes each block deck into folder, runs it in ngspice and returns its values and the
    settling waveform."""
    folder.mkdir(parents=True, exist_ok=True)
    environment = spice_environment(folder)

    texts = {name: (DECKS / f"{name}.sp").read_text() for name in ORDER}
    check_cells(list(texts.values()), Path(netlist).read_text())

    values = {}
    for name in ORDER:
        deck = folder / f"{name}.sp"
        deck.write_text(write_deck(texts[name], header, netlist))
        start = time.monotonic()
        output = run_ngspice(deck, environment, folder / f"{name}.log")
        print(f"block deck {name}: {time.monotonic() - start:.1f} s", file=log)
        for key, number in read_values(output).items():
            values[key] = number
        if name == "ladder":
            values.update(ladder_values(read_sections(output)))
    data = folder / "settle.data"
    if not data.is_file():
        raise BlockError("the settling deck wrote no waveform")
    waves = read_waves(data.read_text(), 2 * RAMPS)
    return values, waves


def build(header, netlist, folder, output, log=sys.stderr):
    header_text = Path(header).read_text()
    values, waves = run_decks(header, netlist, Path(folder), log)
    text, summary = parameters(values, waves, header_parameters(header_text))
    Path(output).write_text(text)
    return summary


def main(arguments):
    parser = argparse.ArgumentParser(description="block parameters of the real-number model")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--out")
    options = parser.parse_args(arguments)
    for name in ("header", "netlist", "dir"):
        if not getattr(options, name):
            raise BlockError(f"no {name}: give --{name} or run under signoff")
    folder = Path(options.dir) / "blocks"
    output = Path(options.out) if options.out else Path(options.dir) / "model.params"
    summary = build(options.header, options.netlist, folder, output)
    for name, figure in summary.items():
        print(f"# {name}: {figure}")
    print(f"# parameters in {output}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BlockError, OSError) as problem:
        print(f"model_params: {problem}", file=sys.stderr)
        sys.exit(1)

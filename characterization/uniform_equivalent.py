#!/usr/bin/env python3
"""Uniform equivalent of the input pair's composite"""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "characterization" / "uniform_equivalent.sp"
RESULTS = ROOT / "characterization" / "uniform_equivalent.txt"
BUILD = ROOT / "build" / "uniform_equivalent"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CONFIG = "signoff/bblpf.toml"
BENCH = "ota_loop"
CORNER = "tt"
BENCH_BUILD = BUILD / "signoff"

# composite units as in cells/ota.spice: width (um), length (um), fingers
SOURCE_UNIT = (132.0, 0.15, 15)
DRAIN_UNIT = (1584.0, 0.15, 180)

# search grid, lengths and widths in um
FINGER_WIDTH = 10.0
REFERENCE_FINGERS = 10
SLICE_FINGERS = 100
QUOTED_LENGTH = 10.0  # the long NMOS whose threshold the kit's process specification quotes
LENGTHS = tuple(sorted({float(f"{length:.4g}") for length in np.geomspace(0.13, 200.0, 40)} | {QUOTED_LENGTH}))
REFINE_POINTS = 9
GATE_TOP = 1.2

# criteria
TOLERANCE = 0.02
HEADROOM_FACTOR = 2.0
OTA_HEADROOM = 0.2
OUTPUT_LOW = 0.675
TAIL_WINDOW = (0.54e-3, 2.96e-3)  # the benches' own window over the corners
GATE_AGREEMENT = 0.01
RUN_TIMEOUT = 600

ROW_FIELDS = ("part", "vgs", "ids", "vx", "gm", "cgg", "gds", "gmu", "cggu")
OPERATING_FIELDS = ("op_tail", "op_gate", "op_outp", "op_outn", "op_itail")

# ngspice keeps running after these, so a run that prints one is void
FAILURE_MARKERS = ("error", "failed", "aborted", "singular", "no such", "not available",
                   "timestep too small", "no convergence", "cannot", "unknown")

OPERATING_CONTROL = """.control
set num_threads=1
op
let op_tail = v(xota.tail)
let op_gate = v(ota_inp)
let op_outp = v(ota_outp)
let op_outn = v(ota_outn)
let op_itail = i(vtail)
echo "op_tail = $&op_tail"
echo "op_gate = $&op_gate"
echo "op_outp = $&op_outp"
echo "op_outn = $&op_outn"
echo "op_itail = $&op_itail"
.endc
.end
"""


class UniformError(RuntimeError):
    pass


@dataclass
class OperatingPoint:
    source: float
    gate: float
    drain: float
    current: float
    extracted: bool


@dataclass
class Curve:
    """One length's slice sweep as densities: current per width (A/m) and gm, gds per current."""
    length: float
    density: np.ndarray
    gm_per_current: np.ndarray
    gds_per_current: np.ndarray
    vgs: np.ndarray


@dataclass
class Candidate:
    length: float
    width: float
    current: float
    vgs: float


@dataclass
class Figures:
    name: str
    width: str
    length: str
    fingers: str
    current: float
    vgs: float
    gm: float
    gds: float
    cgg: float
    area: float
    headroom: float

    @property
    def gain(self):
        return self.gm / self.gds

    @property
    def ft(self):
        return self.gm / (2 * math.pi * self.cgg)


def check_log(text):
    for line in text.splitlines():
        lowered = line.lower()
        if any(marker in lowered for marker in FAILURE_MARKERS):
            raise UniformError(f"simulator reported: {line.strip()}")


def parse_number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise UniformError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise UniformError(f"{name} is not finite: {text!r}")
    return value


def parse_named(text, names):
    """The value printed as 'name = number' under each name, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match[1] in names:
            if match[1] in found:
                raise UniformError(f"{match[1]} printed twice")
            found[match[1]] = parse_number(match[2], match[1])
    missing = [name for name in names if name not in found]
    if missing:
        raise UniformError(f"the run printed no {', '.join(missing)}")
    return found


def parse_rows(text, parts):
    """The measured row of each part, as {part: {field: value}}."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        row = {}
        for item in line.split()[1:]:
            key, separator, value = item.partition("=")
            if not separator or key not in ROW_FIELDS or key in row:
                raise UniformError(f"garbled row: {line}")
            row[key] = value if key == "part" else parse_number(value, key)
        missing = [key for key in ROW_FIELDS if key not in row]
        if missing:
            raise UniformError(f"row lacks {', '.join(missing)}: {line}")
        if row["part"] in rows:
            raise UniformError(f"two rows for part {row['part']}")
        rows[row["part"]] = row
    if sorted(rows) != sorted(parts):
        raise UniformError(f"expected rows for {', '.join(parts)}, found {', '.join(rows) or 'none'}")
    return rows


def read_table(path, columns):
    """The numeric rows of a wrdata file, header and blank lines skipped."""
    if not path.exists():
        raise UniformError(f"{path} was not written")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not re.match(r"^[-+0-9.]", words[0]):
            continue
        if len(words) != columns:
            raise UniformError(f"{path.name}: {len(words)} columns, expected {columns}: {line}")
        rows.append([parse_number(word, path.name) for word in words])
    if not rows:
        raise UniformError(f"{path} holds no data")
    return np.array(rows)


def interpolate(x, y, target):
    """(x, index, fraction) where the sampled y first crosses target, linear between samples, or None."""
    for index in range(len(y) - 1):
        low, high = y[index], y[index + 1]
        if (low - target) * (high - target) <= 0 and low != high:
            fraction = (target - low) / (high - low)
            return x[index] + fraction * (x[index + 1] - x[index]), index, fraction
    return None


def headroom(vds, ids, vds_operating, gds_operating, factor=HEADROOM_FACTOR):
    """Least V_DS, scanning down from the operating point, at which gds is still within factor times its value there."""
    order = np.argsort(vds)
    vds, ids = np.asarray(vds)[order], np.asarray(ids)[order]
    if len(vds) < 5 or vds[0] > 0.01 or vds[-1] < vds_operating:
        raise UniformError("the output characteristic does not span 0 V to the operating point")
    gds = np.gradient(ids, vds)

    # check the sweep against the AC figure
    at_operating = np.interp(vds_operating, vds, gds)
    if abs(at_operating / gds_operating - 1) > 0.05:
        raise UniformError(f"gds from the sweep ({at_operating:.4g} S) and from AC ({gds_operating:.4g} S) disagree")

    limit = factor * gds_operating
    start = int(np.searchsorted(vds, vds_operating, side="right")) - 1
    for index in range(start, 0, -1):
        if gds[index - 1] > limit:
            fraction = (limit - gds[index - 1]) / (gds[index] - gds[index - 1])
            return vds[index - 1] + fraction * (vds[index] - vds[index - 1])
    raise UniformError(f"gds never exceeds {factor:g} times its operating value below {vds_operating:.3f} V")


def significant(value):
    """value to the six digits that the job file and ngspice's variables keep"""
    return float(f"{value:.6g}")


def curves_from_grid(table, reference_width):
    """Density curves by length from the grid file (columns: scale, L, V_GS, I, gm, gds), widths in m."""
    curves = {}
    for length in np.unique(table[:, 1]):
        rows = table[table[:, 1] == length]
        current = rows[:, 3]
        keep = current > 1e-15
        density = current[keep] / reference_width
        if len(density) < 10 or np.any(np.diff(density) <= 0):
            raise UniformError(f"the sweep at L = {length * 1e6:.4g} um is not monotonic")
        curves[significant(length * 1e6)] = Curve(
            length=significant(length * 1e6), density=density, gm_per_current=rows[keep, 4] / current[keep],
            gds_per_current=rows[keep, 5] / current[keep], vgs=rows[keep, 2])
    return curves


def at_gm_per_current(curve, target):
    """(density, gds per current, V_GS) where gm/I falls to target, or None beyond the sweep."""
    found = interpolate(np.log(curve.density), curve.gm_per_current, target)
    if found is None:
        return None
    log_density, index, fraction = found
    gds_per_current = math.exp(np.log(curve.gds_per_current[index]) + fraction * (
        np.log(curve.gds_per_current[index + 1]) - np.log(curve.gds_per_current[index])))
    vgs = curve.vgs[index] + fraction * (curve.vgs[index + 1] - curve.vgs[index])
    return math.exp(log_density), gds_per_current, vgs


def same_current_search(curves, current, gm, gds, least_width=FINGER_WIDTH):
    """Equal gm at the given current at each length, and the length where gds is equal too.

    Returns (match, per_length): match is a Candidate or None where no length reaches the gds, and
    per_length lists (length, width, gds) for every length whose sweep reaches the gm."""
    per_length = []
    for length in sorted(curves):
        point = at_gm_per_current(curves[length], gm / current)
        if point is None:
            continue
        density, gds_per_current, vgs = point
        width = current / density * 1e6
        if width >= least_width:
            per_length.append((length, width, gds_per_current * current, vgs))
    if not per_length:
        raise UniformError("no length reaches the composite's gm at its current")

    for (length_a, width_a, gds_a, vgs_a), (length_b, width_b, gds_b, vgs_b) in zip(per_length, per_length[1:]):
        if (gds_a - gds) * (gds_b - gds) > 0:
            continue
        fraction = math.log(gds / gds_a) / math.log(gds_b / gds_a)
        length = math.exp(math.log(length_a) + fraction * math.log(length_b / length_a))
        width = math.exp(math.log(width_a) + fraction * math.log(width_b / width_a))
        return Candidate(length, width, current, vgs_a + fraction * (vgs_b - vgs_a)), per_length
    return None, per_length


def best_same_current(per_length, current, longest):
    """The device of least gds (highest gm/gds) at equal gm and current, no longer than longest."""
    choices = [entry for entry in per_length if entry[0] <= longest * (1 + 1e-9)]
    if not choices:
        raise UniformError(f"no length up to {longest:g} um reaches the composite's gm")
    length, width, _, vgs = min(choices, key=lambda entry: entry[2])
    return Candidate(length, width, current, vgs)


def any_current_search(curves, gm, gds, least_width=FINGER_WIDTH):
    """Every (length, density) where gm/gds equals the composite's, sized for its gm: Candidates."""
    target = gm / gds
    matches = []
    for length in sorted(curves):
        curve = curves[length]
        gain = curve.gm_per_current / curve.gds_per_current
        for index in range(len(gain) - 1):
            low, high = gain[index], gain[index + 1]
            if (low - target) * (high - target) > 0 or low == high:
                continue
            fraction = (target - low) / (high - low)
            gm_per_current = curve.gm_per_current[index] + fraction * (
                curve.gm_per_current[index + 1] - curve.gm_per_current[index])
            density = math.exp(np.log(curve.density[index]) + fraction * (
                np.log(curve.density[index + 1]) - np.log(curve.density[index])))
            current = gm / gm_per_current
            width = current / density * 1e6
            if width >= least_width:
                vgs = curve.vgs[index] + fraction * (curve.vgs[index + 1] - curve.vgs[index])
                matches.append(Candidate(length, width, current, vgs))
    return matches


def least_area(matches):
    if not matches:
        return None
    return min(matches, key=lambda match: match.width * match.length)


def neighbours(lengths, length):
    """The grid lengths either side of length."""
    lengths = sorted(lengths)
    below = max((value for value in lengths if value < length), default=lengths[0])
    above = min((value for value in lengths if value > length), default=lengths[-1])
    return below, above


def run_ngspice(folder, deck, environment, job=None):
    folder.mkdir(parents=True, exist_ok=True)
    if job is not None:
        (folder / "job.inc").write_text(job)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise UniformError(f"{deck.name} ran over {RUN_TIMEOUT} s in {folder}") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise UniformError(f"ngspice exited with {result.returncode} in {folder}")
    check_log(result.stdout + result.stderr)
    return result.stdout


def deck_folder(name):
    folder = BUILD / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    shutil.copy(DECK, folder / DECK.name)
    return folder


def job_text(task, vsource, vdrain, current=1e-3, length=1.0, finger_width=FINGER_WIDTH,
             fingers=REFERENCE_FINGERS, parts=("c",), lengths=(1.0,)):
    return "\n".join([
        "* job for uniform_equivalent.sp",
        f".param vsource={vsource:.6g} vdrain={vdrain:.6g} idq={current:.6g} vgtop={GATE_TOP}",
        f".param leq={length:.6g}u wfinger={finger_width:.6g}u fingers={fingers}",
        ".control",
        f"set task = {task}",
        f"set parts = ( {' '.join(parts)} )",
        f"set lengths = ( {' '.join(f'{value:.6g}u' for value in lengths)} )",
        ".endc", ""])


def kit_environment():
    return dict(os.environ, PDK="ihp-sg13g2")


def bench_operating_point():
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "-j", "1", "--out",
               str(BENCH_BUILD.relative_to(ROOT))]
    print(f"running {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=RUN_TIMEOUT)
    if result.returncode != 0 or "tail_ma=" not in result.stdout:
        sys.stderr.write(result.stdout + result.stderr)
        raise UniformError(f"signoff sim {BENCH} failed at {CORNER} (exit {result.returncode})")

    # rerun the deck that signoff wrote, with an operating point in place of its control section
    written = BENCH_BUILD / "spec" / BENCH / CORNER
    folder = BUILD / "bench"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(written / "cells.spice", folder / "cells.spice")
    deck = (written / "run.sp").read_text()
    if deck.count(".control") != 1:
        raise UniformError(f"{written / 'run.sp'} does not hold one control section")
    (folder / "run.sp").write_text(deck[:deck.index(".control")] + OPERATING_CONTROL)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(BENCH_BUILD / "spice"))
    print(f"reading the pair's operating point in {folder.relative_to(ROOT)}", flush=True)
    values = parse_named(run_ngspice(folder, folder / "run.sp", environment), OPERATING_FIELDS)

    if not TAIL_WINDOW[0] <= values["op_itail"] <= TAIL_WINDOW[1]:
        raise UniformError(f"tail current {values['op_itail'] * 1e3:.3f} mA is outside its window")
    extracted = "extracted" in (written / "cells.spice").read_text().split(".subckt ota", 1)[0]
    return OperatingPoint(source=values["op_tail"], gate=values["op_gate"],
                          drain=(values["op_outp"] + values["op_outn"]) / 2,
                          current=values["op_itail"] / 2, extracted=extracted)


def measure(name, part, point, current, length=1.0, finger_width=FINGER_WIDTH, fingers=REFERENCE_FINGERS):
    """Run the deck's measure task on one part and return its row and output characteristic."""
    folder = deck_folder(name)
    job = job_text("measure", point.source, point.drain, current, length, finger_width, fingers, (part,))
    output = run_ngspice(folder, folder / DECK.name, kit_environment(), job)
    row = parse_rows(output, (part,))[part]
    if abs(row["ids"] / current - 1) > 1e-3:
        raise UniformError(f"{name}: drain current {row['ids']:.4g} A, target {current:.4g} A")
    characteristic = read_table(folder / f"output_{part}.txt", 3)
    return row, characteristic


def composite_figures(point):
    print(f"measuring the composite at {point.current * 1e3:.3f} mA", flush=True)
    row, characteristic = measure("composite", "c", point, point.current)
    vds = point.drain - point.source
    gate = point.source + row["vgs"]
    if abs(gate - point.gate) > GATE_AGREEMENT:
        raise UniformError(f"the composite needs {gate:.4f} V of gate for the bench's current, "
                           f"the bench has {point.gate:.4f} V")
    needed = headroom(characteristic[:, 1], characteristic[:, 2], vds, row["gds"])
    area = sum(width * length for width, length, _ in (SOURCE_UNIT, DRAIN_UNIT))
    figures = Figures(
        name="composite", width=f"{SOURCE_UNIT[0]:g}+{DRAIN_UNIT[0]:g}",
        length=f"{SOURCE_UNIT[1]:g}+{DRAIN_UNIT[1]:g}", fingers=f"{SOURCE_UNIT[2]}+{DRAIN_UNIT[2]}",
        current=row["ids"], vgs=row["vgs"], gm=row["gm"], gds=row["gds"], cgg=row["cgg"], area=area,
        headroom=needed)
    unit_ft = row["gmu"] / (2 * math.pi * row["cggu"])
    return figures, gate, unit_ft


def uniform_figures(name, candidate, point):
    """Measure a uniform device on a slice of at most SLICE_FINGERS fingers and scale it up."""
    fingers = math.ceil(candidate.width / FINGER_WIDTH - 1e-9)
    finger_width = candidate.width / fingers
    simulated = min(fingers, SLICE_FINGERS)
    scale = fingers / simulated
    row, characteristic = measure(name, "u", point, candidate.current / scale, candidate.length,
                                  finger_width, simulated)
    vds = point.drain - point.source
    needed = headroom(characteristic[:, 1], characteristic[:, 2], vds, row["gds"])
    return Figures(
        name=name, width=f"{candidate.width:.5g}", length=f"{candidate.length:.4g}", fingers=str(fingers),
        current=row["ids"] * scale, vgs=row["vgs"], gm=row["gm"] * scale, gds=row["gds"] * scale,
        cgg=row["cgg"] * scale, area=candidate.width * candidate.length, headroom=needed)


def check_slice_scaling(point):
    """Compare a 300-finger device with a 30-finger slice scaled by ten."""
    print("checking that a slice scales with its finger count", flush=True)
    whole, _ = measure("scaling_whole", "u", point, 3e-3, 1.0, FINGER_WIDTH, 300)
    part, _ = measure("scaling_slice", "u", point, 0.3e-3, 1.0, FINGER_WIDTH, 30)
    # allow Cgg a little more, since the model adds a small per-device term to it
    for key, allowed in (("vgs", 1e-3), ("gm", 1e-3), ("gds", 1e-3), ("cgg", 1e-2)):
        ratio = whole[key] / part[key] if key == "vgs" else whole[key] / (10 * part[key])
        if abs(ratio - 1) > allowed:
            raise UniformError(f"a 30-finger slice does not scale to 300 fingers in {key} ({ratio:.5f})")


def grid(name, point, lengths):
    lengths = tuple(significant(length) for length in lengths)
    folder = deck_folder(name)
    job = job_text("grid", point.source, point.drain, lengths=lengths)
    run_ngspice(folder, folder / DECK.name, kit_environment(), job)
    table = read_table(folder / "grid.txt", 6)
    curves = curves_from_grid(table, REFERENCE_FINGERS * FINGER_WIDTH * 1e-6)
    wanted = set(lengths)
    if set(curves) != wanted:
        raise UniformError(f"{name}: the grid holds {len(curves)} of {len(wanted)} lengths")
    return curves


def check_match(figures, composite):
    for key in ("gm", "gds"):
        difference = getattr(figures, key) / getattr(composite, key) - 1
        if abs(difference) > TOLERANCE:
            raise UniformError(f"{figures.name}: {key} is {difference:+.1%} off the composite's, "
                               f"beyond {TOLERANCE:.0%}")


def table_lines(rows):
    header = (f"{'device':26s} {'W':>13s} {'L':>9s} {'fingers':>8s} {'I_D':>6s} {'V_GS':>6s} {'gm':>6s} "
              f"{'gds':>6s} {'gm/gds':>6s} {'area':>9s} {'Cgg':>8s} {'fT':>8s} {'V_DS,min':>8s} {'left':>5s}")
    units = (f"{'':26s} {'um':>13s} {'um':>9s} {'':>8s} {'mA':>6s} {'V':>6s} {'mS':>6s} {'uS':>6s} "
             f"{'':>6s} {'um2':>9s} {'pF':>8s} {'MHz':>8s} {'V':>8s} {'mV':>5s}")
    lines = [header, units]
    for figures in rows:
        lines.append(
            f"{figures.name:26s} {figures.width:>13s} {figures.length:>9s} {figures.fingers:>8s} "
            f"{figures.current * 1e3:6.3f} {figures.vgs:6.3f} {figures.gm * 1e3:6.2f} {figures.gds * 1e6:6.1f} "
            f"{figures.gain:6.1f} {figures.area:9.4g} {figures.cgg * 1e12:8.4g} {figures.ft / 1e6:8.4g} "
            f"{figures.headroom:8.3f} {(OTA_HEADROOM - figures.headroom) * 1e3:5.0f}")
    return lines


def composite_transit(md):
    return (1 + 1 / md) ** 2 - math.sqrt(1 + md) / md ** 2 + math.sqrt(1 + md)


def write_results(point, gate, composite, unit_ft, rows, same, best, least, longest_gain):
    md = DRAIN_UNIT[0] / SOURCE_UNIT[0]
    vds = point.drain - point.source
    netlist = "extracted OTA" if point.extracted else "OTA schematic"
    lines = [
        "# Generated by characterization/uniform_equivalent.py from characterization/uniform_equivalent.sp. "
        "Do not edit.",
        "",
        "Input pair composite (one side) against uniform sg13_lv_nmos devices of equal gm and gds, tt, 27 C.",
        f"Operating point from the {BENCH} bench at {CORNER} ({netlist}, other blocks from their schematics):",
        f"source (tail) {point.source:.4f} V, gate {point.gate:.4f} V, drain {point.drain:.4f} V, "
        f"{point.current * 1e3:.4f} mA per side, V_DS {vds:.4f} V, bulk at 0 V.",
        f"The composite alone needs {gate:.4f} V of gate for that current. Every device below sits at the same",
        "source and drain voltages. Uniform devices have fingers of 10 um or less and are simulated as",
        f"slices of at most {SLICE_FINGERS} fingers scaled by the finger count.",
        "fT is gm / (2 pi Cgg), Cgg from the gate's AC current at 1 MHz. V_DS,min is the least V_DS, going",
        f"down from the operating point at a fixed gate voltage, at which gds is still within {HEADROOM_FACTOR:g} "
        "times its",
        f"operating value. left is the {OTA_HEADROOM:g} V of V_DS that the OTA leaves the pair at its "
        f"{OUTPUT_LOW:g} V output extreme",
        f"less V_DS,min (at this tt point the tail sits at {point.source:.3f} V, so that output leaves "
        f"{OUTPUT_LOW - point.source:.3f} V).",
        f"Search: L from {LENGTHS[0]:g} to {LENGTHS[-1]:g} um ({len(LENGTHS)} lengths, refined around each "
        f"answer), W continuous, gm and gds within {TOLERANCE:.0%}.",
        "",
    ]
    lines += table_lines(rows)
    lines += [""]
    if same is not None:
        lines.append(f"Same current: a uniform device of equal gm and gds exists, W {same.width:.5g} um, "
                     f"L {same.length:.4g} um, at {same.current * 1e3:.3f} mA.")
        if same.length > QUOTED_LENGTH:
            lines.append(f"Its length is {same.length / QUOTED_LENGTH:.1f} times that of the {QUOTED_LENGTH:g} um "
                         "NMOS whose threshold the kit's process specification quotes, so it may rest on the "
                         "model's extrapolation, which this run does not check.")
    else:
        lines.append(f"Same current: no length up to {LENGTHS[-1]:g} um gives equal gm and gds at "
                     f"{point.current * 1e3:.3f} mA (not found).")
    lines.append(f"Best at the same current and gm up to L = {QUOTED_LENGTH:g} um: L {best.length:.4g} um, "
                 f"W {best.width:.5g} um, gm/gds {longest_gain:.1f} against the composite's "
                 f"{composite.gain:.1f}.")
    if least is not None:
        lines.append(f"Any current: the matching device of least gate area is W {least.width:.5g} um, "
                     f"L {least.length:.4g} um, at {least.current * 1e3:.3f} mA, another current than the "
                     "composite's.")
    else:
        lines.append(f"Any current: no length up to {LENGTHS[-1]:g} um reaches the composite's gm/gds "
                     "at any current (not found).")
    tau_composite = unit_ft / composite.ft
    lines += [
        "",
        f"Transit time (eqn. (4), tau = 2 / omega_T), in units of the source unit's tau_u at the composite's "
        "gate voltage:",
        f"composite {tau_composite:.2f} tau_u against {composite_transit(md):.2f} from eqn. (5) at m = {md:g}; "
        f"a uniform device of L_eq = (1 + m) L_u would take about {(1 + md) ** 2:.0f} tau_u.",
        "Eqn. (5) counts channel charge only; the measured Cgg also holds the units' overlap and fringe capacitance.",
    ]
    for figures in rows[1:]:
        lines.append(f"{figures.name}: {unit_ft / figures.ft:.4g} tau_u, fT {composite.ft / figures.ft:.4g} "
                     f"times below the composite's, gate area {figures.area / composite.area:.4g} times its.")
    RESULTS.write_text("\n".join(lines) + "\n")


def main():
    started = time.monotonic()
    BUILD.mkdir(parents=True, exist_ok=True)
    point = bench_operating_point()
    print(f"  tail {point.source:.4f} V, gate {point.gate:.4f} V, drain {point.drain:.4f} V, "
          f"{point.current * 1e3:.4f} mA per side ({'extracted' if point.extracted else 'schematic'} OTA)")

    composite, gate, unit_ft = composite_figures(point)
    print(f"  gm {composite.gm * 1e3:.3f} mS, gds {composite.gds * 1e6:.1f} uS, gm/gds {composite.gain:.1f}, "
          f"fT {composite.ft / 1e9:.3f} GHz, V_DS,min {composite.headroom:.3f} V")

    check_slice_scaling(point)

    print(f"sweeping {len(LENGTHS)} lengths from {LENGTHS[0]:g} to {LENGTHS[-1]:g} um", flush=True)
    curves = grid("grid", point, LENGTHS)

    # search at the composite's current
    print("searching at the composite's current", flush=True)
    same, per_length = same_current_search(curves, point.current, composite.gm, composite.gds)
    if same is not None:
        below, above = neighbours(curves, same.length)
        print(f"  bracketed between L = {below:g} and {above:g} um, refining", flush=True)
        fine = grid("grid_same", point, tuple(np.geomspace(below, above, REFINE_POINTS)))
        same, _ = same_current_search(fine, point.current, composite.gm, composite.gds)
        if same is None:
            raise UniformError("the refined sweep lost the same-current match")
        print(f"  found W {same.width:.5g} um, L {same.length:.4g} um")
    else:
        print("  not found")
    best = best_same_current(per_length, point.current, QUOTED_LENGTH)
    print(f"  best up to L = {QUOTED_LENGTH:g} um: W {best.width:.5g} um, L {best.length:.4g} um")

    # search at any current
    print("searching at any current", flush=True)
    least = least_area(any_current_search(curves, composite.gm, composite.gds))
    if least is not None:
        below, above = neighbours(curves, least.length)
        fine = grid("grid_any", point, tuple(np.geomspace(below, above, REFINE_POINTS)))
        least = least_area(any_current_search(fine, composite.gm, composite.gds))
        print(f"  least area W {least.width:.5g} um, L {least.length:.4g} um at {least.current * 1e3:.3f} mA")
    else:
        print("  not found")
    if same is None and least is None:
        raise UniformError(f"no uniform device up to L = {LENGTHS[-1]:g} um has the composite's gm and gds "
                           "at any current")

    # measure the chosen devices directly
    rows = [composite]
    if same is not None:
        print("measuring the same-current match", flush=True)
        rows.append(uniform_figures("uniform, same current", same, point))
        check_match(rows[-1], composite)
    print("measuring the best device at the same current", flush=True)
    best_figures = uniform_figures(f"uniform, L <= {QUOTED_LENGTH:g} um", best, point)
    if abs(best_figures.gm / composite.gm - 1) > TOLERANCE:
        raise UniformError(f"the best same-current device's gm is off the composite's by more than {TOLERANCE:.0%}")
    rows.append(best_figures)
    if least is not None:
        print("measuring the least-area match at any current", flush=True)
        rows.append(uniform_figures("uniform, any current", least, point))
        check_match(rows[-1], composite)

    write_results(point, gate, composite, unit_ft, rows, same, best, least, best_figures.gain)
    print("\n".join(table_lines(rows)))
    compared = rows[1]
    print(f"compared the composite with a uniform device of W {compared.width} um, L {compared.length} um "
          f"at {compared.current * 1e3:.3f} mA ({compared.name})")
    print(f"wrote {RESULTS.relative_to(ROOT)} in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except UniformError as error:
        print(f"uniform equivalent failed: {error}", file=sys.stderr)
        sys.exit(1)

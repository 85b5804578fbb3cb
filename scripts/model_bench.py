#!/usr/bin/env python3
"""Real-number model against the transistors"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

KIT_INIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
HIGH_HZ = 60e6
CORNER_HZ = 20e6
LOW_HZ = 1e3
LOAD_FARADS = 2e-12
SWEEP = re.compile(r"(?m)^dc vin_p .*$")
TRANSFER_FILE = "transfer.txt"
TRANSFER_COLUMNS = ["v-sweep", "vod", "vid", "level_xp", "level_xn", "level_outp", "level_outn", "level_cm"]
LEAST_TRANSFER_ROWS = 50
SECANT_NEAR = (0.01, 0.1)
SECANT_SPREAD = 1e-4
FIGURE = re.compile(r"^(\w+) = (\S+)$")
RESULT = re.compile(r"^result (\w+) (\S+) (\S+) (\S+)$")
DEFAULT_CODE = re.compile(r"(?m)^\.param code=(\d+)\s*$")
LAST_CODE = 63
FAILURE = re.compile(r"^\s*(error|fatal)\b|aborted|timestep too small", re.IGNORECASE)


class BenchError(Exception):
    pass


# Simulator runs

def run_deck(name, text, folder, bench="model bench"):
    """Run one ngspice deck in the bench folder and return its standard output."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"{bench}: running {deck.name}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=900,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n") if FAILURE.search(line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"{deck.name} failed: {(bad or log.split(chr(10))[-5:])[0].strip()}")
    return done.stdout


def head(header, netlist, title):
    return "\n".join([title, f".include {header}", f".include {netlist}", f".include {ROOT}/cells/bblpf.spice", ""])


def results(text, count):
    """Read 'result NAME FREQ RE IM' lines into {(NAME, FREQ): complex}."""
    found = {}
    for line in text.split("\n"):
        match = RESULT.match(line.strip())
        if match:
            try:
                found[(match[1], float(match[2]))] = complex(float(match[3]), float(match[4]))
            except ValueError:
                raise BenchError(f"garbled result: {line.strip()}") from None
    if len(found) != count:
        raise BenchError(f"expected {count} results, found {len(found)}")
    return found


def figures(text):
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                continue
    return found


def bench_deck(bench, header, netlist, after_code=""):
    """A project bench with its includes written out, on the corner's header and netlist.

    after_code follows the code include: ngspice keeps a deck's last .param, so a code set
    ahead of that include would be overridden silently.
    """
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    text = re.sub(r"(?m)^\.include\s+\.\./cells/bblpf\.spice\s*$",
                  f".include {header}\n.include {netlist}\n.include {ROOT}/cells/bblpf.spice", text)
    text, count = re.subn(r"(?m)^\.include\s+lib/code\.inc\s*$",
                          lambda match: f".include {ROOT}/benches/lib/code.inc\n{after_code}", text)
    if count != 1:
        raise BenchError(f"{bench}.sp includes lib/code.inc {count} times")
    text = re.sub(r"(?m)^\.include\s+(lib/\S+)\s*$", lambda match: f".include {ROOT}/benches/{match[1]}", text)
    return text


def at_code(code):
    return f".param code={code}"


# Operating point and small-signal decks

FIRST_STAGE_OTA = ["xbias vdd 0 vbn vbp bias", "xcmfb vdd 0 outp_drive outn_drive vocm vbn vcmfb cmfb",
                   "xota vdd 0 inp_pin inn_pin outp_pin outn_pin vbn vbp vcmfb ota"]

def ac_lines(run, sources, probes):
    """Control lines that run one antiphase excitation at both frequencies and print the probes."""
    lines = []
    for name, phase in sources:
        lines.append(f"alter {name} acmag=0.5")
        lines.append(f"alter {name} acphase={phase}")
    for frequency in (LOW_HZ, HIGH_HZ):
        lines.append(f"ac lin 1 {frequency:g} {frequency:g}")
        for probe, expression in probes.items():
            lines += [f"let value = {expression}", "let real_part = real(value)", "let imag_part = imag(value)",
                      f'echo result {probe}_{run} {frequency:g} $&real_part $&imag_part']
    for name, _ in sources:
        lines.append(f"alter {name} acmag=0")
    return lines


def operating_point(header, netlist, folder, code):
    text = head(header, netlist, "Filter operating point") + "\n".join([
        f".include {ROOT}/benches/lib/code.inc", at_code(code), f".include {ROOT}/benches/lib/filter_probed.inc",
        f".include {ROOT}/benches/lib/stimulus.inc",
        ".param vdiff=0 vos_series=0", "vsupply vdd 0 dc {vdd}", ".control", "set num_threads=1",
        f".include {ROOT}/benches/lib/bias_check.ctl",
        "let points = vector(7)", "let points[0] = v(vxp)", "let points[1] = v(vxn)", "let points[2] = v(ota_outp)",
        "let points[3] = v(ota_outn)", "let points[4] = v(vocm)", "let points[5] = v(vinp)", "let points[6] = v(vinn)",
        'echo points $&points', ".endc", ".end", ""])
    out = run_deck("op", text, folder)
    match = re.search(r"(?m)^points (.+)$", out)
    if not match:
        raise BenchError("operating point not printed")
    values = [float(value) for value in match[1].split()]
    if len(values) != 7:
        raise BenchError(f"operating point garbled: {match[1]}")
    return dict(zip(("vxp", "vxn", "outp", "outn", "vocm", "vinp", "vinn"), values))


def ota_twoport(header, netlist, point, folder, amplifier=FIRST_STAGE_OTA, name="twoport"):
    """Half-circuit Y parameters of the OTA at its pins: port 1 is inn (the filter's vxp), port 2 is outp.

    amplifier holds the lines that bias an OTA, or OTAs in parallel, between the pins inp_pin,
    inn_pin, outp_pin and outn_pin, with its CMFB sensing outp_drive and outn_drive.
    """
    sources = [f"vdrive_inp inp_drive 0 dc {point['vxn']}", f"vdrive_inn inn_drive 0 dc {point['vxp']}",
               f"vdrive_outp outp_drive 0 dc {point['outp']}", f"vdrive_outn outn_drive 0 dc {point['outn']}"]
    text = head(header, netlist, "OTA two-port") + "\n".join([
        "vsupply vdd 0 dc {vdd}", f"vref vocm 0 dc {point['vocm']}", *amplifier,
        "vsense_inp inp_drive inp_pin 0", "vsense_inn inn_drive inn_pin 0",
        "vsense_outp outp_drive outp_pin 0", "vsense_outn outn_drive outn_pin 0", *sources,
        ".control", "set num_threads=1", "op",
        *ac_lines("in", [("vdrive_inn", 0), ("vdrive_inp", 180)],
                  {"y11": "(i(vsense_inn) - i(vsense_inp))", "y21": "(i(vsense_outp) - i(vsense_outn))"}),
        *ac_lines("out", [("vdrive_outp", 0), ("vdrive_outn", 180)],
                  {"y12": "(i(vsense_inn) - i(vsense_inp))", "y22": "(i(vsense_outp) - i(vsense_outn))"}),
        ".endc", ".end", ""])
    found = results(run_deck(name, text, folder), 8)

    # each half current is half the difference, each half voltage is 0.5
    return {name: {frequency: value for (key, frequency), value in found.items() if key.startswith(name)}
            for name in ("y11", "y21", "y12", "y22")}


def cmfb_load(header, netlist, point, folder, name="cmfb"):
    """Half-circuit admittance that the CMFB's inputs put on each output."""
    text = head(header, netlist, "CMFB input admittance") + "\n".join([
        "vsupply vdd 0 dc {vdd}", f"vref vocm 0 dc {point['vocm']}", "xbias vdd 0 vbn vbp bias",
        "xcmfb vdd 0 outp_pin outn_pin vocm vbn vcmfb cmfb",
        "vsense_outp outp_drive outp_pin 0", "vsense_outn outn_drive outn_pin 0",
        f"vdrive_outp outp_drive 0 dc {point['outp']}", f"vdrive_outn outn_drive 0 dc {point['outn']}",
        ".control", "set num_threads=1", "op",
        *ac_lines("out", [("vdrive_outp", 0), ("vdrive_outn", 180)], {"ycmfb": "(i(vsense_outp) - i(vsense_outn))"}),
        ".endc", ".end", ""])
    found = results(run_deck(name, text, folder), 2)
    return {frequency: value for (_, frequency), value in found.items()}


def default_code():
    """The bank code that the project's benches apply unless a run sets another."""
    found = DEFAULT_CODE.findall((ROOT / "benches/lib/code.inc").read_text())
    if len(found) != 1:
        raise BenchError("benches/lib/code.inc sets no single default code")
    return int(found[0])


def bench_code():
    """The code of this run: SIGNOFF_CODE when the run sets one, else the default."""
    text = os.environ.get("SIGNOFF_CODE")
    if text is None:
        return default_code()
    try:
        code = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_CODE = {text!r} is not a number") from None
    if code != int(code) or not 0 <= code <= LAST_CODE:
        raise BenchError(f"SIGNOFF_CODE = {text!r} is not a code from 0 to {LAST_CODE}")
    return int(code)


def network(header, netlist, point, folder, code):
    """Half-circuit Y matrix of the input and feedback network over its input, vx and output nodes."""
    nodes = {"in": ("vinp", "vinn"), "x": ("vxp", "vxn"), "o": ("outp", "outn")}
    pins = {"in": ("vinp", "vinn"), "x": ("vxp", "vxn"), "o": ("voutp", "voutn")}
    lines = ["vsupply vdd 0 dc {vdd}", f".include {ROOT}/benches/lib/code.inc", f".param code={code}",
             "xnet net_vinp net_vinn net_vxp net_vxn net_voutp net_voutn vdd 0 code5 code4 code3 code2 code1 code0 rcnet"]
    for node, (positive, negative) in pins.items():
        for pin, level in ((positive, nodes[node][0]), (negative, nodes[node][1])):
            lines.append(f"vdrive_{pin} drive_{pin} 0 dc {point[level]}")
            lines.append(f"vsense_{pin} drive_{pin} net_{pin} 0")
    probes = {f"y{row}": f"(i(vsense_{pins[row][0]}) - i(vsense_{pins[row][1]}))" for row in pins}
    control = []
    for node, (positive, negative) in pins.items():
        control += ac_lines(node, [(f"vdrive_{positive}", 0), (f"vdrive_{negative}", 180)], probes)
    text = head(header, netlist, "Network admittance") + "\n".join(
        lines + [".control", "set num_threads=1", "op"] + control + [".endc", ".end", ""])
    found = results(run_deck(f"network_code{code}", text, folder), 18)
    return {(row, column): {frequency: value for (key, frequency), value in found.items() if key == f"y{row}_{column}"}
            for row in pins for column in pins}


def transistor_gain(header, netlist, folder, code, frequencies=(2e6, HIGH_HZ)):
    """Closed-loop gain of the whole filter at each frequency, input pins to outputs."""
    text = bench_deck("filter_ac", header, netlist, at_code(code))
    lines = [".control", "set num_threads=1", "op"]
    for frequency in frequencies:
        lines += [f"ac lin 1 {frequency:g} {frequency:g}", "let response = (v(voutp) - v(voutn))/(v(vinp) - v(vinn))",
                  "let real_part = real(response)", "let imag_part = imag(response)",
                  f"echo result gain {frequency:g} $&real_part $&imag_part"]
    text = text[:text.index(".control")] + "\n".join(lines + [".endc", ".end", ""])
    found = results(run_deck(f"transistors_code{code}", text, folder), len(frequencies))
    return {frequency: value for (_, frequency), value in found.items()}


def transfer_sweep(header, netlist, folder, code):
    """Loaded OTA's DC transfer along ota_swing's own sweep, differential output against its input pins."""
    sweep = SWEEP.search((ROOT / "benches/lib/swing.ctl").read_text())
    if not sweep:
        raise BenchError("swing.ctl holds no DC sweep of vin_p")
    text = bench_deck("ota_swing", header, netlist, at_code(code))
    lines = [".control", "set num_threads=1", f".include {ROOT}/benches/lib/bias_check.ctl", sweep[0],
             "let vod = v(ota_outp) - v(ota_outn)", "let vid = v(ota_inp) - v(vxp)",
             "let level_xp = v(vxp)", "let level_xn = v(vxn)", "let level_outp = v(ota_outp)",
             "let level_outn = v(ota_outn)", "let level_cm = v(vocm)",
             "set wr_singlescale", "set wr_vecnames", f"wrdata {TRANSFER_FILE} {' '.join(TRANSFER_COLUMNS[1:])}"]
    text = text[:text.index(".control")] + "\n".join(lines + [".endc", ".end", ""])
    (folder / TRANSFER_FILE).unlink(missing_ok=True)
    run_deck("transfer", text, folder)
    return read_transfer(folder / TRANSFER_FILE)


def read_transfer(path):
    """Return {column: array} of a wrdata file with the columns of TRANSFER_COLUMNS after v-sweep."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    if lines[0].split() != TRANSFER_COLUMNS:
        raise BenchError(f"{path}: expected the columns {' '.join(TRANSFER_COLUMNS)}, got {lines[0].strip()!r}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(row) != len(TRANSFER_COLUMNS) or not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path}:{number}: expected {len(TRANSFER_COLUMNS)} finite numbers, got {line.strip()!r}")
        rows.append(row)
    if len(rows) < LEAST_TRANSFER_ROWS:
        raise BenchError(f"{path}: {len(rows)} rows, fewer than {LEAST_TRANSFER_ROWS}")
    data = numpy.array(rows)
    return {name: data[:, column] for column, name in enumerate(TRANSFER_COLUMNS) if column > 0}


def swing_levels(sweep):
    """Closed-loop node voltages at each output of the model's grid, from the DC sweep."""
    import model_run

    order = numpy.argsort(sweep["vod"])
    vod = sweep["vod"][order]
    if numpy.any(numpy.diff(vod) <= 0) or vod[0] > model_run.SWING_OUTPUTS[0] or vod[-1] < model_run.SWING_OUTPUTS[-1]:
        raise BenchError("the sweep does not cover the model's grid once")
    nodes = {"vxp": "level_xp", "vxn": "level_xn", "outp": "level_outp", "outn": "level_outn", "vocm": "level_cm"}
    return [{node: float(numpy.interp(output, vod, sweep[column][order])) for node, column in nodes.items()}
            for output in model_run.SWING_OUTPUTS]


def feedback_capacitance(header, netlist, levels, folder):
    """Half-circuit feedback capacitance -Y12 / (j omega) of the OTA at HIGH_HZ, at each of the levels."""
    omega = 2 * math.pi * HIGH_HZ
    lines = ["vsupply vdd 0 dc {vdd}", "vref vocm 0 dc 0.8", "xbias vdd 0 vbn vbp bias",
             "xcmfb vdd 0 outp_drive outn_drive vocm vbn vcmfb cmfb",
             "xota vdd 0 inp_pin inn_pin outp_pin outn_pin vbn vbp vcmfb ota",
             "vsense_inp inp_drive inp_pin 0", "vsense_inn inn_drive inn_pin 0",
             "vsense_outp outp_drive outp_pin 0", "vsense_outn outn_drive outn_pin 0",
             "vdrive_inp inp_drive 0 dc 0.8", "vdrive_inn inn_drive 0 dc 0.8",
             "vdrive_outp outp_drive 0 dc 0.8 ac 0.5", "vdrive_outn outn_drive 0 dc 0.8 ac 0.5 180",
             ".control", "set num_threads=1"]

    # set each level and drive the outputs in antiphase, as in ota_twoport
    for index, point in enumerate(levels):
        sources = {"vdrive_inp": point["vxn"], "vdrive_inn": point["vxp"], "vdrive_outp": point["outp"],
                   "vdrive_outn": point["outn"], "vref": point["vocm"]}
        lines += [f"alter {name} dc={value!r}" for name, value in sources.items()]
        lines += [f"ac lin 1 {HIGH_HZ:g} {HIGH_HZ:g}", "let value = -(i(vsense_inn) - i(vsense_inp))",
                  "let real_part = real(value)", "let imag_part = imag(value)",
                  f"echo result feedback{index} {HIGH_HZ:g} $&real_part $&imag_part"]
    text = head(header, netlist, "OTA feedback capacitance across the swing") + "\n".join(lines + [".endc", ".end", ""])
    found = results(run_deck("feedback", text, folder), len(levels))
    return [found[(f"feedback{index}", HIGH_HZ)].imag / omega for index in range(len(levels))]


def charge_table(capacitance):
    """The model's charge table: the integral of the feedback capacitance's change over the half output."""
    import model_run

    capacitance = numpy.asarray(capacitance, dtype=float)
    outputs = numpy.array(model_run.SWING_OUTPUTS)
    if capacitance.shape != outputs.shape or not numpy.all(numpy.isfinite(capacitance)):
        raise BenchError(f"expected {len(outputs)} finite feedback capacitances")
    change = capacitance - capacitance[model_run.SWING_CENTRE]

    # integrate by the trapezoidal rule outward from 0, in the half-circuit output
    steps = numpy.diff(outputs) / 2 * (change[1:] + change[:-1]) / 2
    charge = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    charge -= charge[model_run.SWING_CENTRE]
    return dict(zip(model_run.CHARGE_NAMES, (float(value) for value in charge)))


def transistor_distortion(header, netlist, folder, code):
    """Output level, HD2 and HD3 of the whole filter's transient, from the hd3_tran deck."""
    found = figures(run_deck("hd3_tran", bench_deck("hd3_tran", header, netlist, at_code(code)), folder))
    missing = [name for name in ("out_vppd", "hd2_dbc", "hd3_dbc") if name not in found]
    if missing:
        raise BenchError(f"hd3_tran printed no {', '.join(missing)}")
    return found


def offset_and_noise(header, netlist, folder, code):
    offset = figures(run_deck("offset", bench_deck("offset", header, netlist, at_code(code)), folder))
    run_deck("noise", bench_deck("ota_noise", header, netlist, at_code(code)), folder)
    done = subprocess.run([sys.executable, str(ROOT / "scripts/noise_sum.py"), "--raw", str(folder / "noise.raw")],
                          capture_output=True, text=True)
    noise = figures(done.stdout)
    if done.returncode != 0 or "vn_nv" not in noise or "vos_mv" not in offset:
        raise BenchError("offset or noise bench printed no figure")
    return offset["vos_mv"] * 1e-3, noise["vn_nv"] * 1e-9


# Model parameters

def pi_model(y11, y12, y21, y22, frequency):
    """Shunts, feedback and transconductance of a two-port, as conductance and capacitance at one frequency."""
    omega = 2 * math.pi * frequency
    parts = {"in": y11 + y12, "out": y22 + y12, "fb": -y12, "gm": y21 - y12}
    return {name: (value.real, value.imag / omega) for name, value in parts.items()}


def secant_table(vod, vid):
    """The model's secant table from a DC transfer: (vod / (vid - vid at vod = 0)) / its limit at 0."""
    import model_run

    # keep the sweep over the grid and a step beyond, in output order, and check that it never folds back
    vod, vid = numpy.asarray(vod, dtype=float), numpy.asarray(vid, dtype=float)
    lowest, highest = model_run.SWING_OUTPUTS[0], model_run.SWING_OUTPUTS[-1]
    if vod.shape != vid.shape or not numpy.all(numpy.isfinite(vod)) or not numpy.all(numpy.isfinite(vid)):
        raise BenchError("the sweep's outputs and inputs are not two finite lists of one length")
    if vod.size == 0 or vod.min() > lowest or vod.max() < highest:
        raise BenchError(f"the sweep does not reach {lowest} to {highest} V")
    inside = (vod >= lowest - model_run.SWING_STEP) & (vod <= highest + model_run.SWING_STEP)
    order = numpy.argsort(vod[inside])
    vod, vid = vod[inside][order], vid[inside][order]
    if numpy.any(numpy.diff(vod) <= 0) or numpy.any(numpy.diff(vid) <= 0):
        raise BenchError("the transfer is not monotonic with a positive gain")

    # remove the offset and take the secant gain
    input_at_zero = numpy.interp(0.0, vod, vid)
    near = (numpy.abs(vod) >= SECANT_NEAR[0]) & (numpy.abs(vod) <= SECANT_NEAR[1])
    if numpy.count_nonzero(near) < 10:
        raise BenchError("the sweep holds too few points near 0 to find the gain there")
    secant = vod[near] / (vid[near] - input_at_zero)

    # take the gain at 0 as the limit of the secants near it, as the secant at 0 itself is 0/0
    fit = numpy.polynomial.Polynomial.fit(vod[near], secant, 4)
    gain_at_zero = fit(0.0)
    spread = numpy.max(numpy.abs(secant - fit(vod[near]))) / gain_at_zero
    if not gain_at_zero > 0 or spread > SECANT_SPREAD:
        raise BenchError(f"the secants near 0 scatter by {spread:.2g} of the gain, more than {SECANT_SPREAD:g}")

    table = {}
    for name, output in zip(model_run.SWING_NAMES, model_run.SWING_OUTPUTS):
        if output == 0.0:
            table[name] = 1.0
        else:
            table[name] = output / (numpy.interp(output, vod, vid) - input_at_zero) / gain_at_zero
    return table, gain_at_zero


def gm_pole(gm_low, gm_high, frequency):
    """Pole frequency of gm_low / (1 + j f / f_pole) that has gm_high's phase at f, or 0 for none."""
    lag = -math.atan2(gm_high.imag, gm_high.real) if gm_low > 0 else math.atan2(-gm_high.imag, -gm_high.real)
    if lag <= 0:
        return 0.0
    return frequency / math.tan(lag)


def capacitances(net):
    """Feedback capacitance and the capacitances from X and O to ground of a network's Y matrix at 60 MHz."""
    high = {key: value[HIGH_HZ] for key, value in net.items()}
    omega = 2 * math.pi * HIGH_HZ
    return {
        "cf": -high[("x", "o")].imag / omega,
        "cx": (high[("x", "x")] + high[("x", "in")] + high[("x", "o")]).imag / omega,
        "co": (high[("o", "o")] + high[("o", "x")] + high[("o", "in")]).imag / omega,
    }


def code_law(values):
    """Slope and curve of a quadratic in the code through three (code, value) points, about the middle one.

    Returns {"slope": ..., "curve": ...} with value(code) = middle + slope d + curve d^2, d = code - middle code.
    """
    if len(values) != 3:
        raise BenchError(f"a code law takes three codes, got {len(values)}")
    (low, v_low), (middle, v_middle), (high, v_high) = sorted(values)
    if not low < middle < high:
        raise BenchError(f"codes {low}, {middle} and {high} do not rise strictly")
    below, above = low - middle, high - middle
    curve = ((v_high - v_middle) / above - (v_low - v_middle) / below) / (above - below)
    slope = (v_high - v_middle) / above - curve * above
    return {"slope": slope, "curve": curve}


def model_parameters(ota, cmfb, net, vos, vn):
    low = pi_model(ota["y11"][LOW_HZ], ota["y12"][LOW_HZ], ota["y21"][LOW_HZ], ota["y22"][LOW_HZ], LOW_HZ)
    high = pi_model(ota["y11"][HIGH_HZ], ota["y12"][HIGH_HZ], ota["y21"][HIGH_HZ], ota["y22"][HIGH_HZ], HIGH_HZ)
    omega = 2 * math.pi * HIGH_HZ

    # current into the OTA's output pin leaves the output node, as the model's transconductance does
    gm0 = low["gm"][0]
    gm_high = ota["y21"][HIGH_HZ] - ota["y12"][HIGH_HZ]
    net_low = {key: value[LOW_HZ] for key, value in net.items()}
    shunts = capacitances(net)
    params = {
        "rs": 0.0,
        "rin": 1 / -net_low[("x", "in")].real,
        "rf": 1 / -net_low[("x", "o")].real,
        "cf": shunts["cf"],
        "cx": shunts["cx"],
        "co": shunts["co"] + LOAD_FARADS + cmfb[HIGH_HZ].imag / omega,
        "gm0": gm0,
        "gm_pole_hz": gm_pole(gm0, gm_high, HIGH_HZ),
        "gin": low["in"][0],
        "cin": high["in"][1],
        "gout": low["out"][0] + cmfb[LOW_HZ].real,
        "cout": high["out"][1],
        "gfb": low["fb"][0],
        "cfb": high["fb"][1],
        "vos": vos,
        "vn": vn,
    }
    return params


# Model runs

def worst_code_error(model_db, transistors_db):
    """Largest absolute difference between the model's and the transistors' gain over the codes of both."""
    if not model_db or set(model_db) != set(transistors_db):
        raise BenchError(f"codes differ: model {sorted(model_db)}, transistors {sorted(transistors_db)}")
    return max(abs(model_db[code] - transistors_db[code]) for code in model_db)


def code_ends(params, header, netlist, folder):
    """Model and transistor gain at the corner frequency at the bank's first and last code, in dB."""
    import model_run
    import tone

    model_db, transistors_db = {}, {}
    for code in (0, LAST_CODE):
        quiet = dict(params, vn=0.0, code=code)
        model_db[code] = tone.gain(*model_run.run(quiet, CORNER_HZ, 0.1, 10, 300e-9, 10e-12), CORNER_HZ)[0]
        response = transistor_gain(header, netlist, folder, code, frequencies=(CORNER_HZ,))[CORNER_HZ]
        transistors_db[code] = 20 * math.log10(abs(response))
        print(f"model bench: code {code}: model {model_db[code]:.3f} dB, transistors {transistors_db[code]:.3f} dB "
              f"at {CORNER_HZ / 1e6:g} MHz", flush=True)
    return model_db, transistors_db


def hd3_error_db(model, transistors):
    return abs(model - transistors)


def evaluate(params, cmfb, reference, transistors):
    """Run the model at 60 MHz, with and without the CMFB's load, and at 2 MHz for HD3."""
    import model_run
    import tone

    # hold the noise out of the small-signal and distortion figures, which it would only blur
    quiet = dict(params, vn=0.0)
    omega = 2 * math.pi * HIGH_HZ
    without_cmfb = dict(quiet, co=quiet["co"] - cmfb[HIGH_HZ].imag / omega, gout=quiet["gout"] - cmfb[LOW_HZ].real)
    model_high = tone.gain(*model_run.run(quiet, HIGH_HZ, 0.1, 20, 300e-9, 5e-12), HIGH_HZ)[0]
    model_bare = tone.gain(*model_run.run(without_cmfb, HIGH_HZ, 0.1, 20, 300e-9, 5e-12), HIGH_HZ)[0]
    transistors_high = 20 * math.log10(abs(reference[HIGH_HZ]))

    # drive the transistors' own output level, or 0.5 Vppd when they gave none
    passband = abs(reference[2e6])
    out_vppd = transistors["out_vppd"] if transistors else 0.5
    time, vin, vout = model_run.run(quiet, 2e6, out_vppd / 2 / passband, 10, 1e-6, 25e-12)
    _, hd3 = tone.distortion(time, vout, 2e6)
    compared = {}
    if transistors:
        compared = {"hd3_err_db": hd3_error_db(hd3, transistors["hd3_dbc"]),
                    "transistors_hd3_dbc": transistors["hd3_dbc"], "transistors_out_vppd": transistors["out_vppd"]}
    return {
        "gain_err_db": abs(model_high - transistors_high),
        "hd3_dbc": hd3,
        **compared,
        "dc_gain_db": model_run.loaded_dc_gain_db(params),
        "model_60mhz_db": model_high,
        "transistors_60mhz_db": transistors_high,
        "gain_err_without_cmfb_db": abs(model_bare - transistors_high),
        "out_vppd": 2 * tone.harmonic(time, vout, 2e6)[0],
    }


# Entry

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/model_bench"))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not Path(header).exists() or not Path(netlist).exists():
        print("model bench: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's files")
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT_INIT, folder / ".spiceinit")
    try:
        code, reference_code = bench_code(), default_code()
        point = operating_point(header, netlist, folder, code)
        ota = ota_twoport(header, netlist, point, folder)
        cmfb = cmfb_load(header, netlist, point, folder)

        # read the network at the default code and at both ends of the bank
        nets = {bank: network(header, netlist, point, folder, bank) for bank in (0, reference_code, LAST_CODE)}
        reference = transistor_gain(header, netlist, folder, code)

        # Leave the HD3 comparison out when hd3_tran refuses a filter that passes no tone, so that
        # its row fails for want of a figure while the other figures still judge the circuit.
        try:
            transistors = transistor_distortion(header, netlist, folder, code)
        except BenchError as error:
            print(f"model bench: no transistor HD3, so no hd3_err_db: {error}")
            transistors = None
        sweep = transfer_sweep(header, netlist, folder, code)
        swing, _ = secant_table(sweep["vod"], sweep["vid"])
        charge = charge_table(feedback_capacitance(header, netlist, swing_levels(sweep), folder))
        vos, vn = offset_and_noise(header, netlist, folder, code)
        params = model_parameters(ota, cmfb, nets[reference_code], vos, vn)
        params.update(swing, **charge)
        params.update(code=code, code_ref=reference_code)
        for name in ("cf", "cx", "co"):
            law = code_law([(bank, capacitances(net)[name]) for bank, net in nets.items()])
            params.update({f"{name}_slope": law["slope"], f"{name}_curve": law["curve"]})
        (folder / "model.params").write_text("".join(f"{name} = {float(value)!r}\n" for name, value in params.items()))
        print(f"model bench: parameters in {folder / 'model.params'}")
        report = evaluate(params, cmfb, reference, transistors)
        model_db, transistors_db = code_ends(params, header, netlist, folder)
        report["code_err_db"] = worst_code_error(model_db, transistors_db)
    except Exception as error:
        print(f"model bench: {type(error).__name__}: {error}")
        return 1
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

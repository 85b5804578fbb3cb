#!/usr/bin/env python3
"""Run the filter's real-number model in Icarus Verilog"""

import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tone  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "bblpf.sv"
BUILD = ROOT / "build" / "model"
TOP = "bblpf_bench"
DONE = "bblpf_bench: done"

# differential half circuit, SI units, admittances per side
PARAMETERS = {
    "rs": "source resistance, Ohm",
    "rin": "input resistor, Ohm",
    "rf": "feedback resistor, Ohm",
    "cf": "feedback capacitor at the reference code, F",
    "cx": "network capacitance from X to ground at the reference code, F",
    "co": "load, CMFB and network capacitance from O to ground at the reference code, F",
    "code": "bank code that the run applies, 0 to 63",
    "code_ref": "bank code at which cf, cx and co hold, 0 to 63",
    "cf_slope": "change of cf a code step, F",
    "cf_curve": "change of cf a code step squared, F",
    "cx_slope": "change of cx a code step, F",
    "cx_curve": "change of cx a code step squared, F",
    "co_slope": "change of co a code step, F",
    "co_curve": "change of co a code step squared, F",
    "gm0": "OTA transconductance at DC, S",
    "gm_pole_hz": "transconductance pole, Hz, 0 for none",
    "gin": "OTA input conductance, S",
    "cin": "OTA input capacitance, F",
    "gout": "OTA output conductance, S",
    "cout": "OTA output capacitance, F",
    "gfb": "OTA feedback conductance from X to O, S",
    "cfb": "OTA feedback capacitance from X to O, F",
    "vos": "input offset, differential V",
    "vn": "white input noise density, differential V/rtHz",
    "vin_dc": "DC added to the input sine, differential V",
}
OPTIONAL = {"gm_pole_hz": 0.0, "vin_dc": 0.0, "code_ref": 0.0, "cf_slope": 0.0, "cf_curve": 0.0,
            "cx_slope": 0.0, "cx_curve": 0.0, "co_slope": 0.0, "co_curve": 0.0}
CODES = 64

# secant gain and feedback charge tables, on the grid of the model's localparams
SWING_POINTS = 33
SWING_FIRST = -0.4
SWING_STEP = 0.025
SWING_OUTPUTS = [round(SWING_FIRST + k * SWING_STEP, 12) for k in range(SWING_POINTS)]
SWING_CENTRE = SWING_OUTPUTS.index(0.0)
SWING_NAMES = [f"swing_{k:02d}" for k in range(SWING_POINTS)]
CHARGE_NAMES = [f"charge_{k:02d}" for k in range(SWING_POINTS)]
for k, output in enumerate(SWING_OUTPUTS):
    PARAMETERS[SWING_NAMES[k]] = f"OTA secant gain over its value at 0, at {output:+.3f} V differential output"
    PARAMETERS[CHARGE_NAMES[k]] = f"feedback charge beyond cfb, per side, at {output:+.3f} V differential output, C"

# linear OTA, for small-signal runs
FLAT_TABLES = {**{name: 1.0 for name in SWING_NAMES}, **{name: 0.0 for name in CHARGE_NAMES}}

# second-order stage, differential half circuit: x1 and o1 are the lossy integrator's input and
# output, x2 and o2 the output integrator's; the output integrator's OTA is two in parallel
BIQUAD_PARAMETERS = {
    "bq_rin": "input resistor from the first stage's output to x1, Ohm",
    "bq_rq": "damping resistor from o1 to x1, Ohm",
    "bq_rfb": "feedback resistor from the other half's output to x1, Ohm",
    "bq_r2": "resistor from o1 to x2, Ohm",
    "bq_c1": "integrating capacitor from x1 to o1 at the run's code, F",
    "bq_c2": "integrating capacitor from x2 to o2 at the run's code, F",
    "bq_cx1": "network capacitance from x1 to ground, F",
    "bq_co1": "network and CMFB capacitance from o1 to ground, F",
    "bq_cx2": "network capacitance from x2 to ground, F",
    "bq_co2": "network, CMFB and load capacitance from o2 to ground, F",
}
for stage, (x, o) in ((1, ("x1", "o1")), (2, ("x2", "o2"))):
    BIQUAD_PARAMETERS.update({
        f"bq_gm{stage}": f"OTA {stage} transconductance at DC, S",
        f"bq_gm{stage}_pole_hz": f"OTA {stage} transconductance pole, Hz, 0 for none",
        f"bq_gin{stage}": f"OTA {stage} input conductance on {x}, S",
        f"bq_cin{stage}": f"OTA {stage} input capacitance on {x}, F",
        f"bq_gout{stage}": f"OTA {stage} and CMFB output conductance on {o}, S",
        f"bq_cout{stage}": f"OTA {stage} output capacitance on {o}, F",
        f"bq_gfb{stage}": f"OTA {stage} feedback conductance from {x} to {o}, S",
        f"bq_cfb{stage}": f"OTA {stage} feedback capacitance from {x} to {o}, F",
    })
BIQUAD_OPTIONAL = {"bq_gm1_pole_hz": 0.0, "bq_gm2_pole_hz": 0.0}
CASCADE_SOURCES = [ROOT / "model" / "bblpf.sv", ROOT / "model" / "biquad.sv"]
CASCADE_TOP = "cascade_bench"
CASCADE_DONE = "cascade_bench: done"

# An output beyond this many volts means the integration ran away.
RUNAWAY_VOLTS = 100.0
LEAST_STEPS_PER_PERIOD = 8


class ModelError(Exception):
    pass


def log(message):
    """Print a progress line."""
    print(f"model_run: {message}", file=sys.stderr, flush=True)


def check_params(params):
    """Return a complete dict of float parameters, or raise ModelError."""
    unknown = sorted(set(params) - set(PARAMETERS))
    if unknown:
        raise ModelError(f"unknown parameter {', '.join(unknown)}")
    missing = sorted(set(PARAMETERS) - set(params) - set(OPTIONAL) - {"code"})
    if missing:
        raise ModelError(f"missing parameter {', '.join(missing)}")
    checked = dict(OPTIONAL)
    for name, value in params.items():
        try:
            checked[name] = float(value)
        except (TypeError, ValueError):
            raise ModelError(f"parameter {name} = {value!r} is not a number")
        if not math.isfinite(checked[name]):
            raise ModelError(f"parameter {name} = {value!r} is not finite")

    # check that the secant table is positive and both tables start from their values at 0
    for name in SWING_NAMES:
        if checked[name] <= 0:
            raise ModelError(f"{name} = {checked[name]:g} must be positive")
    centre = SWING_NAMES[SWING_CENTRE]
    if abs(checked[centre] - 1.0) > 1e-9:
        raise ModelError(f"{centre} = {checked[centre]:.12g} must be 1, the gain at 0")
    centre = CHARGE_NAMES[SWING_CENTRE]
    if checked[centre] != 0:
        raise ModelError(f"{centre} = {checked[centre]:g} must be 0, the charge at 0")

    # check the values the model divides by or takes roots of
    if checked["rs"] + checked["rin"] <= 0 or checked["rf"] <= 0:
        raise ModelError("rs + rin and rf must be positive")
    if checked["gm_pole_hz"] < 0 or checked["vn"] < 0:
        raise ModelError("gm_pole_hz and vn must not be negative")

    # run at the reference code unless told otherwise
    checked.setdefault("code", checked["code_ref"])
    for name in ("code", "code_ref"):
        if checked[name] != int(checked[name]) or not 0 <= checked[name] < CODES:
            raise ModelError(f"{name} = {checked[name]:g} is not a whole number from 0 to {CODES - 1}")
    return checked


def read_params(path, check=None):
    """Return the parameters of a file of 'name = value' lines, or raise ModelError.

    check is check_params unless given, check_cascade_params for the cascade's files.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}")
    params = {}
    for number, line in enumerate(lines, 1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        if not equals or not name or not value:
            raise ModelError(f"{path}:{number}: expected 'name = value', got {line.strip()!r}")
        if name in params:
            raise ModelError(f"{path}:{number}: {name} given twice")
        try:
            params[name] = float(value)
        except ValueError:
            raise ModelError(f"{path}:{number}: {name} = {value!r} is not a number")
    try:
        return (check or check_params)(params)
    except ModelError as error:
        raise ModelError(f"{path}: {error}")


def loaded_dc_gain_db(params):
    """Return the model's loaded DC gain gm0 / (gout + 1 / rf) in dB."""
    params = check_params(params)
    return 20.0 * math.log10(params["gm0"] / (params["gout"] + 1.0 / params["rf"]))


def closed_response(params, freq):
    """Return the small-signal closed-loop response of the model's node equations at freq.

    The half circuit's X and O nodes, with the capacitances at the run's code:
      (g_x + s c_x) v_x - (g_feedback + s c_feedback) v_o = g_source v_in
      (gm - g_feedback - s c_feedback) v_x + (g_o + s c_o) v_o = 0
    """
    params = check_params(params)
    s = 2j * math.pi * freq
    offset = params["code"] - params["code_ref"]

    def at_code(name):
        return params[name] + params[f"{name}_slope"] * offset + params[f"{name}_curve"] * offset ** 2

    g_source = 1.0 / (params["rs"] + params["rin"])
    y_feedback = 1.0 / params["rf"] + params["gfb"] + s * (at_code("cf") + params["cfb"])
    y_x = g_source + params["gin"] + s * (at_code("cx") + params["cin"]) + y_feedback
    y_o = params["gout"] + s * (at_code("co") + params["cout"]) + y_feedback
    gm = params["gm0"]
    if params["gm_pole_hz"] > 0:
        gm /= 1.0 + s / (2 * math.pi * params["gm_pole_hz"])
    return -g_source * (gm - y_feedback) / (y_x * y_o + y_feedback * (gm - y_feedback))


def closed_gain_db(params, freq):
    """Return the small-signal closed-loop gain in dB of the model's node equations at freq."""
    return 20.0 * math.log10(abs(closed_response(params, freq)))


def check_cascade_params(params):
    """Return the first stage's checked parameters with the second-order stage's, or raise ModelError."""
    first = check_params({name: value for name, value in params.items() if not name.startswith("bq_")})
    given = {name: value for name, value in params.items() if name.startswith("bq_")}
    unknown = sorted(set(given) - set(BIQUAD_PARAMETERS))
    if unknown:
        raise ModelError(f"unknown parameter {', '.join(unknown)}")
    missing = sorted(set(BIQUAD_PARAMETERS) - set(given) - set(BIQUAD_OPTIONAL))
    if missing:
        raise ModelError(f"missing parameter {', '.join(missing)}")
    second = dict(BIQUAD_OPTIONAL)
    for name, value in given.items():
        try:
            second[name] = float(value)
        except (TypeError, ValueError):
            raise ModelError(f"parameter {name} = {value!r} is not a number")
        if not math.isfinite(second[name]):
            raise ModelError(f"parameter {name} = {value!r} is not finite")
    for name in ("bq_rin", "bq_rq", "bq_rfb", "bq_r2"):
        if second[name] <= 0:
            raise ModelError(f"{name} = {second[name]:g} must be positive")
    for name in ("bq_gm1_pole_hz", "bq_gm2_pole_hz"):
        if second[name] < 0:
            raise ModelError(f"{name} = {second[name]:g} must not be negative")
    return {**first, **second}


def biquad_response(params, freq):
    """Return the second-order stage's response from the first stage's output at freq.

    Currents leaving each node of the half circuit, with y_q = 1/rq + s c1, y_2 = s c2, the
    feedback resistor's g_fb = 1/rfb from the other half's output, and y_f, y_in, y_out the OTAs':
      x1: g_in (v_x1 - v_in) + (y_q + y_f1) (v_x1 - v_o1) + g_fb (v_x1 + v_o2) + y_in1 v_x1 = 0
      o1: (y_q + y_f1) (v_o1 - v_x1) + g_2 (v_o1 - v_x2) + y_out1 v_o1 + gm1 v_x1 = 0
      x2: g_2 (v_x2 - v_o1) + (y_2 + y_f2) (v_x2 - v_o2) + y_in2 v_x2 = 0
      o2: (y_2 + y_f2) (v_o2 - v_x2) + g_fb (v_o2 + v_x1) + y_out2 v_o2 + gm2 v_x2 = 0
    """
    checked = check_cascade_params(params)
    s = 2j * math.pi * freq

    def value(name, stage=""):
        return checked[f"bq_{name}{stage}"]

    g_in, g_fb, g_2 = 1 / value("rin"), 1 / value("rfb"), 1 / value("r2")
    y_q, y_2 = 1 / value("rq") + s * value("c1"), s * value("c2")
    y_f, y_in, y_out, gm = {}, {}, {}, {}
    for stage, (x, o) in ((1, ("x1", "o1")), (2, ("x2", "o2"))):
        y_f[stage] = value("gfb", stage) + s * value("cfb", stage)
        y_in[stage] = value("gin", stage) + s * (value("cin", stage) + value(f"c{x}"))
        y_out[stage] = value("gout", stage) + s * (value("cout", stage) + value(f"c{o}"))
        gm[stage] = value("gm", stage)
        if value("gm", f"{stage}_pole_hz") > 0:
            gm[stage] /= 1 + s / (2 * math.pi * value("gm", f"{stage}_pole_hz"))

    # rows x1, o1, x2, o2 of the equations above, in v_x1, v_o1, v_x2, v_o2
    around1, around2 = y_q + y_f[1], y_2 + y_f[2]
    matrix = numpy.array([
        [g_in + around1 + g_fb + y_in[1], -around1, 0, g_fb],
        [gm[1] - around1, around1 + g_2 + y_out[1], -g_2, 0],
        [0, -g_2, g_2 + around2 + y_in[2], -around2],
        [g_fb, 0, gm[2] - around2, around2 + g_fb + y_out[2]]])
    nodes = numpy.linalg.solve(matrix, numpy.array([g_in, 0, 0, 0], dtype=complex))
    return complex(nodes[3])


def cascade_gain_db(params, freq):
    """Return the small-signal gain in dB of the first stage driving the second-order stage."""
    first = {name: value for name, value in params.items() if not name.startswith("bq_")}
    return 20.0 * math.log10(abs(closed_response(first, freq) * biquad_response(params, freq)))


def timing(freq, cycles, settle, step):
    """Return (step, steps a period, settling steps) with the step shrunk to divide the period."""
    if not (math.isfinite(freq) and freq > 0 and math.isfinite(step) and step > 0):
        raise ModelError("frequency and step must be positive numbers")
    if int(cycles) != cycles or cycles < 1:
        raise ModelError(f"cycles = {cycles} is not a whole number of at least 1")
    if not (math.isfinite(settle) and settle >= 0):
        raise ModelError(f"settle = {settle} must not be negative")
    steps_per_period = max(1, round(1.0 / (freq * step)))
    if steps_per_period < LEAST_STEPS_PER_PERIOD:
        raise ModelError(f"step {step:g} s gives {steps_per_period} steps a period, fewer than {LEAST_STEPS_PER_PERIOD}")
    exact = 1.0 / (freq * steps_per_period)
    return exact, steps_per_period, math.ceil(settle / exact - 1e-9)


def compile_model(sources=(SOURCE,), top=TOP, name="bblpf.vvp"):
    """Compile the model into the build folder unless it is up to date, and return the image."""
    image = BUILD / name
    if image.exists() and all(image.stat().st_mtime >= Path(source).stat().st_mtime for source in sources):
        return image
    BUILD.mkdir(parents=True, exist_ok=True)
    log(f"compiling {', '.join(str(Path(source).relative_to(ROOT)) for source in sources)}")

    # Compile under a private name and rename, so that parallel runs never load half an image.
    handle, partial = tempfile.mkstemp(dir=BUILD, suffix=".vvp")
    os.close(handle)
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", partial, *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        os.unlink(partial)
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    os.replace(partial, image)
    return image


def simulate(params, freq, amplitude, cycles, settle, step, seed, out, timeout=600, middle=None):
    """Run the model into the record file out and return the number of samples it wrote.

    With a record file middle, run the cascade instead, and write the first stage's output there.
    """
    if middle is None:
        params = check_params(params)
        image, done, records = compile_model(), DONE, [out]
    else:
        params = check_cascade_params(params)
        image, done, records = compile_model(CASCADE_SOURCES, CASCADE_TOP, "cascade.vvp"), CASCADE_DONE, [out, middle]
    if not math.isfinite(amplitude):
        raise ModelError(f"amplitude = {amplitude} is not a number")
    if int(seed) != seed or not 0 <= seed < 2 ** 63:
        raise ModelError(f"seed = {seed} is not a whole number from 0 to 2^63 - 1")
    step, steps_per_period, settle_steps = timing(freq, cycles, settle, step)

    # pass every value as a plusarg
    values = dict(params, step=step, freq=freq, amplitude=amplitude, settle=settle_steps * step)
    plusargs = [f"+{name}={value:.17g}" for name, value in values.items()]
    plusargs += [f"+cycles={int(cycles)}", f"+seed={int(seed)}", f"+out={out}"]
    if middle is not None:
        plusargs.append(f"+middle={middle}")
    total = settle_steps + int(cycles) * steps_per_period
    log(f"{freq:g} Hz, {amplitude:g} V peak, {steps_per_period} steps of {step:.6g} s a period, {total} steps")

    # Remove a partial record on failure, so that no one reads a cut-off run.
    try:
        result = subprocess.run(["vvp", "-n", str(image)] + plusargs, capture_output=True, text=True, timeout=timeout)
        output = result.stdout + result.stderr
        if result.returncode != 0 or done not in output:
            raise ModelError(f"vvp did not finish (exit code {result.returncode}):\n{output.strip()}")
        if "WARNING" in output or "ERROR" in output:
            raise ModelError(f"vvp complained:\n{output.strip()}")
    except (ModelError, subprocess.TimeoutExpired) as error:
        for record in records:
            Path(record).unlink(missing_ok=True)
        if isinstance(error, subprocess.TimeoutExpired):
            raise ModelError(f"vvp did not finish within {timeout} s")
        raise
    return int(cycles) * steps_per_period


def read_output(out, expected):
    """Return (time, vin, vout) of a record file after checking its length and range."""
    try:
        time, vin, vout = tone.read_record(out)
    except tone.ToneError as error:
        raise ModelError(str(error))
    if len(time) != expected:
        raise ModelError(f"{out} holds {len(time)} samples, expected {expected}")
    if abs(vout).max() > RUNAWAY_VOLTS:
        raise ModelError(f"the output reached {abs(vout).max():.3g} V: the integration ran away")
    return time, vin, vout


def run(params, freq, amplitude, cycles, settle, step, seed=1):
    """Run the model and return (time, vin, vout) arrays over whole periods after settle."""
    BUILD.mkdir(parents=True, exist_ok=True)
    folder = tempfile.mkdtemp(prefix="run_", dir=BUILD)
    try:
        out = os.path.join(folder, "samples.txt")
        samples = simulate(params, freq, amplitude, cycles, settle, step, seed, out)
        return read_output(out, samples)
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def run_cascade(params, freq, amplitude, cycles, settle, step, seed=1):
    """Run the cascade's model and return its time, vin, first stage output vmid and vout arrays."""
    BUILD.mkdir(parents=True, exist_ok=True)
    folder = tempfile.mkdtemp(prefix="cascade_", dir=BUILD)
    try:
        out, middle = os.path.join(folder, "samples.txt"), os.path.join(folder, "middle.txt")
        samples = simulate(params, freq, amplitude, cycles, settle, step, seed, out, middle=middle)
        time, vin, vout = read_output(out, samples)
        time_middle, vin_middle, vmid = read_output(middle, samples)
        if not (numpy.array_equal(time, time_middle) and numpy.array_equal(vin, vin_middle)):
            raise ModelError("the first stage's record does not line up with the cascade's")
        return {"time": time, "vin": vin, "vmid": vmid, "vout": vout}
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="file of 'name = value' lines, SI units")
    parser.add_argument("--freq", type=float, required=True, help="input frequency, Hz")
    parser.add_argument("--amplitude", type=float, required=True, help="input amplitude, differential V peak")
    parser.add_argument("--cycles", type=int, required=True, help="periods to record")
    parser.add_argument("--settle", type=float, required=True, help="time before the record, s")
    parser.add_argument("--step", type=float, required=True, help="time step, s, shrunk to divide the period")
    parser.add_argument("--out", required=True, help="record file of 'time vin_diff vout_diff' lines")
    parser.add_argument("--seed", type=int, default=1, help="noise seed")
    args = parser.parse_args(argv)
    try:
        params = read_params(args.params)
        log(f"read {len(params)} parameters from {args.params}")
        samples = simulate(params, args.freq, args.amplitude, args.cycles, args.settle, args.step, args.seed, args.out)
        time, _, _ = read_output(args.out, samples)
    except ModelError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    log(f"wrote {len(time)} samples to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Real-number model of the third-order filter against the transistors"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
import model_run  # noqa: E402
import tone  # noqa: E402
from cascade_trim import CODE_BITS, cascade_deck, read_codes  # noqa: E402
from model_bench import HIGH_HZ, LOAD_FARADS, LOW_HZ, BenchError, ac_lines, results, run_deck  # noqa: E402

BENCH = "cascade model"
TRIMMED_CODES = {"code": 21, "biquad_code": 29}
LAST_CODE = 63
POINTS = {"vinp": "vinp", "vinn": "vinn", "vxp": "xdut.vxp", "vxn": "xdut.vxn", "outp": "vout1p", "outn": "vout1n",
          "vocm": "vocm", "x1p": "xdut.xbiquad.x1p", "x1n": "xdut.xbiquad.x1n", "o1p": "xdut.xbiquad.o1p",
          "o1n": "xdut.xbiquad.o1n", "x2p": "xdut.xbiquad.x2p", "x2n": "xdut.xbiquad.x2n", "voutp": "voutp",
          "voutn": "voutn"}
NETWORK_NODES = {"in": ("vinp", "vinn"), "x1": ("x1p", "x1n"), "o1": ("o1p", "o1n"), "x2": ("x2p", "x2n"),
                 "out": ("voutp", "voutn")}
NETWORK_LEVELS = {"in": ("outp", "outn"), "x1": ("x1p", "x1n"), "o1": ("o1p", "o1n"), "x2": ("x2p", "x2n"),
                  "out": ("voutp", "voutn")}
CROSSED = {("x1", "out"), ("out", "x1")}

# named branches, and the nodes' capacitances to ground, as the model's parameters
KEPT_BRANCHES = [("x1", "in"), ("x1", "o1"), ("x1", "out"), ("x2", "o1"), ("x2", "out")]
SHUNTS = {"x1": "bq_cx1", "o1": "bq_co1", "x2": "bq_cx2", "out": "bq_co2"}

# branches that the model leaves out, with the largest admittance each may have against the
# smallest branch that it keeps at the same frequency
STRAY_BRANCHES = [("in", "o1"), ("in", "x2"), ("in", "out"), ("x1", "x2"), ("o1", "out")]
STRAY_SHARE = 0.01

# each of the biquad's OTAs, with the instances that the netlist puts in parallel
BIQUAD_OTAS = {1: ("x1", "o1", 1), 2: ("x2", "out", 2)}


# Codes

def bench_codes():
    """The codes of this run: SIGNOFF_CODE and SIGNOFF_BIQUAD_CODE when set, else the tt trim."""
    codes = {}
    for name, default in TRIMMED_CODES.items():
        text = os.environ.get(f"SIGNOFF_{name.upper()}")
        if text is None:
            codes[name] = default
            continue
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"SIGNOFF_{name.upper()} = {text!r} is not a number") from None
        if value != int(value) or not 0 <= value <= LAST_CODE:
            raise BenchError(f"SIGNOFF_{name.upper()} = {text!r} is not a code from 0 to {LAST_CODE}")
        codes[name] = int(value)
    return codes


# Transistor runs

def cascade_run(header, netlist, folder, codes):
    """Operating point and 60 MHz response of the cascade and of its second stage, from cascade_ac's deck.

    The deck keeps cascade_ac's own checks of the supply current and the output common mode.
    """
    text = cascade_deck("cascade_ac", header, netlist, codes["code"], codes["biquad_code"])
    lines = [f"let points = vector({len(POINTS)})"]
    lines += [f"let points[{index}] = v({node})" for index, node in enumerate(POINTS.values())]
    lines += ["echo points $&points", f"ac lin 1 {HIGH_HZ:g} {HIGH_HZ:g}",
              "let response = (v(voutp) - v(voutn))/(v(vinp) - v(vinn))", "let real_part = real(response)",
              "let imag_part = imag(response)", f"echo result gain {HIGH_HZ:g} $&real_part $&imag_part",
              "let response = (v(voutp) - v(voutn))/(v(vout1p) - v(vout1n))", "let real_part = real(response)",
              "let imag_part = imag(response)", f"echo result biquad {HIGH_HZ:g} $&real_part $&imag_part"]
    body, tail = text.rsplit(".endc", 1)
    name = f"cascade_code{codes['code']}_biquad{codes['biquad_code']}"
    output = run_deck(name, body + "\n".join(lines) + "\n.endc" + tail, folder, bench=BENCH)
    ran = read_codes(output)
    if ran != (codes["code"], codes["biquad_code"]):
        raise BenchError(f"{name}.sp ran codes {ran} instead of {(codes['code'], codes['biquad_code'])}")
    found = results(output, 2)
    return read_points(output), found[("gain", HIGH_HZ)], found[("biquad", HIGH_HZ)]


def read_points(text):
    match = re.search(r"(?m)^points (.+)$", text)
    if not match:
        raise BenchError("operating point not printed")
    try:
        values = [float(value) for value in match[1].split()]
    except ValueError:
        raise BenchError(f"operating point garbled: {match[1]}") from None
    if len(values) != len(POINTS) or not all(math.isfinite(value) for value in values):
        raise BenchError(f"operating point garbled: {match[1]}")
    return dict(zip(POINTS, values))


def biquad_amplifier(count):
    """Bias, enable, CMFB and count biquad OTAs in parallel for model_bench.ota_twoport."""
    lines = ["xbias vdd 0 vbn vbp bias", "xbiquad_bias vdd 0 vdd vbp biquad_vbn biquad_vbp enable_b vcmfb vcmfb biquad_bias",
             "xcmfb vdd 0 outp_drive outn_drive vocm biquad_vbn vcmfb cmfb"]
    lines += [f"xota{k} vdd 0 inp_pin inn_pin outp_pin outn_pin biquad_vbn biquad_vbp vcmfb biquad_ota"
              for k in range(count)]
    return lines


def integrator_point(point, x, o):
    """An integrator's OTA pins in model_bench's names: vxp is the pin inn, outp the output it drives."""
    return {"vxp": point[f"{x}p"], "vxn": point[f"{x}n"], "outp": point[f"{o}p"], "outn": point[f"{o}n"],
            "vocm": point["vocm"]}


def biquad_network(header, netlist, point, folder, code):
    """Half-circuit Y matrix of biquad_net over its input, x1, o1, x2 and output nodes."""
    lines = ["vsupply vdd 0 dc {vdd}", f".include {ROOT}/benches/lib/biquad_code.inc", f".param biquad_code={code}",
             "xnet " + " ".join(f"net_{pin}" for pins in NETWORK_NODES.values() for pin in pins)
             + " vdd 0 " + " ".join(f"biquad_code{bit}" for bit in reversed(range(CODE_BITS))) + " 0 biquad_net"]

    # hold each pin at its level in the cascade and drive one pair at a time in antiphase
    for node, pins in NETWORK_NODES.items():
        for pin, level in zip(pins, NETWORK_LEVELS[node]):
            lines.append(f"vdrive_{pin} drive_{pin} 0 dc {point[level]}")
            lines.append(f"vsense_{pin} drive_{pin} net_{pin} 0")
    probes = {f"y{row}": f"(i(vsense_{pins[0]}) - i(vsense_{pins[1]}))" for row, pins in NETWORK_NODES.items()}
    control = []
    for node, (positive, negative) in NETWORK_NODES.items():
        control += ac_lines(node, [(f"vdrive_{positive}", 0), (f"vdrive_{negative}", 180)], probes)
    text = model_bench.head(header, netlist, "Second-order network admittance") + "\n".join(
        lines + [".control", "set num_threads=1", "op"] + control + [".endc", ".end", ""])
    found = results(run_deck(f"biquad_network_code{code}", text, folder, bench=BENCH), 2 * len(NETWORK_NODES) ** 2)
    return {(row, column): {frequency: value for (key, frequency), value in found.items() if key == f"y{row}_{column}"}
            for row in NETWORK_NODES for column in NETWORK_NODES}


# Model parameters

def twoport_parameters(ota, cmfb, stage):
    """A biquad OTA's pi model, with its CMFB's conductance on the output, as the model's parameters."""
    low = model_bench.pi_model(*(ota[name][LOW_HZ] for name in ("y11", "y12", "y21", "y22")), LOW_HZ)
    high = model_bench.pi_model(*(ota[name][HIGH_HZ] for name in ("y11", "y12", "y21", "y22")), HIGH_HZ)
    gm0 = low["gm"][0]
    return {f"bq_gm{stage}": gm0,
            f"bq_gm{stage}_pole_hz": model_bench.gm_pole(gm0, ota["y21"][HIGH_HZ] - ota["y12"][HIGH_HZ], HIGH_HZ),
            f"bq_gin{stage}": low["in"][0], f"bq_cin{stage}": high["in"][1],
            f"bq_gout{stage}": low["out"][0] + cmfb[LOW_HZ].real, f"bq_cout{stage}": high["out"][1],
            f"bq_gfb{stage}": low["fb"][0], f"bq_cfb{stage}": high["fb"][1]}


def shunt(net, node, frequency):
    """Admittance from a node to ground: its row's sum, with the crossed branch counted from the other half."""
    return sum(value[frequency] * (-1 if (node, column) in CROSSED else 1)
               for (row, column), value in net.items() if row == node)


def check_strays(net):
    """Fail when a branch that the model leaves out is not small against those it keeps."""
    for frequency in (LOW_HZ, HIGH_HZ):
        kept = min(abs(net[pair][frequency]) for pair in KEPT_BRANCHES)
        for row, column in STRAY_BRANCHES:
            stray = max(abs(net[(row, column)][frequency]), abs(net[(column, row)][frequency]))
            if not stray <= STRAY_SHARE * kept:
                raise BenchError(f"biquad_net couples {row} and {column} by {stray:.3g} S at {frequency:g} Hz, "
                                 f"which the model leaves out")


def biquad_parameters(net, otas, cmfbs):
    """The second-order stage's parameters: named branches of its network, its OTAs, CMFBs and the load."""
    expected = {(row, column) for row in NETWORK_NODES for column in NETWORK_NODES}
    if set(net) != expected or any(set(value) != {LOW_HZ, HIGH_HZ} for value in net.values()):
        raise BenchError("the biquad network lacks an entry or a frequency")
    check_strays(net)
    omega = 2 * math.pi * HIGH_HZ

    def conductance(row, column):
        return -net[(row, column)][LOW_HZ].real

    def capacitance(row, column):
        return -net[(row, column)][HIGH_HZ].imag / omega

    # the crossed feedback resistor joins x1 to the other half's output, so its entry has the other sign
    params = {"bq_rin": 1 / conductance("x1", "in"), "bq_rq": 1 / conductance("x1", "o1"),
              "bq_rfb": 1 / -conductance("x1", "out"), "bq_r2": 1 / conductance("x2", "o1"),
              "bq_c1": capacitance("x1", "o1"), "bq_c2": capacitance("x2", "out")}
    for node, name in SHUNTS.items():
        params[name] = shunt(net, node, HIGH_HZ).imag / omega

    # add the OTAs, each CMFB's capacitance on its output and the load
    for stage, (_, output, _) in BIQUAD_OTAS.items():
        params.update(twoport_parameters(otas[stage], cmfbs[stage], stage))
        params[SHUNTS[output]] += cmfbs[stage][HIGH_HZ].imag / omega
    params["bq_co2"] += LOAD_FARADS
    return params


def first_stage_parameters(ota, cmfb, net, biquad_net, code):
    """The first stage's parameters inside the cascade: the biquad's input in place of the 1 pF load.

    The biquad's input resistor ends at its first integrator's virtual ground, so the first stage
    sees the input row of biquad_net as a load to ground. The current that x1's own swing sends
    back through it is about 5% of that load's at 60 MHz; leaving it out moves the cascade's gain
    there by about 0.01 dB at tt.
    """
    omega = 2 * math.pi * HIGH_HZ
    params = model_bench.model_parameters(ota, cmfb, net, 0.0, 0.0)
    params["co"] += biquad_net[("in", "in")][HIGH_HZ].imag / omega - LOAD_FARADS
    params["gout"] += biquad_net[("in", "in")][LOW_HZ].real
    params.update(model_run.FLAT_TABLES, code=code, code_ref=code)
    return params


# Model run

def model_gain(params):
    """The model's 60 MHz gain in dB, of the cascade and of the second-order stage alone."""
    run = model_run.run_cascade(params, HIGH_HZ, 0.1, 20, 300e-9, 5e-12)
    cascade_db = tone.gain(run["time"], run["vin"], run["vout"], HIGH_HZ)[0]
    biquad_db = cascade_db - tone.gain(run["time"], run["vin"], run["vmid"], HIGH_HZ)[0]
    return cascade_db, biquad_db


def gain_error_db(model_db, transistors_db):
    return abs(model_db - transistors_db)


# Entry

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/cascade_model"))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not Path(header).exists() or not Path(netlist).exists():
        print(f"{BENCH}: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's files")
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(model_bench.KIT_INIT, folder / ".spiceinit")
    try:
        codes = bench_codes()
        print(f"{BENCH}: codes {codes['code']} and {codes['biquad_code']} at "
              f"{os.environ.get('SIGNOFF_CORNER', 'this corner')}", flush=True)
        point, reference, reference_biquad = cascade_run(header, netlist, folder, codes)

        # read the first stage's blocks at the cascade's operating point
        ota = model_bench.ota_twoport(header, netlist, point, folder)
        cmfb = model_bench.cmfb_load(header, netlist, point, folder)
        net = model_bench.network(header, netlist, point, folder, codes["code"])

        # read the second-order stage's blocks, each OTA at its own integrator's pins
        otas, cmfbs = {}, {}
        for stage, (x, o, count) in BIQUAD_OTAS.items():
            pins = integrator_point(point, x, o)
            otas[stage] = model_bench.ota_twoport(header, netlist, pins, folder, biquad_amplifier(count),
                                                  f"biquad_twoport{stage}")
            cmfbs[stage] = model_bench.cmfb_load(header, netlist, pins, folder, f"biquad_cmfb{stage}")
        biquad_net = biquad_network(header, netlist, point, folder, codes["biquad_code"])

        params = first_stage_parameters(ota, cmfb, net, biquad_net, codes["code"])
        params.update(biquad_parameters(biquad_net, otas, cmfbs))
        (folder / "cascade.params").write_text("".join(f"{name} = {float(value)!r}\n"
                                                       for name, value in params.items()))
        print(f"{BENCH}: parameters in {folder / 'cascade.params'}", flush=True)

        # compare the model's gain with the transistors'
        model_db, biquad_db = model_gain(params)
        transistors_db = 20 * math.log10(abs(reference))
        report = {"cascade_gain_err_db": gain_error_db(model_db, transistors_db),
                  "model_cascade_60mhz_db": model_db, "transistors_cascade_60mhz_db": transistors_db,
                  "model_biquad_60mhz_db": biquad_db,
                  "transistors_biquad_60mhz_db": 20 * math.log10(abs(reference_biquad)),
                  "closed_form_cascade_60mhz_db": model_run.cascade_gain_db(params, HIGH_HZ)}
    except (BenchError, model_run.ModelError, tone.ToneError, OSError, ZeroDivisionError,
            subprocess.TimeoutExpired) as error:
        print(f"{BENCH}: {type(error).__name__}: {error}")
        return 1
    for name, value in codes.items():
        print(f"{name} = {value}")
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

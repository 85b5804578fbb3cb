#!/usr/bin/env python3
"""Corner bank trim search"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from model_bench import KIT_INIT, BenchError, bench_deck, figures, run_deck  # noqa: E402

TARGET_MHZ = 20.0
FIRST_CODE = 0
LAST_CODE = 63
CODE_BITS = 6
COLD_C = -40.0
HOT_C = 85.0
NOMINAL_C = 27.0
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
CODE_PINS = re.compile(r"(?m)^code_pins (.*)$")


class TrimError(Exception):
    pass


# Search arithmetic

def trim_search(corner_at, target=TARGET_MHZ, first=FIRST_CODE, last=LAST_CODE):
    """Code whose corner lies nearest the target, with every corner probed on the way.

    The corner must fall as the code rises. An exact tie goes to the higher code, whose larger
    feedback capacitor gives the loop more phase margin.
    """
    probed = {}

    def probe(code):
        if code not in probed:
            probed[code] = corner_at(code)
        return probed[code]

    # bracket the target between the last code at or above it and the first below it
    above, below = first - 1, last + 1
    while below - above > 1:
        middle = (above + below) // 2
        if probe(middle) >= target:
            above = middle
        else:
            below = middle
    if above < first:
        raise TrimError(f"no code reaches {target:g} MHz: the corner at code {first} is only "
                        f"{probed[first]:.4g} MHz, so the whole bank lies below it")
    if below > last and probed[last] > target:
        raise TrimError(f"no code reaches {target:g} MHz: the corner at code {last} is still "
                        f"{probed[last]:.4g} MHz, so the whole bank lies above it")

    # take the nearer of the pair, then its neighbours for the step
    candidates = [code for code in (above, below) if first <= code <= last]
    code = min(candidates, key=lambda candidate: (abs(probed[candidate] - target), -candidate))
    for neighbour in (code - 1, code + 1):
        if first <= neighbour <= last:
            probe(neighbour)
    check_falling(probed)
    return code, probed


def check_falling(probed):
    """Refuse a table whose corner does not fall strictly from each probed code to the next."""
    codes = sorted(probed)
    for lower, higher in zip(codes, codes[1:]):
        if not probed[higher] < probed[lower]:
            raise TrimError(f"the corner does not fall with the code: {probed[lower]:.6g} MHz at code {lower}, "
                            f"{probed[higher]:.6g} MHz at code {higher}")


def step_pct(probed, code):
    """Largest corner step from the code to a probed neighbour, in % of the corner at the code."""
    steps = [abs(probed[neighbour] - probed[code]) for neighbour in (code - 1, code + 1) if neighbour in probed]
    if not steps:
        raise TrimError(f"no neighbour of code {code} was simulated")
    return 100 * max(steps) / probed[code]


def drift_pct(tuned, other):
    """Change from the tuned corner to another, in % of the tuned corner."""
    return 100 * (other - tuned) / tuned


# Simulator output

def read_figure(text, name, positive=True):
    """One finite figure printed as 'name = number', above zero unless told otherwise."""
    found = figures(text.replace('"', ""))
    value = found.get(name)
    if value is None:
        raise BenchError(f"no {name} printed")
    if not math.isfinite(value) or (positive and value <= 0):
        raise BenchError(f"{name} printed as {value}")
    return value


def read_temperature(text):
    """Temperature that every analysis of the run reported."""
    found = {float(value) for value in TEMPERATURE.findall(text)}
    if len(found) != 1:
        raise BenchError(f"expected one analysis temperature, found {sorted(found) or 'none'}")
    return found.pop()


def read_code(text):
    """Code on the filter's pins in the operating point, from vdd and the pins code5 to code0."""
    match = CODE_PINS.search(text)
    if not match:
        raise BenchError("code pins not printed")
    try:
        supply, *pins = (float(value) for value in match[1].split())
    except ValueError:
        raise BenchError(f"code pins garbled: {match[1]}") from None
    if len(pins) != CODE_BITS or not supply > 0:
        raise BenchError(f"code pins garbled: {match[1]}")
    code = 0
    for pin in pins:
        level = pin / supply
        if min(abs(level), abs(level - 1)) > 0.05:
            raise BenchError(f"code pin at {pin:.4g} V with the supply at {supply:.4g} V")
        code = 2 * code + round(level)
    return code


# Decks

def trim_deck(bench, header, netlist, code, temperature=None):
    """A project bench on the corner's files, at one code and optionally another temperature.

    Both lines go after the code include, which follows the header. ngspice keeps the last
    .param and the last .temp of a deck, so placed before either they would be ignored silently.
    """
    lines = [f".param code={code}"]
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    text = bench_deck(bench, header, netlist, "\n".join(lines))

    # read the code back from the first operating point
    readback = ["setplot op1", f"let pins = vector({CODE_BITS + 1})", "let pins[0] = v(vdd)"]
    readback += [f"let pins[{CODE_BITS - bit}] = v(code{bit})" for bit in reversed(range(CODE_BITS))]
    readback.append("echo code_pins $&pins")
    head, tail = text.rsplit(".endc", 1)
    return head + "\n".join(readback) + "\n.endc" + tail


def run(name, text, folder, code, temperature):
    """Run one deck and return its output once the code and temperature are confirmed."""
    output = run_deck(name, text, folder, bench="bank trim")
    ran_code, ran_temperature = read_code(output), read_temperature(output)
    if ran_code != code:
        raise BenchError(f"{name}.sp ran code {ran_code} instead of {code}")
    if abs(ran_temperature - temperature) > 0.01:
        raise BenchError(f"{name}.sp ran at {ran_temperature:g} C instead of {temperature:g} C")
    return output


class Filter:
    """Filter benches at one corner, counted as they run."""

    def __init__(self, header, netlist, folder, temperature):
        self.header, self.netlist, self.folder, self.temperature = header, netlist, folder, temperature
        self.runs = 0

    def corner(self, code, temperature=None):
        name = f"filter_ac_code{code}" if temperature is None else f"filter_ac_code{code}_{temperature:g}c"
        text = trim_deck("filter_ac", self.header, self.netlist, code, temperature)
        ran_at = self.temperature if temperature is None else temperature
        value = read_figure(run(name, text, self.folder, code, ran_at), "f3db_mhz")
        self.runs += 1
        print(f"bank trim: code {code} at {ran_at:g} C gives a corner of {value:.4f} MHz", flush=True)
        return value

    def phase_margin(self, code):
        text = trim_deck("ota_loop", self.header, self.netlist, code)
        value = read_figure(run(f"ota_loop_code{code}", text, self.folder, code, self.temperature), "pm_deg",
                            positive=False)
        self.runs += 1
        print(f"bank trim: code {code} gives a loop phase margin of {value:.2f} deg", flush=True)
        return value


# Entry

def corner_setup(default_folder):
    """Run folder, header, netlist, temperature and name of signoff's corner, from its environment."""
    folder = Path(os.environ.get("SIGNOFF_DIR", default_folder))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not Path(header).exists() or not Path(netlist).exists():
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's files")
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_TEMP must give the corner's temperature") from None
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT_INIT, folder / ".spiceinit")
    return folder, header, netlist, temperature, os.environ.get("SIGNOFF_CORNER", "this corner")


def main():
    try:
        folder, header, netlist, temperature, corner = corner_setup(ROOT / "build/bank_trim")
    except BenchError as error:
        print(f"bank trim: {error}")
        return 1
    print(f"bank trim: searching codes {FIRST_CODE} to {LAST_CODE} for {TARGET_MHZ:g} MHz at {corner}", flush=True)

    bench = Filter(header, netlist, folder, temperature)
    report = {}
    try:
        code, probed = trim_search(bench.corner)
        report["trim_code"] = code
        report["tuned_mhz"] = probed[code]
        report["step_pct"] = step_pct(probed, code)
        report["tuned_pm_deg"] = bench.phase_margin(code)

        # hold the code found at 27 C over temperature
        if temperature == NOMINAL_C:
            cold, hot = bench.corner(code, COLD_C), bench.corner(code, HOT_C)
            report.update(tuned_cold_mhz=cold, tuned_hot_mhz=hot, drift_cold_pct=drift_pct(probed[code], cold),
                          drift_hot_pct=drift_pct(probed[code], hot))
    except (BenchError, TrimError) as error:
        print(f"bank trim: {type(error).__name__}: {error}")
        return 1
    except subprocess.TimeoutExpired as error:
        print(f"bank trim: {error}")
        return 1
    print(f"bank trim: {bench.runs} runs, filter corners at codes "
          + ", ".join(f"{key}: {value:.4f}" for key, value in sorted(probed.items())), flush=True)

    print(f"trim_code = {report.pop('trim_code')}")
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Trim of the third-order filter's two banks"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from bank_trim import (TARGET_MHZ, TrimError, corner_setup, read_figure, read_temperature,  # noqa: E402
                       step_pct, trim_search)
from model_bench import BenchError, run_deck  # noqa: E402

BIQUAD_DEFAULT_CODE = 29
CODE_BITS = 6
PINS = re.compile(r"(?m)^code_pins (.*)$")
CASCADE_FIGURES = ("gain_db", "f3db_mhz", "peaking_db", "atten_60mhz_db", "biquad_q", "biquad_f0_mhz")


# Decks

def cascade_deck(bench, header, netlist, code, biquad_code):
    """A cascade bench on the corner's files at both codes, which read their pins back.

    The codes follow the last code include: ngspice keeps a deck's last .param, so a code set
    ahead of it would be overridden silently.
    """
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, body = text.split("\n", 1)
    body, count = re.subn(r"(?m)^\.include\s+lib/biquad_code\.inc\s*$",
                          lambda match: (f".include {ROOT}/benches/lib/biquad_code.inc\n"
                                         f".param code={code} biquad_code={biquad_code}"), body)
    if count != 1:
        raise BenchError(f"{bench}.sp includes lib/biquad_code.inc {count} times")
    body = re.sub(r"(?m)^\.include\s+\.\./(\S+)\s*$", lambda match: f".include {ROOT}/{match[1]}", body)
    body = re.sub(r"(?m)^\.include\s+(lib/\S+)\s*$", lambda match: f".include {ROOT}/benches/{match[1]}", body)
    body = f".include {header}\n.include {netlist}\n" + body

    # read both codes back from the first operating point
    names = [f"code{bit}" for bit in reversed(range(CODE_BITS))]
    names += [f"biquad_code{bit}" for bit in reversed(range(CODE_BITS))]
    readback = ["setplot op1", f"let pins = vector({len(names) + 1})", "let pins[0] = v(vdd)"]
    readback += [f"let pins[{index + 1}] = v({name})" for index, name in enumerate(names)]
    readback.append("echo code_pins $&pins")
    head, tail = body.rsplit(".endc", 1)
    return title + "\n" + head + "\n".join(readback) + "\n.endc" + tail


def read_codes(text):
    """Codes of the first stage and of the second-order stage on their pins."""
    match = PINS.search(text)
    if not match:
        raise BenchError("code pins not printed")
    try:
        supply, *pins = (float(value) for value in match[1].split())
    except ValueError:
        raise BenchError(f"code pins garbled: {match[1]}") from None
    if len(pins) != 2 * CODE_BITS or not supply > 0:
        raise BenchError(f"code pins garbled: {match[1]}")
    codes = []
    for word in (pins[:CODE_BITS], pins[CODE_BITS:]):
        code = 0
        for pin in word:
            level = pin / supply
            if min(abs(level), abs(level - 1)) > 0.05:
                raise BenchError(f"code pin at {pin:.4g} V with the supply at {supply:.4g} V")
            code = 2 * code + round(level)
        codes.append(code)
    return tuple(codes)


class Cascade:
    """Cascade benches at one corner, counted as they run."""

    def __init__(self, header, netlist, folder, temperature):
        self.header, self.netlist, self.folder, self.temperature = header, netlist, folder, temperature
        self.runs = 0

    def run(self, bench, code, biquad_code):
        name = f"{bench}_code{code}_biquad{biquad_code}"
        output = run_deck(name, cascade_deck(bench, self.header, self.netlist, code, biquad_code), self.folder,
                          bench="cascade trim")
        ran = read_codes(output)
        if ran != (code, biquad_code):
            raise BenchError(f"{name}.sp ran codes {ran} instead of {(code, biquad_code)}")
        ran_temperature = read_temperature(output)
        if abs(ran_temperature - self.temperature) > 0.01:
            raise BenchError(f"{name}.sp ran at {ran_temperature:g} C instead of {self.temperature:g} C")
        self.runs += 1
        return output

    def first_corner(self, code):
        value = read_figure(self.run("cascade_ac", code, BIQUAD_DEFAULT_CODE), "first_f3db_mhz")
        print(f"cascade trim: first stage at code {code} gives {value:.4f} MHz", flush=True)
        return value

    def response(self, code, biquad_code):
        output = self.run("cascade_ac", code, biquad_code)
        found = {name: read_figure(output, name, positive=name not in ("peaking_db", "gain_db"))
                 for name in CASCADE_FIGURES}
        print(f"cascade trim: codes {code} and {biquad_code} give a corner of {found['f3db_mhz']:.4f} MHz", flush=True)
        return found

    def margins(self, code, biquad_code):
        output = self.run("cascade_loop", code, biquad_code)
        return {name: read_figure(output, name, positive=False) for name in ("pm_deg", "cm_pm_deg")}


# Entry

def main():
    try:
        folder, header, netlist, temperature, corner = corner_setup(ROOT / "build/cascade_trim")
    except BenchError as error:
        print(f"cascade trim: {error}")
        return 1
    print(f"cascade trim: trimming both stages for {TARGET_MHZ:g} MHz at {corner}", flush=True)

    bench = Cascade(header, netlist, folder, temperature)
    report = {}
    try:
        # trim the first stage inside the cascade, then the second-order stage for the whole
        code, _ = trim_search(bench.first_corner)
        responses = {}

        def cascade_corner(biquad_code):
            responses[biquad_code] = bench.response(code, biquad_code)
            return responses[biquad_code]["f3db_mhz"]

        biquad_code, probed = trim_search(cascade_corner)
        report["trim_code"] = code
        report["biquad_trim_code"] = biquad_code
        report.update(responses[biquad_code])
        report["biquad_step_pct"] = step_pct(probed, biquad_code)
        report.update(bench.margins(code, biquad_code))
    except (BenchError, TrimError) as error:
        print(f"cascade trim: {type(error).__name__}: {error}")
        return 1
    except subprocess.TimeoutExpired as error:
        print(f"cascade trim: {error}")
        return 1
    print(f"cascade trim: {bench.runs} runs", flush=True)

    for name in ("trim_code", "biquad_trim_code"):
        print(f"{name} = {report.pop(name)}")
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

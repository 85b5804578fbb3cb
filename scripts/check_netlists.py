#!/usr/bin/env python3
"""Parse each cell netlist in ngspice with the kit's typical models"""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
CELLS = ["bias", "ota", "cmfb", "rcnet", "bblpf", "biquad_ota", "biquad_net", "biquad_bias", "biquad", "bblpf3"]


def main():
    folder = Path(tempfile.mkdtemp(prefix="bblpf_build_"))
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
    lines = ["Netlist check"]
    lines += [f".lib {KIT}/models/corner{name}.lib {section}" for name, section in
              (("MOSlv", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ"))]
    lines += [f".include {ROOT}/cells/{cell}.spice" for cell in CELLS]

    # instantiate the top level once so that every subcircuit is expanded
    lines += ["vsupply vdd 0 1.2", "vin_p vinp 0 0.9", "vin_n vinn 0 0.9", "vref vocm 0 0.8",
              "vcode code 0 1.2", "rcode code code_pin 1k",
              "xdut vdd 0 vinp vinn voutp voutn vocm code_pin 0 code_pin 0 code_pin 0 bblpf",
              "xdut3 vdd 0 vinp vinn vout1p vout1n vout3p vout3n vocm code_pin 0 code_pin 0 code_pin 0 vdd",
              "+ code_pin 0 code_pin 0 code_pin 0 bblpf3",
              ".control", "set num_threads=1", "op", "print v(voutp) v(voutn) v(vout3p) v(vout3n)", ".endc", ".end"]
    deck = folder / "check.sp"
    deck.write_text("\n".join(lines) + "\n")
    print(f"parsing {', '.join(CELLS)} in {folder}", flush=True)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    errors = [line for line in (done.stdout + done.stderr).split("\n") if line.lower().startswith("error")]
    if done.returncode != 0 or errors or "v(voutp) =" not in done.stdout or "v(vout3p) =" not in done.stdout:
        print("\n".join(errors or (done.stdout + done.stderr).split("\n")[-20:]))
        print("netlist check FAILED")
        return 1
    print("netlist check passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Table-driven stand-in for ngspice"""

import json
import os
import re
import sys
from pathlib import Path

# expand one level of includes, as far as the files exist, so that the last .param and .temp win
lines = []
for line in Path(sys.argv[-1]).read_text().split("\n"):
    match = re.match(r"^\.include\s+(\S+)\s*$", line)
    if match and Path(match[1]).is_file():
        lines += Path(match[1]).read_text().split("\n")
    else:
        lines.append(line)
deck = "\n".join(lines)

code = int(float(re.findall(r"(?m)^\.param code=(\S+)", deck)[-1]))
temperature = float(re.findall(r"(?m)^\.temp (\S+)", deck)[-1])
supply = float(re.findall(r"(?m)^\.param vdd=(\S+)", deck)[-1])
corners = json.loads(os.environ["FAKE_CORNERS"])
fault = os.environ.get("FAKE_FAULT", "")

# answer the filter bench or the loop bench, at 27 C where the temperature is stuck
shown = 27.0 if fault == "stuck_temperature" else temperature
print(f"Doing analysis at TEMP = {shown:f} and TNOM = 27.000000")
if fault == "error":
    print("Error: simulation interrupted")
    sys.exit(1)
if deck.startswith("OTA in the closed loop"):
    print(f"pm_deg = {os.environ.get('FAKE_PM_DEG', '70.5')}")
elif fault == "garbled":
    print("f3db_mhz = 2o.1")
elif fault != "silent":
    print(f"f3db_mhz = {corners[f'{temperature:g}'][code]!r}")

# report the pins, which a stuck code holds at 27
shown = 27 if fault == "stuck_code" else code
pins = " ".join(f"{supply * ((shown >> bit) & 1):g}" for bit in reversed(range(6)))
print(f"code_pins {supply:g} {pins}")

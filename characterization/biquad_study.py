#!/usr/bin/env python3
"""Topology and OTA size study of the second-order stage, on transistors"""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
FOLDER = ROOT / "build/biquad_study"
RESULTS = ROOT / "characterization/biquad_study.txt"
F0_HZ = 20e6
WORKERS = int(os.environ.get("STUDY_WORKERS", "4"))
RESULT = re.compile(r"^RESULT (.*)$", re.M)

# process, supply, temperature and passives of each point
CORNERS = {
    "tt": ("tt", 1.2, 27, "typ"),
    "ss_cold": ("ss", 1.14, -40, "wcs"),
    "ss_hot": ("ss", 1.14, 85, "wcs"),
    "ff_hot": ("ff", 1.32, 85, "bcs"),
    "slow_crossing": ("ss", 1.32, -40, "bcs"),
    "fast_crossing": ("ff", 1.14, 85, "wcs"),
}

# candidate OTAs: pair source fingers of 8.8 um, pair m, tail units of 25 uA, load slices a half, load m
CANDIDATES = {
    "first stage's OTA": None,
    "m=4 pair, 800 uA": dict(fingers=8, pair_m=4, tail_units=32, slices=24, load_m=2, neutralizer=0.5),
    "m=2 pair, 800 uA": dict(fingers=8, pair_m=2, tail_units=32, slices=24, load_m=2, neutralizer=0.5),
    "m=2 pair, 800 uA, quarter dummy": dict(fingers=8, pair_m=2, tail_units=32, slices=24, load_m=2, neutralizer=0.25),
}

# topologies: the OTA instances of the output amplifier, and the capacitor that sets R
STUDIES = [
    ("Tow-Thomas, first stage's OTA", "tow_thomas", "first stage's OTA", 1, 0.2e-12),
    ("Tow-Thomas, m=4", "tow_thomas", "m=4 pair, 800 uA", 2, 0.8e-12),
    ("Tow-Thomas, m=2", "tow_thomas", "m=2 pair, 800 uA", 2, 0.8e-12),
    ("Tow-Thomas, m=2, quarter dummy, 1 pF", "tow_thomas", "m=2 pair, 800 uA, quarter dummy", 2, 1.0e-12),
    ("multiple feedback, m=2, 0.2 pF", "multiple_feedback", "m=2 pair, 800 uA", 2, 0.2e-12),
    ("multiple feedback, m=2, 0.4 pF", "multiple_feedback", "m=2 pair, 800 uA", 2, 0.4e-12),
]


# Netlists

def scaled_ota(fingers, pair_m, tail_units, slices, load_m, neutralizer):
    """The first stage's OTA topology with its units counted again."""
    source, drain = 8.8 * fingers, 8.8 * fingers * pair_m
    dummy, dummy_fingers = drain * neutralizer, max(1, round(fingers * pair_m * neutralizer))
    lines = [".subckt study_ota vdd vss inp inn outp outn vbn vbp vcmfb",
             f"xtail tail vbn vss vss sg13_lv_nmos w={10 * tail_units}u l=1u ng={tail_units}"]
    for side, gate, middle, output in (("p", "inp", "xp", "outn"), ("n", "inn", "xn", "outp")):
        lines.append(f"xs{side} {middle} {gate} tail vss sg13_lv_nmos w={source:g}u l=0.15u ng={fingers}")
        lines.append(f"xd{side} {output} {gate} {middle} vss sg13_lv_nmos w={drain:g}u l=0.15u ng={fingers * pair_m}")
    lines.append(f"xnp inp outp inp vss sg13_lv_nmos w={dummy:g}u l=0.15u ng={dummy_fingers}")
    lines.append(f"xnn inn outn inn vss sg13_lv_nmos w={dummy:g}u l=0.15u ng={dummy_fingers}")
    for half, gate in (("f", "vbp"), ("c", "vcmfb")):
        for side, output in (("p", "outp"), ("n", "outn")):
            lines.append(f"xl{half}s{side} y{half}{side} {gate} vdd vdd sg13_lv_pmos w={5 * slices}u l=0.3u ng={slices}")
            lines.append(f"xl{half}d{side} {output} {gate} y{half}{side} vdd sg13_lv_pmos "
                         f"w={5 * slices * load_m}u l=0.3u ng={slices * load_m}")
    lines.append(".ends study_ota")
    return "\n".join(lines)


def ota_text(candidate):
    sizes = CANDIDATES[candidate]
    if sizes is None:
        return (ROOT / "cells/ota.spice").read_text().replace("ota vdd vss", "study_ota vdd vss", 1).replace(
            ".ends ota", ".ends study_ota")
    return scaled_ota(**sizes)


def header(corner):
    process, supply, temperature, passives = CORNERS[corner]
    return "\n".join([f".lib {KIT}/models/cornerMOSlv.lib mos_{process}", f".lib {KIT}/models/cornerRES.lib res_{passives}",
                      f".lib {KIT}/models/cornerCAP.lib cap_{passives}", ".option method=gear reltol=1e-4",
                      f".temp {temperature}", f".param vdd={supply}"])


def network(topology, outputs, capacitance):
    """The stage around its OTAs, with ideal R and C so that only the OTAs move Q and f0."""
    extra = "".join(f"xo2_{index} vdd 0 x2n x2p o2p o2n vbn vbp cm2 study_ota\n" for index in range(1, outputs))
    if topology == "tow_thomas":
        resistance = 1 / (2 * math.pi * F0_HZ * capacitance)
        return f"""xo1 vdd 0 x1n x1p o1p o1n vbn vbp cm1 study_ota
xc1 vdd 0 o1p o1n vocm vbn cm1 cmfb
xo2 vdd 0 x2n x2p o2p o2n vbn vbp cm2 study_ota
{extra}xc2 vdd 0 o2p o2n vocm vbn cm2 cmfb
rinp in_p x1p {resistance:g}
rinn in_n x1n {resistance:g}
c1p x1p o1p {capacitance:g}
c1n x1n o1n {capacitance:g}
rqp x1p o1p {resistance:g}
rqn x1n o1n {resistance:g}
rfp o2n x1p {resistance:g}
rfn o2p x1n {resistance:g}
r2p o1p x2p {resistance:g}
r2n o1n x2n {resistance:g}
c2p x2p o2p {capacitance:g}
c2n x2n o2n {capacitance:g}
"""
    # equal resistors and C1 = 9 C2 give Q = 1 with an ideal amplifier
    resistance = 1 / (2 * math.pi * F0_HZ * 3 * capacitance)
    return f"""xo2 vdd 0 x2n x2p o2p o2n vbn vbp cm2 study_ota
{extra}xc2 vdd 0 o2p o2n vocm vbn cm2 cmfb
r1p in_p ap {resistance:g}
r1n in_n an {resistance:g}
r2p ap o2p {resistance:g}
r2n an o2n {resistance:g}
r3p ap x2p {resistance:g}
r3n an x2n {resistance:g}
c1p ap 0 {9 * capacitance:g}
c1n an 0 {9 * capacitance:g}
c2p x2p o2p {capacitance:g}
c2n x2n o2n {capacitance:g}
"""


RESPONSE = """
.control
set num_threads=1
op
let idd_ma = -i(vsupply)*1e3
echo "RESULT idd_ma=$&idd_ma"
ac dec 200 100k 2g
let h = v(o2p) - v(o2n)
let magnitude = mag(h)
let phase = cph(h)*180/pi
let turn = phase[0] - phase
meas ac f0 when turn=90 rise=1
meas ac at_f0 find magnitude at=f0
let q = at_f0/magnitude[0]
let relative = 20*log10(magnitude/magnitude[0])
meas ac peak max relative
echo "RESULT f0=$&f0 q=$&q peak=$&peak"
noise v(o2p, o2n) vdiff dec 10 100k 10meg
setplot noise1
let noise = inoise_spectrum[10]*1e9
echo "RESULT noise_nv=$&noise"
.endc
.end
"""

LOOP = """
.control
set num_threads=1
op
alter vdiff acmag=0
alter vprobe_p acmag=0.5
alter vprobe_n acmag=0.5
alter vprobe_n acphase=180
ac dec 100 100k 5g
set vplot = $curplot
let la = v(o2pi) - v(o2ni)
let lb = v(o2p) - v(o2n)
alter vprobe_p acmag=0
alter vprobe_n acmag=0
alter iprobe_p acmag=0.5
alter iprobe_n acmag=0.5
alter iprobe_n acphase=180
ac dec 100 100k 5g
let lab = i(vprobe_p) - i(vprobe_n)
let loop_tv = -{$vplot}.la/{$vplot}.lb
let loop_ti = -lab/(1 + lab)
let loop_t = (loop_tv*loop_ti - 1)/(loop_tv + loop_ti + 2)
let loop_mag = mag(loop_t)
let loop_phase = cph(loop_t)*180/pi
meas ac crossover when loop_mag=1 fall=1
meas ac phase_at find loop_phase at=crossover
let margin = 180 + phase_at
echo "RESULT crossover=$&crossover margin=$&margin"
.endc
.end
"""


def deck(corner, topology, candidate, outputs, capacitance, loop):
    body = network(topology, outputs, capacitance)
    if loop:
        body = re.sub(r"(?m)^(xo2\S*) vdd 0 x2n x2p o2p o2n", r"\1 vdd 0 x2n x2p o2pi o2ni", body)
        body += ("vprobe_p o2pi o2p dc 0 ac 0\nvprobe_n o2ni o2n dc 0 ac 0\n"
                 "iprobe_p 0 o2p dc 0 ac 0\niprobe_n 0 o2n dc 0 ac 0\n")
    cells = (ROOT / "cells/bias.spice").read_text() + (ROOT / "cells/cmfb.spice").read_text()
    return "\n".join([f"Second-order stage study at {corner}", header(corner), cells, ota_text(candidate),
                      "vsupply vdd 0 dc {vdd}", "xbias vdd 0 vbn vbp bias", "vin_cm in_cm 0 dc 0.8",
                      "vdiff diff 0 dc 0 ac 1", "ein_p in_p in_cm diff 0 0.5", "ein_n in_n in_cm diff 0 -0.5",
                      "vref vocm 0 dc 0.8", "cload o2p o2n 1p", body, LOOP if loop else RESPONSE])


def run(job):
    name, corner, loop = job
    _, topology, candidate, outputs, capacitance = next(study for study in STUDIES if study[0] == name)
    tag = re.sub(r"\W+", "_", f"{name}_{corner}_{'loop' if loop else 'response'}")
    path = FOLDER / f"{tag}.sp"
    path.write_text(deck(corner, topology, candidate, outputs, capacitance, loop))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=FOLDER, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    (FOLDER / f"{tag}.log").write_text(done.stdout + done.stderr)
    found = {}
    for line in RESULT.findall(done.stdout):
        for key, value in re.findall(r"(\w+)=(\S+)", line):
            found[key] = float(value)
    expected = {"crossover", "margin"} if loop else {"idd_ma", "f0", "q", "peak", "noise_nv"}
    if done.returncode != 0 or not expected <= set(found):
        raise RuntimeError(f"{tag}: no figures, see {FOLDER / (tag + '.log')}")
    print(f"biquad study: {name} at {corner} done", flush=True)
    return job, found


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", FOLDER / ".spiceinit")
    jobs = [(study[0], corner, loop) for study in STUDIES for corner in CORNERS for loop in (False, True)]
    figures = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        for (name, corner, loop), found in pool.map(run, jobs):
            figures.setdefault((name, corner), {}).update(found)

    # tabulate, one line a study and corner
    lines = ["# Second-order stage study: ideal R and C, f0 of the ideal network 20 MHz, Q 1",
             "# Written by characterization/biquad_study.py (make biquad-study). The output amplifier's loop is",
             "# broken at its outputs by double injection; its crossover is the feedback factor times the loaded UGF.",
             "# Noise is referred to the stage's differential input at 1 MHz, resistors included.",
             f"{'study':40s} {'corner':14s} {'f0_MHz':>7s} {'Q':>6s} {'peak_dB':>7s} {'cross_MHz':>9s} "
             f"{'cross/f0':>8s} {'PM_deg':>6s} {'idd_mA':>6s} {'noise_nV':>8s}"]
    for name, *_ in STUDIES:
        for corner in CORNERS:
            value = figures[(name, corner)]
            lines.append(f"{name:40s} {corner:14s} {value['f0'] / 1e6:7.2f} {value['q']:6.3f} {value['peak']:7.2f} "
                         f"{value['crossover'] / 1e6:9.0f} {value['crossover'] / F0_HZ:8.1f} {value['margin']:6.1f} "
                         f"{value['idd_ma']:6.2f} {value['noise_nv']:8.1f}")
    RESULTS.write_text("\n".join(lines) + "\n")
    print(f"biquad study: wrote {RESULTS}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Datasheet curves of the filter"""

import io
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import noise_sum

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/bblpf.toml"
WORK = ROOT / "build" / "datasheet"
FIGURES = ROOT / "doc" / "figures"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLORS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ss_hot": "#d62728", "ff_hot": "#ff7f0e"}
JOBS = 2
RUN_TIMEOUT = 900
SOURCE_NOTE = "extracted OTA; bias, CMFB and network from their schematics (signoff sim)"
SWING_TARGETS = tuple(round(-0.25 + 0.0125 * index, 4) for index in range(41))
NOISE_SWEEP = "dec 20 10k 100meg"
BANK_CODES = tuple(range(0, 64, 7))
FIGURE_LIMIT = 100 * 1024
VALUE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

# ngspice keeps running after these, so a run that prints one is void
# A singular-matrix warning is left out: at ss_hot the first operating-point attempt of filter_ac
# warns on a network node and gmin stepping then completes, as in signoff's own run. A stepping
# that does not complete prints 'failed'.
FAILURE_MARKERS = ("error", "failed", "aborted", "no such", "not available",
                   "timestep too small", "no convergence")


class PlotError(RuntimeError):
    pass


def check_log(text):
    for line in text.splitlines():
        if VALUE.match(line.strip()):
            continue
        lowered = line.lower()
        if any(marker in lowered for marker in FAILURE_MARKERS):
            raise PlotError(f"simulator reported: {line.strip()}")


def printed_values(text):
    """The last value printed under each name, as 'name = number'."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def line_figures(tail, bench, where):
    """The figures of one line that signoff sim printed after 'BENCH CORNER: ', as {name: number}."""
    if "ERROR" in tail or "ngspice:" in tail:
        raise PlotError(f"signoff sim {bench} failed at {where}: {tail}")
    figures = {}
    for item in tail.split(", "):
        name, _, value = item.partition("=")
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return figures


def signoff_figures(text, bench, corner):
    """The figures that signoff sim printed for one corner, as {name: number}."""
    for line in text.splitlines():
        head, separator, tail = line.partition(": ")
        if separator and head.split()[:2] == [bench, corner]:
            return line_figures(tail, bench, corner)
    raise PlotError(f"signoff sim printed no figures for {bench} at {corner}")


def run_sim(bench, at=(), name=None, timeout=RUN_TIMEOUT):
    """Run one bench at every corner through signoff, into a folder of our own, and return its output."""
    name = name or bench
    out = WORK / f"signoff.{name}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), "-j", str(JOBS),
               "--out", str(out.relative_to(ROOT))]
    for setting in at:
        command += ["--at", setting]
    print(f"running {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    (WORK / f"signoff.{name}.log").write_text(result.stdout + result.stderr)
    lines = result.stdout.splitlines()
    unmeasured = [line for line in lines if line.startswith("row ") and ", not measured" in line]
    if unmeasured or result.returncode not in (0, 1):
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise PlotError(f"signoff sim {bench} exited with {result.returncode}")

    # Accept exit 1 when every figure was measured, because --corner also judges a row kept to tt
    # (the corner_freq_tt row) at the other corners and reports it missed there.
    if result.returncode == 1:
        print("  signoff sim exited 1 on row verdicts alone, every figure measured:", flush=True)
        for line in lines:
            if line.startswith("row ") and ", missed" in line:
                print(f"    {line}", flush=True)
    return out, result.stdout


def simulate(bench, at=()):
    out, text = run_sim(bench, at)
    return out, {corner: signoff_figures(text, bench, corner) for corner in CORNERS}


def insert_before_end(text, lines):
    if text.count("\n.endc\n") != 1:
        raise PlotError("the deck does not hold exactly one control section")
    return text.replace("\n.endc\n", "\n" + "\n".join(lines) + "\n.endc\n")


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise PlotError(f"the deck holds {text.count(old)} copies of {old!r}, expected one")
    return text.replace(old, new)


def rerun(out, bench, corner, folder_name, edit):
    """Rerun the deck that signoff wrote for one corner, edited, in a folder of our own."""
    written = out / "spec" / bench / folder_name
    cells = (written / "cells.spice").read_text()
    if "* ota, extracted" not in cells.split(".subckt", 1)[0]:
        raise PlotError(f"{written}: the OTA is not the extracted one; run make extract")
    folder = WORK / bench / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(written / "cells.spice", folder / "cells.spice")
    (folder / "run.sp").write_text(edit((written / "run.sp").read_text()))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(out / "spice"))
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise PlotError(f"{bench} at {corner} ran over {RUN_TIMEOUT} s") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PlotError(f"ngspice exited with {result.returncode} in {folder}")
    check_log(result.stdout + result.stderr)
    print(f"  reran {bench} at {corner}", flush=True)
    return folder, result.stdout


def rerun_all(out, bench, edit, suffix=""):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        runs = {corner: pool.submit(rerun, out, bench, corner, corner + suffix, edit) for corner in CORNERS}
        return {corner: future.result() for corner, future in runs.items()}


def read_columns(path, count):
    """The numeric rows of a wrdata file as columns, header lines skipped."""
    if not path.exists():
        raise PlotError(f"{path} was not written")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not re.match(r"^[-+0-9.]", words[0]):
            continue
        if len(words) != count:
            raise PlotError(f"{path.name}: {len(words)} columns, expected {count}")
        rows.append([float(word) for word in words])
    if len(rows) < 10:
        raise PlotError(f"{path} holds {len(rows)} rows")
    columns = list(zip(*rows))
    if not all(math.isfinite(value) for column in columns for value in column):
        raise PlotError(f"{path} holds a value that is not finite")
    return columns


def read_raw_points(path):
    """Every point of an ngspice ASCII raw file with real values, as a list of {vector: value}."""
    lines = path.read_text().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise PlotError(f"{path}: not an ngspice ASCII raw file") from None
    names = [line.split("\t")[2] for line in lines[start:start + count]]
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (count + 1):
        raise PlotError(f"{path}: {len(numbers)} numbers for {points} points of {count} vectors")
    table = []
    for point in range(points):
        chunk = numbers[point * (count + 1) + 1:(point + 1) * (count + 1)]
        table.append(dict(zip(names, (float(word) for word in chunk))))
    return table


def check_figures(bench, corner, mine, theirs, names):
    for name in names:
        if name not in mine or name not in theirs:
            raise PlotError(f"{bench} at {corner}: {name} missing from the rerun or from signoff")
        if abs(mine[name] - theirs[name]) > 1e-4 * max(abs(theirs[name]), 1e-3):
            raise PlotError(f"{bench} at {corner}: the rerun gives {name} = {mine[name]:.6g}, "
                            f"signoff {theirs[name]:.6g}")


def response_data():
    print("frequency response (filter_ac)", flush=True)
    out, figures = simulate("filter_ac")
    edit = lambda text: insert_before_end(text, ["set wr_singlescale", "wrdata response.txt response_db"])  # noqa: E731
    data = {}
    for corner, (folder, stdout) in rerun_all(out, "filter_ac", edit).items():
        check_figures("filter_ac", corner, printed_values(stdout), figures[corner],
                      ("idd_op_ma", "gain_db", "f3db_mhz"))
        frequency, gain = read_columns(folder / "response.txt", 2)
        data[corner] = (frequency, gain, figures[corner]["f3db_mhz"])
    return data


def swing_data():
    print("gain across the swing (ota_swing)", flush=True)
    out, figures = simulate("ota_swing")
    targets = " ".join(f"{target:g}" for target in SWING_TARGETS)
    edit = lambda text: replace_once(  # noqa: E731
        text, "foreach target -0.25 -0.1875 -0.125 -0.0625 0 0.0625 0.125 0.1875 0.25",
        f"foreach target {targets}")
    point = re.compile(r"^swing point at (\S+) V: gain (\S+)$", re.M)
    data = {}
    for corner, (folder, stdout) in rerun_all(out, "ota_swing", edit).items():
        check_figures("ota_swing", corner, printed_values(stdout), figures[corner], ("tail_ma", "cm_error_mv"))
        points = {float(target): float(gain) for target, gain in point.findall(stdout)}
        if sorted(points) != sorted(SWING_TARGETS):
            raise PlotError(f"ota_swing at {corner}: {len(points)} of {len(SWING_TARGETS)} swing points")

        # check the bench's own nine points against the rerun
        written = (out / "spec" / "ota_swing" / corner / "run.log").read_text()
        for target, gain in point.findall(written):
            if abs(points[float(target)] / float(gain) - 1) > 1e-4:
                raise PlotError(f"ota_swing at {corner}: the rerun's gain at {target} V differs from signoff's")
        vods = sorted(points)
        data[corner] = (vods, [20 * math.log10(points[vod]) for vod in vods], figures[corner]["min_gain_db"])
    return data


def noise_data():
    print("input-referred noise (ota_noise)", flush=True)
    out, figures = simulate("ota_noise")

    def edit(text):
        text = replace_once(text, "ac lin 1 1meg 1meg", f"ac {NOISE_SWEEP}")
        return replace_once(text, "noise v(voutp,voutn) vseries lin 1 1meg 1meg 1",
                            f"noise v(voutp,voutn) vseries {NOISE_SWEEP} 1")

    data = {}
    for corner, (folder, stdout) in rerun_all(out, "ota_noise", edit).items():
        check_figures("ota_noise", corner, printed_values(stdout), figures[corner], ("tail_ma",))
        frequencies, densities = [], []
        for vectors in read_raw_points(folder / "noise.raw"):
            try:
                counted, excluded = noise_sum.input_noise(vectors, {"xnet"})
            except noise_sum.NoiseError as error:
                raise PlotError(f"ota_noise at {corner}: {error}") from None
            if not excluded > 0:
                raise PlotError(f"ota_noise at {corner}: the network's resistors made no noise")
            frequencies.append(vectors["frequency"])
            densities.append(counted * 1e9)

        # check the 1 MHz point against the bench's figure
        nearest = min(range(len(frequencies)), key=lambda index: abs(math.log(frequencies[index] / 1e6)))
        if abs(frequencies[nearest] / 1e6 - 1) > 1e-3 or abs(densities[nearest] / figures[corner]["vn_nv"] - 1) > 1e-3:
            raise PlotError(f"ota_noise at {corner}: {densities[nearest]:.4g} nV/rtHz at 1 MHz against the "
                            f"bench's {figures[corner]['vn_nv']:.4g}")
        data[corner] = (frequencies, densities, figures[corner]["vn_nv"])
    return data


def startup_data():
    print("start-up after a 1 us supply ramp (startup)", flush=True)
    out, figures = simulate("startup", at=("tramp=1u",))
    edit = lambda text: insert_before_end(text, [  # noqa: E731
        "let tail_current = i(vtail)", "let output_cm = (v(voutp) + v(voutn))/2",
        "set wr_singlescale", "wrdata startup.txt tail_current output_cm"])
    data = {}
    for corner, (folder, stdout) in rerun_all(out, "startup", edit, suffix="_tramp_1u").items():
        check_figures("startup", corner, printed_values(stdout), figures[corner],
                      ("tail_final_ma", "cm_final", "bias_settle_us", "cm_settle_us"))
        data[corner] = (*read_columns(folder / "startup.txt", 3), figures[corner])
    return data


def bank_figures(text, bench):
    """Figures that signoff sim printed for each corner and code, as {corner: {code: figures}}."""
    found = {corner: {} for corner in CORNERS}
    for line in text.splitlines():
        head, separator, tail = line.partition(": ")
        words = head.split()
        if not separator or len(words) != 3 or words[0] != bench or not words[2].startswith("code="):
            continue
        found[words[1]][round(float(words[2][len("code="):]))] = line_figures(tail, bench, head)
    for corner in CORNERS:
        if sorted(found[corner]) != sorted(BANK_CODES):
            raise PlotError(f"signoff sim {bench} printed codes {sorted(found[corner])} at {corner}")
    return found


def bank_data():
    print("corner bank over its codes (filter_ac, ota_loop)", flush=True)
    codes = ",".join(str(code) for code in BANK_CODES)
    data = {}
    for bench, name in (("filter_ac", "f3db_mhz"), ("ota_loop", "pm_deg")):
        _, text = run_sim(bench, [f"code={codes}"], f"{bench}.bank", 4 * RUN_TIMEOUT)
        found = bank_figures(text, bench)
        for corner in CORNERS:
            if any(name not in found[corner][code] for code in BANK_CODES):
                raise PlotError(f"{bench} printed no {name} at {corner} for some code")
            data.setdefault(corner, {})[name] = [found[corner][code][name] for code in BANK_CODES]
    return data


def save_small(figure, path):
    from PIL import Image

    # quantize to a small palette to keep every figure well under its limit
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True)
    size = path.stat().st_size
    if size > FIGURE_LIMIT:
        raise PlotError(f"{path.name} is {size // 1024} kB, over {FIGURE_LIMIT // 1024} kB")
    print(f"  wrote {path.relative_to(ROOT)} ({size // 1024} kB)", flush=True)


def titled(axes, title):
    axes.set_title(f"{title}\n{SOURCE_NOTE}", fontsize=8.5)


def draw_response(plt, data):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        frequency, gain, corner_mhz = data[corner]
        kept = [(f, g) for f, g in zip(frequency, gain) if 1e5 <= f <= 1e9 * 1.0001]
        axes.semilogx([f for f, _ in kept], [g for _, g in kept], color=COLORS[corner], linewidth=1.2,
                      label=f"{corner}, -3 dB at {corner_mhz:.2f} MHz")
    axes.set_xlim(1e5, 1e9)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential gain (dB)")
    titled(axes, "Closed-loop response, voutp - voutn over vinp - vinn, 1 pF load")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7.5)
    figure.tight_layout()
    return figure


def draw_swing(plt, data):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        vods, gains, least = data[corner]
        axes.plot(vods, gains, "o-", color=COLORS[corner], markersize=2.5, linewidth=1.2,
                  label=f"{corner}, least {least:.2f} dB")
    axes.axhline(28, color="k", linestyle="--", linewidth=0.8, label="limit, 28 dB")
    axes.set_xlim(-0.25, 0.25)
    axes.set_xlabel("Differential output, voutp - voutn (V)")
    axes.set_ylabel("Loaded OTA gain at 1 kHz (dB)")
    titled(axes, "OTA loaded gain across the output swing, in the closed loop")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7.5)
    figure.tight_layout()
    return figure


def draw_noise(plt, data):
    from matplotlib import ticker

    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        frequencies, densities, at_1mhz = data[corner]
        axes.loglog(frequencies, densities, color=COLORS[corner], linewidth=1.2,
                    label=f"{corner}, {at_1mhz:.2f} nV/rtHz at 1 MHz")
    axes.set_xlim(1e4, 1e8)
    values = [value for corner in CORNERS for value in data[corner][1]]
    axes.set_ylim(min(2.0, min(values) * 0.9), max(50.0, max(values) * 1.1))
    axes.yaxis.set_major_locator(ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
    axes.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(ticker.NullFormatter())
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (nV/rtHz)")
    titled(axes, "OTA input-referred noise, network resistors excluded")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7.5)
    figure.tight_layout()
    return figure


def draw_startup(plt, data):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    for corner in CORNERS:
        times, tail, common, figures = data[corner]
        microseconds = [value * 1e6 for value in times]
        upper.plot(microseconds, [value * 1e3 for value in tail], color=COLORS[corner], linewidth=1.1,
                   label=f"{corner}, {figures['tail_final_ma']:.2f} mA")
        lower.plot(microseconds, common, color=COLORS[corner], linewidth=1.1,
                   label=f"{corner}, {figures['cm_final']:.3f} V")
    for axes in (upper, lower):
        axes.axvspan(0, 1, color="0.9", linewidth=0)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=6.5, loc="lower right")
    upper.set_ylabel("Tail current (mA)", fontsize=8)
    lower.set_ylabel("Output common mode (V)", fontsize=8)
    lower.set_xlabel("Time (us); the supply ramps from 0 V over the shaded first microsecond")
    lower.set_xlim(0, max(value * 1e6 for value in data[CORNERS[0]][0]))
    titled(upper, "Start-up: OTA tail current and output common mode")
    figure.tight_layout()
    return figure


def draw_bank(plt, data):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True)
    for corner in CORNERS:
        upper.plot(BANK_CODES, data[corner]["f3db_mhz"], "o-", color=COLORS[corner], markersize=2.5,
                   linewidth=1.1, label=corner)
        lower.plot(BANK_CODES, data[corner]["pm_deg"], "o-", color=COLORS[corner], markersize=2.5,
                   linewidth=1.1, label=corner)
    upper.axhspan(19.4, 20.6, color="0.85", linewidth=0, label="19.4 to 20.6 MHz")
    lower.axhline(60, color="k", linestyle="--", linewidth=0.8, label="60 deg")
    upper.set_ylabel("-3 dB corner (MHz)", fontsize=8)
    lower.set_ylabel("Loop phase margin (deg)", fontsize=8)
    lower.set_xlabel("Code on code5 to code0")
    lower.set_xlim(0, 63)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=6.5)
    titled(upper, "Corner bank: corner and loop phase margin against the code")
    figure.tight_layout()
    return figure


def main():
    started = time.monotonic()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    WORK.mkdir(parents=True, exist_ok=True)
    FIGURES.mkdir(parents=True, exist_ok=True)
    plots = (("datasheet_response.png", response_data, draw_response),
             ("datasheet_swing.png", swing_data, draw_swing),
             ("datasheet_noise.png", noise_data, draw_noise),
             ("datasheet_startup.png", startup_data, draw_startup),
             ("datasheet_bank.png", bank_data, draw_bank))
    for name, gather, draw in plots:
        figure = draw(plt, gather())
        save_small(figure, FIGURES / name)
        plt.close(figure)
    print(f"datasheet plots done in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, OSError, subprocess.TimeoutExpired) as error:
        print(f"datasheet plots failed: {error}", file=sys.stderr)
        sys.exit(1)

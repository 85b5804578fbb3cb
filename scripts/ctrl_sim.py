#!/usr/bin/env python3
"""Logic testbenches of the corner bank control in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_run  # noqa: E402

SOURCES = [ROOT / "model/bblpf.sv", ROOT / "rtl/ctrl.sv"]
PARAMS = ROOT / "tests/cases/ctrl_model_tt.params"
EXPECTED = ROOT / "tests/cases/ctrl_expected_tt.txt"
MODEL_STEP = 10e-12
FIGURE = re.compile(r"^(\w+) = (.*)$")
TIMEOUT = 600


class SimError(Exception):
    pass


def read_figures(text, names, bench):
    """Return the named figures of a testbench's output, each a whole number printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in names:
            if match[1] in found:
                raise SimError(f"{bench} printed {match[1]} twice")
            if not re.fullmatch(r"\d+", match[2].strip()):
                raise SimError(f"{bench} printed {match[1]} = {match[2]!r}, not a count")
            found[match[1]] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise SimError(f"{bench} printed no {', '.join(missing)}")
    if f"{bench}: done" not in text:
        raise SimError(f"{bench} did not finish")
    return found


def run_bench(top, bench_file, folder, plusargs=()):
    """Compile one testbench with the RTL and the model, run it, and return its output."""
    image = folder / f"{top}.vvp"
    sources = [str(path) for path in SOURCES + [bench_file]]
    print(f"ctrl_sim: compiling {top}", flush=True)
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + sources,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SimError(f"iverilog failed on {top}:\n{done.stdout}{done.stderr}")
    print(f"ctrl_sim: running {top}", flush=True)
    try:
        done = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SimError(f"{top} did not finish within {TIMEOUT} s") from None
    output = done.stdout + done.stderr
    (folder / f"{top}.log").write_text(output)
    if done.returncode != 0:
        raise SimError(f"{top} exited with {done.returncode}:\n{output.strip()}")
    return output


def model_plusargs(params_path, expected_path):
    """Plusargs of the model at the bench's step, noise off, and of the expected gains."""
    params = model_run.read_params(params_path)
    params.update(vn=0.0, step=MODEL_STEP)
    return [f"+{name}={value:.17g}" for name, value in params.items()] + ["+seed=1", f"+expected={expected_path}"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    params_path = Path(argv[0]) if argv else PARAMS
    expected_path = Path(argv[1]) if len(argv) > 1 else EXPECTED
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/ctrl_sim"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if not expected_path.is_file():
            raise SimError(f"no expected gains at {expected_path}")
        output = run_bench("ctrl_tb", ROOT / "benches/ctrl/ctrl_tb.sv", folder,
                           model_plusargs(params_path, expected_path))
        for line in output.splitlines():
            if "FAIL" in line:
                print(line)
        found = read_figures(output, ("checks", "failures"), "ctrl_tb")
        output = run_bench("ctrl_reset_tb", ROOT / "benches/ctrl/ctrl_reset_tb.sv", folder)
        found.update(read_figures(output, ("reset_unknowns",), "ctrl_reset_tb"))
    except (SimError, model_run.ModelError) as error:
        print(f"ctrl_sim: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

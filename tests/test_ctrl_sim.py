"""Control testbench runner"""

import shutil
import subprocess
import sys
import tomllib

import pytest

import spice

sys.path.insert(0, str(spice.ROOT / "scripts"))
import ctrl_sim  # noqa: E402

SCRIPT = spice.ROOT / "scripts/ctrl_sim.py"
EXPECTED = spice.ROOT / "tests/cases/ctrl_expected_tt.txt"
OUTPUT = "ctrl_tb: code 26 gives 3.298 dB\nchecks = 43\nfailures = 2\nctrl_tb: done\n"


def test_figures_are_read():
    print("reading checks and failures from a bench's output")
    assert ctrl_sim.read_figures(OUTPUT, ("checks", "failures"), "ctrl_tb") == {"checks": 43, "failures": 2}


@pytest.mark.parametrize("broken", [
    OUTPUT.replace("failures = 2\n", ""),
    OUTPUT.replace("failures = 2", "failures = two"),
    OUTPUT.replace("failures = 2", "failures = -1"),
    OUTPUT + "failures = 0\n",
    OUTPUT.replace("ctrl_tb: done\n", ""),
])
def test_missing_garbled_or_repeated_figures_fail(broken):
    print("checking that a bad bench output is refused")
    with pytest.raises(ctrl_sim.SimError):
        ctrl_sim.read_figures(broken, ("checks", "failures"), "ctrl_tb")


def run_script(*arguments, folder):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SIGNOFF_DIR": str(folder)})
    print(done.stdout)
    return done


def test_bench_counts_a_wrong_expectation(tmp_path):
    print("shifting the expected gain of every code by 1 dB, which every response check must catch")
    shifted = tmp_path / "shifted.txt"
    lines = []
    for line in EXPECTED.read_text().splitlines():
        if line.startswith("#"):
            lines.append(line)
        else:
            code, gain = line.split()
            lines.append(f"{code} {float(gain) + 1.0:.6f}")
    shifted.write_text("\n".join(lines) + "\n")
    done = run_script(ctrl_sim.PARAMS, shifted, folder=tmp_path)
    assert done.returncode == 0
    found = ctrl_sim.read_figures(done.stdout + "ctrl_tb: done", ("checks", "failures"), "ctrl_tb")
    assert found["failures"] == 6
    assert found["checks"] >= 10


def test_bench_catches_a_code_law_of_the_wrong_sign(tmp_path):
    print("giving each code the expected gain of its mirror code, as a swapped sign of the law would")
    table = [line.split() for line in EXPECTED.read_text().splitlines() if not line.startswith("#")]
    gains = {int(code): gain for code, gain in table}
    mirrored = tmp_path / "mirrored.txt"
    mirrored.write_text("".join(f"{code} {gains[63 - code]}\n" for code in gains))
    done = run_script(ctrl_sim.PARAMS, mirrored, folder=tmp_path)
    assert done.returncode == 0
    found = ctrl_sim.read_figures(done.stdout + "ctrl_tb: done", ("checks", "failures"), "ctrl_tb")

    # six responses off, and the five moves between them the wrong way
    assert found["failures"] == 11


def test_bench_without_its_expectation_fails(tmp_path):
    print("checking that a missing expected-gain file stops the bench")
    done = run_script(ctrl_sim.PARAMS, tmp_path / "none.txt", folder=tmp_path)
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_bench_with_a_garbled_expectation_fails(tmp_path):
    print("checking that a garbled expected-gain file stops the bench")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 6.6\n26 three\n")
    done = run_script(ctrl_sim.PARAMS, garbled, folder=tmp_path)
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def copy_for_fault(tmp_path):
    """A copy of the RTL, the testbenches, the model and the scripts that a fault can be applied to."""
    copy = tmp_path / "copy"
    for folder in ("rtl", "benches/ctrl", "model", "scripts", "tests/cases"):
        shutil.copytree(spice.ROOT / folder, copy / folder)
    return copy


@pytest.mark.parametrize("fault", ["ctrl_split_edge", "ctrl_enable_unsynced"])
def test_planted_fault_applies_and_fails_the_bench(tmp_path, fault):
    print(f"applying {fault} to a copy and running the bench on it")
    copy = copy_for_fault(tmp_path)
    patch = spice.ROOT / "tests/faults" / f"{fault}.patch"
    assert patch.read_text().startswith("Deliberate test bug:")
    done = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-F0", "-i", str(patch)], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([sys.executable, str(copy / "scripts/ctrl_sim.py")], capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path / "run")})
    print(done.stdout)
    assert done.returncode == 0
    found = ctrl_sim.read_figures(done.stdout + "ctrl_tb: done", ("checks", "failures"), "ctrl_tb")
    assert found["failures"] > 0


def test_fault_list_matches_the_configuration():
    print("checking that every ctrl fault patch is a [[fault]] of signoff/ctrl.toml")
    config = tomllib.loads((spice.ROOT / "signoff/ctrl.toml").read_text())
    listed = {fault["patch"] for fault in config["fault"] if fault["fails"] == "spec:ctrl_bench_failures"}
    planted = {f"tests/faults/{path.name}" for path in (spice.ROOT / "tests/faults").glob("ctrl_*.patch")}
    assert listed == planted

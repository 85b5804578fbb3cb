"""Trim search of the corner bank"""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import spice

sys.path.insert(0, str(spice.ROOT / "scripts"))
import bank_trim  # noqa: E402
from model_bench import BenchError  # noqa: E402

CASES = Path(__file__).parent / "cases"
CODES = range(64)


def reciprocal(code):
    """Corner of a bank whose capacitance rises linearly with the code, 26.8 MHz at code 0 and 13.0 at 63."""
    return 1000 / (37.3 + 0.629 * code)


def linear(start, slope):
    return lambda code: start + slope * code


class Counted:
    def __init__(self, corner):
        self.corner, self.codes = corner, []

    def __call__(self, code):
        assert code in CODES
        self.codes.append(code)
        return self.corner(code)


def search(corner):
    counted = Counted(corner)
    code, probed = bank_trim.trim_search(counted)
    print(f"code {code} at {probed[code]:.4f} MHz after probing {counted.codes}")
    assert len(counted.codes) == len(set(counted.codes))
    return code, probed, counted.codes


# Search on monotonic tables

def test_known_table_gives_its_code_and_step():
    code, probed, codes = search(reciprocal)
    assert code == 20
    assert code == min(CODES, key=lambda each: abs(reciprocal(each) - 20))
    assert probed[code] == pytest.approx(20.0481, abs=1e-4)
    assert bank_trim.step_pct(probed, code) == pytest.approx(1.2771, abs=1e-4)
    assert {19, 21} <= set(codes)
    assert len(codes) <= 8


def test_step_takes_the_larger_neighbour():
    probed = {9: 21.0, 10: 20.0, 11: 19.6}
    assert bank_trim.step_pct(probed, 10) == pytest.approx(5.0)
    probed = {9: 20.4, 10: 20.0, 11: 19.0}
    assert bank_trim.step_pct(probed, 10) == pytest.approx(5.0)


@pytest.mark.parametrize("start, slope", [(26.8, -0.2), (30.0, -0.3), (21.0, -0.02), (40.0, -0.4)])
def test_every_table_within_eight_probes(start, slope):
    corner = linear(start, slope)
    code, probed, codes = search(corner)
    assert code == min(CODES, key=lambda each: (abs(corner(each) - 20), -each))
    assert len(codes) <= 8


# Tables that never reach the target

@pytest.mark.parametrize("corner, side", [(linear(30.0, -0.15), "above"), (linear(19.9, -0.1), "below")])
def test_table_that_misses_the_target_fails(corner, side):
    with pytest.raises(bank_trim.TrimError, match=f"lies {side} it"):
        search(corner)


# Ties between the two codes around the target

@pytest.mark.parametrize("upper, lower, expected", [
    (20.25, 19.75, 41),
    (20.24, 19.75, 40),
    (20.25, 19.76, 41),
    (20.1, 19.7, 40),
    (20.3, 19.9, 41),
])
def test_tie_and_near_tie(upper, lower, expected):
    def corner(code):
        return upper + 0.5 * (40 - code) if code <= 40 else lower - 0.5 * (code - 41)

    code, probed, _ = search(corner)
    assert code == expected
    assert probed[40] == upper and probed[41] == lower


# Ends of the code range

@pytest.mark.parametrize("start", [20.1, 20.0])
def test_lowest_code(start):
    code, probed, _ = search(linear(start, -0.3))
    assert code == 0
    assert set(probed) >= {0, 1} and -1 not in probed
    assert bank_trim.step_pct(probed, 0) == pytest.approx(100 * 0.3 / start)


@pytest.mark.parametrize("end", [19.9, 20.0])
def test_highest_code(end):
    code, probed, _ = search(lambda each: end + 0.3 * (63 - each))
    assert code == 63
    assert set(probed) >= {62, 63} and 64 not in probed
    assert bank_trim.step_pct(probed, 63) == pytest.approx(100 * 0.3 / end)


# Tables that do not fall with the code

def test_rise_among_the_probed_codes_fails():
    # codes 20 and 21 swapped, so the corner rises where the search ends
    def corner(code):
        return reciprocal({20: 21, 21: 20}.get(code, code))

    with pytest.raises(bank_trim.TrimError, match="does not fall"):
        search(corner)


def test_flat_step_fails():
    def corner(code):
        return reciprocal(20) if code == 21 else reciprocal(code)

    with pytest.raises(bank_trim.TrimError, match="does not fall"):
        search(corner)


def test_rise_away_from_the_probes_is_not_seen():
    # the search sees only the codes it probes, so a bump at codes 50 and 51 passes
    def corner(code):
        return reciprocal({50: 51, 51: 50}.get(code, code))

    code, _, codes = search(corner)
    assert code == 20
    assert not {50, 51} & set(codes)


# Drift

def test_drift_sign_and_size():
    assert bank_trim.drift_pct(20.0, 21.3) == pytest.approx(6.5)
    assert bank_trim.drift_pct(20.0, 18.6) == pytest.approx(-7.0)


# Simulator output

@pytest.mark.parametrize("text", [
    "idd_op_ma = 2.05\n",
    "f3db_mhz = 2o.05\n",
    "f3db_mhz = nan\n",
    "f3db_mhz = -20.05\n",
    "f3db_mhz = 0\n",
    "f3db_mhz =\n",
])
def test_missing_or_garbled_corner_fails(text):
    with pytest.raises(BenchError):
        bank_trim.read_figure(text, "f3db_mhz")


def test_corner_is_read():
    assert bank_trim.read_figure('gain_db = 6.09\n"f3db_mhz = 20.0518"\n', "f3db_mhz") == 20.0518


def test_negative_phase_margin_is_a_figure():
    assert bank_trim.read_figure("pm_deg = -12.5\n", "pm_deg", positive=False) == -12.5
    with pytest.raises(BenchError):
        bank_trim.read_figure("pm_deg = nan\n", "pm_deg", positive=False)


def test_code_pins_are_decoded():
    assert bank_trim.read_code("code_pins 1.2 6.8e-08 1.2 1.2 1.2 6.8e-08 6.8e-08\n") == 28
    assert bank_trim.read_code("code_pins 1.14 1.14 0 0 0 0 1.14\n") == 33
    for text in ["", "code_pins 1.2 0 1.2 1.2 1.2 0\n", "code_pins 1.2 0 0.6 1.2 1.2 0 0\n", "code_pins 1.2 0 x 0 0 0 0\n"]:
        with pytest.raises(BenchError):
            bank_trim.read_code(text)


def test_temperature_is_read():
    text = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
    assert bank_trim.read_temperature(text * 2) == -40.0
    for text in ["", text + "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"]:
        with pytest.raises(BenchError):
            bank_trim.read_temperature(text)


# Decks

def test_code_and_temperature_follow_the_header(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    text = bank_trim.trim_deck("filter_ac", header, netlist, 41, -40.0)
    lines = text.split("\n")
    assert lines[0] == "Filter frequency response"
    at = {line: index for index, line in enumerate(lines)}
    assert at[f".include {header}"] < at[f".include {spice.ROOT}/benches/lib/code.inc"] < at[".param code=41"]
    assert at[".param code=41"] < at[".temp -40"] < at[".control"]
    assert lines.index("echo code_pins $&pins") < lines.index(".endc")
    assert ".temp" not in bank_trim.trim_deck("ota_loop", header, netlist, 41)


# Whole bench on a stand-in simulator

def bench(tmp_path, temperature=27, fault="", scale=None):
    """Run the bench with a table-driven ngspice on the path, and return its exit status and output."""
    tools = tmp_path / "bin"
    tools.mkdir()
    shutil.copy(CASES / "fake_ngspice.py", tools / "ngspice")
    (tools / "ngspice").chmod(0o755)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(f"* corner\n.temp {temperature}\n.param vdd=1.2\n")
    netlist.write_text("* cells\n")
    scale = scale or {27: 1.0, -40: 1.06, 85: 0.93}
    corners = {f"{key:g}": [factor * reciprocal(code) for code in CODES] for key, factor in scale.items()}
    folder = tmp_path / "run"
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(folder),
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_TEMP=str(temperature),
                       SIGNOFF_CORNER="test", FAKE_CORNERS=json.dumps(corners), FAKE_FAULT=fault)
    done = subprocess.run([sys.executable, str(spice.ROOT / "scripts/bank_trim.py")], capture_output=True, text=True,
                          env=environment, timeout=120)
    print(done.stdout, done.stderr)
    return done.returncode, spice.values(done.stdout), done.stdout, folder


def test_bench_prints_the_figures(tmp_path):
    status, found, _, folder = bench(tmp_path)
    assert status == 0
    assert found["trim_code"] == 20
    assert found["tuned_mhz"] == pytest.approx(20.0481, abs=1e-4)
    assert found["step_pct"] == pytest.approx(1.2771, abs=1e-4)
    assert found["tuned_pm_deg"] == 70.5
    assert found["tuned_cold_mhz"] == pytest.approx(1.06 * 20.0481, abs=1e-3)
    assert found["drift_cold_pct"] == pytest.approx(6.0, abs=1e-4)
    assert found["drift_hot_pct"] == pytest.approx(-7.0, abs=1e-4)
    assert len(list(folder.glob("filter_ac_code*.sp"))) <= 8 + 2


def test_bench_away_from_27_c_leaves_out_the_drift(tmp_path):
    status, found, _, _ = bench(tmp_path, temperature=85, scale={85: 0.93})
    assert status == 0
    assert found["trim_code"] == min(CODES, key=lambda code: abs(0.93 * reciprocal(code) - 20))
    assert "drift_cold_pct" not in found and "drift_hot_pct" not in found


@pytest.mark.parametrize("fault, message", [
    ("error", "failed"),
    ("garbled", "no f3db_mhz"),
    ("silent", "no f3db_mhz"),
    ("stuck_code", "ran code 27"),
    ("stuck_temperature", "ran at 27 C instead of -40 C"),
])
def test_bench_fails_on_a_bad_run(tmp_path, fault, message):
    status, found, output, _ = bench(tmp_path, fault=fault)
    assert status != 0
    assert message in output
    assert "trim_code" not in found


def test_bench_fails_when_no_code_reaches_the_target(tmp_path):
    status, found, output, _ = bench(tmp_path, scale={27: 0.7, -40: 0.7, 85: 0.7})
    assert status != 0
    assert "no code reaches 20 MHz" in output
    assert "trim_code" not in found


def test_bench_without_its_files_fails(tmp_path):
    done = subprocess.run([sys.executable, str(spice.ROOT / "scripts/bank_trim.py")], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27",
                               "SIGNOFF_HEADER": str(tmp_path / "none.spice"), "SIGNOFF_NETLIST": str(tmp_path / "none.spice")})
    print(done.stdout)
    assert done.returncode != 0
    assert "trim_code" not in done.stdout

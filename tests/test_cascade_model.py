"""Tests of the cascade's real-number model and its bench"""

import cmath
import math
import subprocess
import sys

import pytest

import spice

sys.path.insert(0, str(spice.ROOT / "scripts"))
sys.path.insert(0, str(spice.ROOT / "tests"))
import cascade_model  # noqa: E402
import model_bench  # noqa: E402
import model_run  # noqa: E402
import tone  # noqa: E402
from test_model import LINEAR  # noqa: E402

CASES = spice.ROOT / "tests/cases"
LOW_HZ, HIGH_HZ = model_bench.LOW_HZ, model_bench.HIGH_HZ
F0 = 20e6
R = 8e3
C = 1 / (2 * math.pi * F0 * R)


def ideal_biquad(q=1.0, gain=1.0):
    """A Tow-Thomas of ideal resistors, capacitors and near-ideal OTAs, f0 = 20 MHz."""
    params = {"bq_rin": R / gain, "bq_rq": q * R, "bq_rfb": R, "bq_r2": R, "bq_c1": C, "bq_c2": C,
              "bq_cx1": 0.0, "bq_co1": 0.0, "bq_cx2": 0.0, "bq_co2": 0.0}
    for stage in (1, 2):
        params.update({f"bq_gm{stage}": 10.0, f"bq_gin{stage}": 0.0, f"bq_cin{stage}": 0.0, f"bq_gout{stage}": 0.0,
                       f"bq_cout{stage}": 0.0, f"bq_gfb{stage}": 0.0, f"bq_cfb{stage}": 0.0})
    return params


def textbook(frequency, q=1.0, gain=1.0):
    """Low-pass second-order section: gain / (1 - x^2 + j x / q), x = f / f0."""
    x = frequency / F0
    return gain / complex(1 - x * x, x / q)


def biquad_run(params, frequency, cycles, step):
    """The second-order stage's own gain and phase in the model: its output against the first stage's."""
    run = model_run.run_cascade(params, frequency, 0.05, cycles, 150e-9, step)
    return tone.gain(run["time"], run["vmid"], run["vout"], frequency)


@pytest.mark.parametrize("frequency, cycles, step", [(F0, 2, 10e-12), (HIGH_HZ, 4, 10e-12)])
def test_ideal_biquad_gives_the_textbook_gain(frequency, cycles, step):
    print(f"checking an ideal biquad of Q = 1 and a gain of 1.5 at {frequency / 1e6:g} MHz against the textbook")
    params = dict(LINEAR, **ideal_biquad(gain=1.5))
    expected = textbook(frequency, gain=1.5)
    expected_db, expected_deg = 20 * math.log10(abs(expected)), math.degrees(cmath.phase(expected))
    closed = model_run.biquad_response(params, frequency)
    gain_db, phase = biquad_run(params, frequency, cycles, step)
    print(f"model {gain_db:.4f} dB {phase:.3f} deg, closed form {20 * math.log10(abs(closed)):.4f} dB, "
          f"textbook {expected_db:.4f} dB {expected_deg:.3f} deg")

    # a factor of 2 in a capacitor or a resistor moves either figure by 3 dB or more
    assert gain_db == pytest.approx(expected_db, abs=0.02)
    assert phase == pytest.approx(expected_deg, abs=0.5)
    assert abs(closed - expected) < 1e-3 * abs(expected)


@pytest.mark.parametrize("q", [0.5, 1.0, 2.0])
def test_closed_form_of_an_ideal_biquad_is_the_textbook(q):
    print(f"checking the closed form at Q = {q} against the textbook from 1 MHz to 100 MHz")
    params = dict(LINEAR, **ideal_biquad(q=q))
    for frequency in (1e6, 10e6, F0, 60e6, 100e6):
        found, expected = model_run.biquad_response(params, frequency), textbook(frequency, q=q)
        assert abs(found - expected) < 1e-3 * abs(expected)
    print(f"gain at f0 {abs(model_run.biquad_response(params, F0)):.5f}, Q {q}")


def test_crossed_feedback_with_the_other_sign_is_not_a_low_pass():
    print("checking that feedback from the output of the same half would be caught")
    params = dict(LINEAR, **ideal_biquad())
    right = model_run.biquad_response(params, F0)

    # a feedback resistor to the same half's output is a negative one from the other half
    wrong = dict(params, bq_rfb=1e12)
    wrong_gain = model_run.biquad_response(wrong, F0)
    print(f"gain at f0 {abs(right):.4f} with the crossed feedback, {abs(wrong_gain):.4f} without")
    assert abs(20 * math.log10(abs(wrong_gain) / abs(right))) > 3
    with pytest.raises(model_run.ModelError, match="bq_rfb"):
        model_run.check_cascade_params(dict(params, bq_rfb=-R))


def test_cascade_model_follows_its_closed_form():
    print("checking the cascade's model against its node equations, on the tt parameters")
    params = model_run.read_params(CASES / "cascade_model_tt.params", model_run.check_cascade_params)
    for frequency, cycles in ((2e6, 1), (HIGH_HZ, 4)):
        run = model_run.run_cascade(params, frequency, 0.05, cycles, 150e-9, 10e-12)
        found = tone.gain(run["time"], run["vin"], run["vout"], frequency)[0]
        expected = model_run.cascade_gain_db(params, frequency)
        print(f"{frequency / 1e6:g} MHz: model {found:.4f} dB, closed form {expected:.4f} dB")
        assert found == pytest.approx(expected, abs=0.01)


# Parameter files

def test_missing_biquad_parameter_fails():
    params = dict(LINEAR, **ideal_biquad())
    for name in ("bq_c1", "bq_gm2", "bq_co2"):
        print(f"checking that a set without {name} fails")
        with pytest.raises(model_run.ModelError, match=f"missing parameter {name}"):
            model_run.check_cascade_params({key: value for key, value in params.items() if key != name})


@pytest.mark.parametrize("name, value", [("bq_r2", 0.0), ("bq_c2", math.nan), ("bq_gm1", "fast"),
                                         ("bq_gm2_pole_hz", -1e9), ("bq_c3", 1e-12)])
def test_bad_biquad_parameter_fails(name, value):
    print(f"checking that {name} = {value} fails")
    with pytest.raises(model_run.ModelError) as error:
        model_run.check_cascade_params({**LINEAR, **ideal_biquad(), name: value})
    print(f"failed as expected: {error.value}")


@pytest.mark.parametrize("case", ["word", "no value", "repeated", "missing"])
def test_garbled_parameter_file_fails(tmp_path, case):
    print(f"checking that a cascade parameter file with a {case} line fails")
    lines = (CASES / "cascade_model_tt.params").read_text().splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith("bq_c1 "))
    lines = {"word": lines[:index] + ["bq_c1 = large"] + lines[index + 1:],
             "no value": lines[:index] + ["bq_c1 ="] + lines[index + 1:],
             "repeated": lines + [lines[index]],
             "missing": lines[:index] + lines[index + 1:]}[case]
    path = tmp_path / "cascade.params"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model_run.ModelError) as error:
        model_run.read_params(path, model_run.check_cascade_params)
    print(f"failed as expected: {error.value}")


# Network and parameters from the bench's admittances

def synthetic_network(strays=0.0):
    """biquad_net's half-circuit Y matrix from known branches, with the feedback resistor crossed."""
    branches = {("in", "x1"): (1 / 7.5e3, 0.0), ("x1", "o1"): (1 / 8.4e3, 0.8e-12), ("o1", "x2"): (1 / 8e3, 0.0),
                ("x2", "out"): (0.0, 0.79e-12), ("x1", "x2"): (0.0, strays)}
    shunts = {"in": 10e-15, "x1": 30e-15, "o1": 40e-15, "x2": 20e-15, "out": 50e-15}
    nodes = list(cascade_model.NETWORK_NODES)
    net = {(row, column): {} for row in nodes for column in nodes}
    for frequency in (LOW_HZ, HIGH_HZ):
        s = 2j * math.pi * frequency
        y = {(row, column): 0j for row in nodes for column in nodes}
        for (a, b), (g, c) in branches.items():
            for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                y[(row, column)] += sign * (g + s * c)
        for node, c in shunts.items():
            y[(node, node)] += s * c
        for row, column in (("x1", "x1"), ("out", "out"), ("x1", "out"), ("out", "x1")):
            y[(row, column)] += 1 / 8e3
        for key, value in y.items():
            net[key][frequency] = value
    return net


def flat_twoport(gm):
    return {"y11": {LOW_HZ: 1e-9 + 0j, HIGH_HZ: 1e-9 + 2j * math.pi * HIGH_HZ * 0.3e-12},
            "y12": {LOW_HZ: 0j, HIGH_HZ: -2j * math.pi * HIGH_HZ * 0.03e-12},
            "y21": {LOW_HZ: gm + 0j, HIGH_HZ: gm - 2j * math.pi * HIGH_HZ * 0.03e-12},
            "y22": {LOW_HZ: 1e-4 + 0j, HIGH_HZ: 1e-4 + 2j * math.pi * HIGH_HZ * 0.5e-12}}


CMFB = {LOW_HZ: 2e-6 + 0j, HIGH_HZ: 2e-6 + 2j * math.pi * HIGH_HZ * 0.1e-12}


def test_biquad_parameters_from_a_known_network():
    print("checking the named branches, shunts and OTAs read from a network of known parts")
    params = cascade_model.biquad_parameters(synthetic_network(), {1: flat_twoport(6e-3), 2: flat_twoport(12e-3)},
                                             {1: CMFB, 2: CMFB})
    print({name: f"{value:.4g}" for name, value in params.items() if not name.startswith("bq_g")})
    expected = {"bq_rin": 7.5e3, "bq_rq": 8.4e3, "bq_rfb": 8e3, "bq_r2": 8e3, "bq_c1": 0.8e-12, "bq_c2": 0.79e-12,
                "bq_cx1": 30e-15, "bq_cx2": 20e-15, "bq_co1": 40e-15 + 0.1e-12,
                "bq_co2": 50e-15 + 0.1e-12 + model_bench.LOAD_FARADS}
    for name, value in expected.items():
        assert params[name] == pytest.approx(value, rel=1e-9), name
    assert params["bq_gm1"] == pytest.approx(6e-3)
    assert params["bq_gm2"] == pytest.approx(12e-3)
    assert params["bq_cin1"] == pytest.approx(0.3e-12 - 0.03e-12)
    assert params["bq_cfb2"] == pytest.approx(0.03e-12)
    assert params["bq_gout1"] == pytest.approx(1e-4 + 2e-6)
    model_run.check_cascade_params(dict(LINEAR, **params))


def test_biquad_parameters_refuse_a_stray_branch_or_a_missing_entry():
    print("checking that a coupling the model leaves out, or a lost entry, fails")
    otas, cmfbs = {1: flat_twoport(6e-3), 2: flat_twoport(12e-3)}, {1: CMFB, 2: CMFB}
    with pytest.raises(model_bench.BenchError, match="x1 and x2"):
        cascade_model.biquad_parameters(synthetic_network(strays=50e-15), otas, cmfbs)
    net = synthetic_network()
    del net[("o1", "x2")][HIGH_HZ]
    with pytest.raises(model_bench.BenchError, match="lacks"):
        cascade_model.biquad_parameters(net, otas, cmfbs)


def test_first_stage_takes_the_biquad_input_for_its_load():
    print("checking that the first stage's output carries the biquad's input row and not the 1 pF load")
    ota = flat_twoport(12e-3)
    rcnet = {(row, column): {LOW_HZ: 0j, HIGH_HZ: 0j} for row in ("in", "x", "o") for column in ("in", "x", "o")}
    for row, column, sign in (("in", "x", -1), ("x", "in", -1), ("x", "o", -1), ("o", "x", -1)):
        rcnet[(row, column)] = {LOW_HZ: sign / 18e3 + 0j, HIGH_HZ: sign / 18e3 + 0j}
    biquad_net = synthetic_network()
    alone = model_bench.model_parameters(ota, CMFB, rcnet, 0.0, 0.0)
    inside = cascade_model.first_stage_parameters(ota, CMFB, rcnet, biquad_net, 21)
    assert inside["co"] == pytest.approx(alone["co"] - model_bench.LOAD_FARADS + 10e-15, rel=1e-9)
    assert inside["gout"] == pytest.approx(alone["gout"] + 1 / 7.5e3, rel=1e-9)
    assert inside["code"] == inside["code_ref"] == 21
    model_run.check_params(inside)


# Bench inputs

def test_operating_point_must_be_whole():
    print("checking the cascade's printed operating point")
    values = [0.8 + 0.001 * k for k in range(len(cascade_model.POINTS))]
    text = "points " + " ".join(f"{value:.6e}" for value in values)
    assert cascade_model.read_points(text)["x1n"] == pytest.approx(values[list(cascade_model.POINTS).index("x1n")])
    for garbled in ("", text.rsplit(" ", 1)[0], text.replace("8.000000e-01", "8.0x0000e-01", 1),
                    text.replace("8.000000e-01", "nan", 1)):
        with pytest.raises(model_bench.BenchError):
            cascade_model.read_points(garbled)


def test_bench_codes_read_the_run_or_the_trim(monkeypatch):
    print("checking the bench's codes from SIGNOFF_CODE, SIGNOFF_BIQUAD_CODE or the tt trim")
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    monkeypatch.delenv("SIGNOFF_BIQUAD_CODE", raising=False)
    assert cascade_model.bench_codes() == {"code": 21, "biquad_code": 29}
    monkeypatch.setenv("SIGNOFF_BIQUAD_CODE", "40")
    assert cascade_model.bench_codes() == {"code": 21, "biquad_code": 40}
    for garbled in ("64", "-1", "2.5", "forty"):
        monkeypatch.setenv("SIGNOFF_BIQUAD_CODE", garbled)
        with pytest.raises(model_bench.BenchError):
            cascade_model.bench_codes()


@pytest.mark.parametrize("model, transistors", [(-27.2, -27.6), (-27.6, -27.2)])
def test_gain_error_in_both_orders(model, transistors):
    assert cascade_model.gain_error_db(model, transistors) == pytest.approx(0.4)


def test_bench_without_its_files_fails(tmp_path):
    print("checking that the bench fails and prints no figure without the corner's files")
    done = subprocess.run([sys.executable, str(spice.ROOT / "scripts/cascade_model.py")], capture_output=True,
                          text=True, env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path),
                                          "SIGNOFF_HEADER": str(tmp_path / "none.spice"),
                                          "SIGNOFF_NETLIST": str(tmp_path / "none.spice")})
    print(done.stdout)
    assert done.returncode != 0
    assert "cascade_gain_err_db" not in done.stdout


def test_bench_with_a_failing_simulation_fails(tmp_path):
    print("checking that a netlist without the cells fails the bench")
    (tmp_path / "header.spice").write_text("* empty\n")
    (tmp_path / "cells.spice").write_text("* empty\n")
    done = subprocess.run([sys.executable, str(spice.ROOT / "scripts/cascade_model.py")], capture_output=True,
                          text=True, timeout=300,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path / "run"),
                               "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                               "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")})
    print(done.stdout)
    assert done.returncode != 0
    assert "cascade_gain_err_db" not in done.stdout

"""The model's bank code, from the network's capacitances to the closed-loop gain"""

import math
import os
import sys

import pytest

import spice

sys.path.insert(0, str(spice.ROOT / "scripts"))
sys.path.insert(0, str(spice.ROOT / "tests"))
import model_bench  # noqa: E402
import model_run  # noqa: E402
import tone  # noqa: E402
from test_model import QUIET, closed_gain  # noqa: E402

CORNER_HZ = 20e6


@pytest.mark.parametrize("slope, curve", [(3.6e-15, 0.0), (-2e-15, 4e-18), (1e-15, -5e-18)])
def test_code_law_returns_a_known_quadratic(slope, curve):
    print(f"fitting a quadratic of slope {slope:g} and curve {curve:g} about code 26")
    points = [(code, 0.14e-12 + slope * (code - 26) + curve * (code - 26) ** 2) for code in (63, 0, 26)]
    law = model_bench.code_law(points)
    print(law)
    assert law["slope"] == pytest.approx(slope, rel=1e-9, abs=1e-27)
    assert law["curve"] == pytest.approx(curve, rel=1e-9, abs=1e-27)


def test_code_law_refuses_two_points_or_repeated_codes():
    print("checking that a code law needs three different codes")
    with pytest.raises(model_bench.BenchError):
        model_bench.code_law([(0, 1.0), (63, 2.0)])
    with pytest.raises(model_bench.BenchError):
        model_bench.code_law([(0, 1.0), (0, 1.5), (63, 2.0)])


def test_worst_code_error_takes_the_larger_in_both_orders():
    print("checking the worst of two code errors in both orders")
    assert model_bench.worst_code_error({0: -1.0, 63: -5.0}, {0: -1.3, 63: -5.1}) == pytest.approx(0.3)
    assert model_bench.worst_code_error({0: -1.0, 63: -5.0}, {0: -1.1, 63: -5.3}) == pytest.approx(0.3)
    assert model_bench.worst_code_error({0: -1.0}, {0: -0.5}) == pytest.approx(0.5)
    with pytest.raises(model_bench.BenchError):
        model_bench.worst_code_error({0: -1.0, 63: -5.0}, {0: -1.0})


def test_bench_code_reads_the_run_or_the_default(monkeypatch):
    print("checking the bench's code from SIGNOFF_CODE and from code.inc")
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    default = model_bench.default_code()
    assert 0 <= default <= 63
    assert model_bench.bench_code() == default
    monkeypatch.setenv("SIGNOFF_CODE", "40")
    assert model_bench.bench_code() == 40
    for garbled in ("64", "-1", "2.5", "forty"):
        monkeypatch.setenv("SIGNOFF_CODE", garbled)
        with pytest.raises(model_bench.BenchError):
            model_bench.bench_code()


@pytest.mark.parametrize("code", [0, 63])
def test_model_gain_follows_the_code(code):
    print(f"checking the model's {CORNER_HZ / 1e6:g} MHz gain at code {code} against the closed form")
    params = dict(QUIET, code_ref=26, cf_slope=3.6e-15, cf_curve=0.0, cx_slope=2.2e-15, co_slope=-1.3e-15,
                  code=code)
    at_code = dict(QUIET, cf=QUIET["cf"] + 3.6e-15 * (code - 26), cx=QUIET["cx"] + 2.2e-15 * (code - 26),
                   co=QUIET["co"] - 1.3e-15 * (code - 26))
    found = tone.gain(*model_run.run(params, CORNER_HZ, 0.05, 4, 100e-9, 10e-12), CORNER_HZ)[0]
    expected = closed_gain(at_code, CORNER_HZ)[0]
    reference = closed_gain(QUIET, CORNER_HZ)[0]
    print(f"model {found:.4f} dB, closed form {expected:.4f} dB, at code 26 {reference:.4f} dB")
    assert found == pytest.approx(expected, abs=0.02)
    assert abs(expected - reference) > 0.5


def test_model_refuses_a_code_outside_the_bank():
    print("checking that codes 64 and 2.5 are refused")
    for code in (64, 2.5):
        with pytest.raises(model_run.ModelError):
            model_run.check_params(dict(QUIET, code=code))


def test_evaluate_leaves_out_the_hd3_comparison_without_transistor_figures(monkeypatch):
    print("checking that a refused transistor HD3 drops hd3_err_db and keeps the other figures")
    import numpy as np

    def sine_run(params, freq, amplitude, cycles, settle, step, seed=1):
        steps_per_period = round(1 / (freq * step))
        time = np.arange(cycles * steps_per_period) / (freq * steps_per_period)
        vin = amplitude * np.sin(2 * math.pi * freq * time)
        vout = 2 * vin + 2e-3 * amplitude * np.sin(3 * 2 * math.pi * freq * time)
        return time, vin, vout

    monkeypatch.setattr(model_run, "run", sine_run)
    reference = {2e6: -2.0 + 0j, 60e6: -0.25 + 0j}
    cmfb = {1e3: 0j, 60e6: 0j}
    without = model_bench.evaluate(dict(QUIET), cmfb, reference, None)
    assert "hd3_err_db" not in without and "transistors_hd3_dbc" not in without
    assert without["dc_gain_db"] == pytest.approx(model_run.loaded_dc_gain_db(QUIET))
    assert without["hd3_dbc"] == pytest.approx(20 * math.log10(1e-3), abs=0.01)

    # the comparison is the absolute difference, whichever side is worse
    for transistors_hd3 in (-50.0, -70.0):
        found = model_bench.evaluate(dict(QUIET), cmfb, reference, {"hd3_dbc": transistors_hd3, "out_vppd": 0.5})
        print(f"transistors {transistors_hd3} dBc: hd3_err_db {found['hd3_err_db']:.3f}")
        assert found["hd3_err_db"] == pytest.approx(abs(-60.0 - transistors_hd3), abs=0.01)


def test_unstable_loop_stays_bounded_beyond_the_swing_grid():
    print("checking that a loop with a negative feedback capacitance oscillates within the supply")
    import numpy as np
    from test_model import LINEAR

    # over-neutralized OTA, as with the drain units too narrow for their dummies
    params = dict(LINEAR, cfb=-0.7e-12, cin=4.65e-12, gout=0.8e-3, gm_pole_hz=1.47e10)

    # show that the linear loop has a pole in the right half plane
    c_feedback = params["cf"] + params["cfb"]
    g_feedback = 1 / params["rf"] + params["gfb"]
    c_x = params["cx"] + params["cin"] + c_feedback
    c_o = params["co"] + params["cout"] + c_feedback
    capacitance = np.array([[c_x, -c_feedback], [-c_feedback, c_o]])
    conductance = np.array([[1 / (params["rs"] + params["rin"]) + params["gin"] + g_feedback, -g_feedback],
                            [-g_feedback, params["gout"] + g_feedback]])
    pole = 2 * math.pi * params["gm_pole_hz"]
    system = np.zeros((3, 3))
    system[:2, :2] = -np.linalg.solve(capacitance, conductance)
    system[:2, 2] = np.linalg.solve(capacitance, np.array([0.0, -1.0]))
    system[2] = [pole * params["gm0"], 0.0, -pole]
    growth_hz = max(np.linalg.eigvals(system).real) / (2 * math.pi)
    print(f"fastest growth {growth_hz / 1e6:.1f} MHz")
    assert growth_hz > 1e6

    time, vin, vout = model_run.run(params, 2e6, 0.01, 2, 1e-6, 25e-12)
    print(f"largest output {abs(vout).max():.3f} V")
    assert 0.4 < abs(vout).max() < 1.2

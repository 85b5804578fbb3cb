"""Parameter extraction of the model bench"""

import math
import subprocess
import sys

import pytest

import spice

sys.path.insert(0, str(spice.ROOT / "scripts"))
import model_bench  # noqa: E402

FREQUENCY = 60e6


def two_port(gm, gin, cin, gout, cout, gfb, cfb, frequency=FREQUENCY):
    """Y parameters of a known pi two-port with its transconductance into port 2."""
    s = 2j * math.pi * frequency
    shunt_in, shunt_out, feedback = gin + s * cin, gout + s * cout, gfb + s * cfb
    return shunt_in + feedback, -feedback, gm - feedback, shunt_out + feedback


def test_pi_model_returns_the_elements():
    y = two_port(gm=11e-3, gin=1e-6, cin=3e-12, gout=95e-6, cout=3.6e-12, gfb=2e-6, cfb=0.05e-12)
    parts = model_bench.pi_model(*y, FREQUENCY)
    print(parts)
    assert parts["gm"] == pytest.approx((11e-3, 0.0), abs=1e-15)
    assert parts["in"] == (pytest.approx(1e-6), pytest.approx(3e-12))
    assert parts["out"] == (pytest.approx(95e-6), pytest.approx(3.6e-12))
    assert parts["fb"] == (pytest.approx(2e-6), pytest.approx(0.05e-12))


def test_pi_model_keeps_the_feedback_apart_from_the_output_shunt():
    # a feedback capacitance twice the output's must not turn up in the output shunt
    y = two_port(gm=5e-3, gin=0, cin=1e-12, gout=0, cout=0.2e-12, gfb=0, cfb=0.4e-12)
    parts = model_bench.pi_model(*y, FREQUENCY)
    assert parts["out"][1] == pytest.approx(0.2e-12)
    assert parts["fb"][1] == pytest.approx(0.4e-12)


@pytest.mark.parametrize("a1, a2", [(0.0, -3.7), (0.2, -1.0), (-0.2, -5.0)])
def test_swing_fit_returns_the_curve(a1, a2):
    outputs = [-0.25 + 0.0625 * k for k in range(9)]
    points = [(v, 90.0 * (1 + a1 * v + a2 * v * v)) for v in outputs]
    fitted = model_bench.fit_swing(points)
    print(f"a1 {fitted[0]:.4f} a2 {fitted[1]:.4f} gain {fitted[2]:.3f}")
    assert fitted[0] == pytest.approx(a1, abs=1e-9)
    assert fitted[1] == pytest.approx(a2, rel=1e-9)
    assert fitted[2] == pytest.approx(90.0)


def test_swing_fit_refuses_a_dead_point():
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_swing([(-0.25, 60.0), (0.0, 0.0), (0.25, 60.0)])


@pytest.mark.parametrize("pole", [0.5e9, 2e9])
def test_gm_pole_from_the_phase(pole):
    gm0 = 10e-3
    gm_high = gm0 / (1 + 1j * FREQUENCY / pole)
    assert model_bench.gm_pole(gm0, gm_high, FREQUENCY) == pytest.approx(pole, rel=1e-9)


def test_gm_pole_is_none_without_lag():
    assert model_bench.gm_pole(10e-3, complex(10e-3, 1e-4), FREQUENCY) == 0.0


def test_results_are_read_and_counted():
    text = "noise\nresult y11_in 1000 1e-06 2e-08\nresult y11_in 6e+07 2e-06 0.0011\n"
    found = model_bench.results(text, 2)
    assert found[("y11_in", 60e6)] == complex(2e-6, 1.1e-3)
    with pytest.raises(model_bench.BenchError):
        model_bench.results(text, 3)
    with pytest.raises(model_bench.BenchError):
        model_bench.results(text.replace("2e-08", "2e-0x"), 2)


def test_bench_without_its_files_fails(tmp_path):
    done = subprocess.run([sys.executable, str(spice.ROOT / "scripts/model_bench.py")], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path),
                               "SIGNOFF_HEADER": str(tmp_path / "none.spice"), "SIGNOFF_NETLIST": str(tmp_path / "none.spice")})
    print(done.stdout)
    assert done.returncode != 0
    assert "gain_err_db" not in done.stdout

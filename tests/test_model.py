"""Tests of the filter's real-number model"""

import cmath
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import model_run  # noqa: E402
import tone  # noqa: E402

CUBIC = -2.0


def swing_table(secant, charge=lambda v: 0.0):
    """Return the model's secant and charge tables of functions of the differential output."""
    table = {name: secant(output) for name, output in zip(model_run.SWING_NAMES, model_run.SWING_OUTPUTS)}
    table.update({name: charge(output) for name, output in zip(model_run.CHARGE_NAMES, model_run.SWING_OUTPUTS)})
    return table


TYPICAL = {"rs": 100.0, "rin": 18e3, "rf": 38e3, "cf": 0.155e-12, "cx": 10e-15, "co": 2.25e-12,
           "gm0": 11e-3, "gm_pole_hz": 1.5e9, "gin": 0.0, "cin": 1.1e-12, "gout": 140e-6, "cout": 0.9e-12,
           "gfb": 0.0, "cfb": 0.02e-12, "vos": 0.0, "vn": 5e-9, **swing_table(lambda v: 1 + CUBIC * v * v)}
QUIET = dict(TYPICAL, vn=0.0)
LINEAR = dict(TYPICAL, vn=0.0, **swing_table(lambda v: 1.0))
SETTLE = 100e-9


def half_circuit(params, freq):
    """Return (y_source, y_x, y_o, y_feedback, gm) of the half circuit at freq."""
    s = 2j * math.pi * freq
    y_source = 1.0 / (params["rs"] + params["rin"])
    y_feedback = 1.0 / params["rf"] + params["gfb"] + s * (params["cf"] + params["cfb"])
    gm = params["gm0"]
    if params.get("gm_pole_hz", 0.0) > 0:
        gm /= 1.0 + s / (2 * math.pi * params["gm_pole_hz"])
    y_x = y_source + params["gin"] + s * (params["cin"] + params["cx"]) + y_feedback
    y_o = params["gout"] + s * (params["cout"] + params["co"]) + y_feedback
    return y_source, y_x, y_o, y_feedback, gm


def node_voltages(params, freq, v_in=0.0, v_error=0.0, i_out=0.0, i_feedback=0.0, c_charge=0.0):
    """Return the (v_x, v_o) phasors for a source, an OTA input error, a current drawn from O, a
    current from O into X and an incremental feedback charge dq_fb/dv_o."""
    y_source, y_x, y_o, y_feedback, gm = half_circuit(params, freq)
    y_charge = 2j * math.pi * freq * c_charge

    # solve X: y_x v_x - (y_feedback + y_charge) v_o = y_source v_in + i_feedback
    # and O: gm (v_x + v_error) - y_feedback v_x + (y_o + y_charge) v_o = -i_out - i_feedback
    matrix = np.array([[y_x, -(y_feedback + y_charge)], [gm - y_feedback, y_o + y_charge]])
    right = np.array([y_source * v_in + i_feedback, -gm * v_error - i_out - i_feedback])
    v_x, v_o = np.linalg.solve(matrix, right)
    return complex(v_x), complex(v_o)


def closed_gain(params, freq):
    """Return (gain in dB, phase in degrees) of the linear network."""
    _, v_o = node_voltages(params, freq, v_in=1.0)
    return 20 * math.log10(abs(v_o)), math.degrees(cmath.phase(v_o))


def weak_cubic_hd3(params, freq, amplitude, cubic):
    """Return HD3 in dBc of a secant gain 1 + cubic vod^2, taken as a small current at 3 freq."""
    v_x, v_o = node_voltages(params, freq, v_in=amplitude / 2)
    gm = half_circuit(params, freq)[4]

    # take the 3f part of gm v_x cubic (2 v_o)^2
    i_third = cubic * gm * v_x * v_o ** 2
    _, v_o_third = node_voltages(params, 3 * freq, i_out=i_third)
    return 20 * math.log10(abs(v_o_third) / abs(v_o))


def check_gain(params, freq, amplitude, cycles, step, limit_db, limit_deg, settle=SETTLE):
    """Run the model at freq and compare its gain with the closed form."""
    time, vin, vout = model_run.run(params, freq, amplitude, cycles, settle, step, seed=1)
    gain_db, phase = tone.gain(time, vin, vout, freq)
    expected_db, expected_phase = closed_gain(params, freq)
    print(f"{freq / 1e6:g} MHz: model {gain_db:.5f} dB {phase:.4f} deg, closed form {expected_db:.5f} dB {expected_phase:.4f} deg")
    assert abs(gain_db - expected_db) < limit_db
    assert abs((phase - expected_phase + 180) % 360 - 180) < limit_deg


def test_passband_gain_at_2mhz_matches_closed_form():
    print("checking the 2 MHz gain at the typical values")
    check_gain(TYPICAL, 2e6, 0.05, 2, 25e-12, 0.1, 0.5)


def test_gain_at_60mhz_matches_closed_form():
    print("checking the 60 MHz gain at the typical values")
    check_gain(TYPICAL, 60e6, 0.1, 20, 5e-12, 0.1, 0.5)


def test_negative_conductances_stay_stable():
    print("checking negative gin and gfb against the closed form")
    params = dict(LINEAR, gin=-40e-6, gfb=-15e-6)

    # Settle for 300 ns: these conductances pull the slowest pole down to about 11 MHz.
    check_gain(params, 2e6, 0.02, 2, 25e-12, 0.001, 0.01, settle=300e-9)
    check_gain(params, 60e6, 0.02, 2, 5e-12, 0.001, 0.01, settle=300e-9)


def test_linear_model_has_no_third_harmonic():
    print("checking HD3 with a flat secant table at 0.5 Vppd out")
    time, vin, vout = model_run.run(LINEAR, 2e6, 0.125, 2, SETTLE, 25e-12)
    hd2, hd3 = tone.distortion(time, vout, 2e6)
    print(f"HD2 {hd2:.1f} dBc, HD3 {hd3:.1f} dBc")
    assert hd3 < -100
    assert hd2 < -100


def test_cubic_gain_gives_weak_cubic_hd3():
    print(f"checking HD3 with a secant gain of 1 {CUBIC:+g} vod^2 against the weak cubic at two levels")
    error = {}
    for amplitude, limit in [(0.125, 2.0), (0.0625, 0.5)]:
        time, vin, vout = model_run.run(QUIET, 2e6, amplitude, 2, SETTLE, 25e-12)
        _, found = tone.distortion(time, vout, 2e6)
        expected = weak_cubic_hd3(QUIET, 2e6, amplitude, CUBIC)
        error[amplitude] = found - expected
        print(f"{amplitude} V in: HD3 {found:.2f} dBc, weak cubic {expected:.2f} dBc")
        assert abs(error[amplitude]) < limit

    # The weak cubic leaves out the compression of the fundamental, a term in the square of the cubic,
    # so check that its error falls about fourfold for half the input.
    print(f"error {error[0.125]:+.3f} dB at full input, {error[0.0625]:+.3f} dB at half")
    assert abs(error[0.0625]) < abs(error[0.125]) / 2


# An OTA transfer whose incremental gain is known, as in the swing measurement's own test:
# 1 - ((vod - PEAK) / LIMIT)^2 against the differential output vod
PEAK, LIMIT = 0.05, 0.5
LOW_GAIN = dict(LINEAR, gm0=3e-3)


def known_secant(vod):
    """Secant gain over its value at 0 of the transfer with the known incremental gain."""
    if vod == 0:
        return 1.0
    vid = LIMIT * (math.atanh((vod - PEAK) / LIMIT) + math.atanh(PEAK / LIMIT))
    return vod / vid / (1 - (PEAK / LIMIT) ** 2)


def known_incremental(vod):
    return (1 - ((vod - PEAK) / LIMIT) ** 2) / (1 - (PEAK / LIMIT) ** 2)


def dc_point(params, v_o, secant):
    """Return (v_in, v_x) of the model's DC equations for a half-circuit output v_o."""
    y_source, y_x, y_o, y_feedback, _ = half_circuit(params, 0.0)
    v_x = (y_o * v_o / (y_feedback - secant(2 * v_o) * params["gm0"])).real
    return ((y_x * v_x - y_feedback * v_o) / y_source).real, v_x


def run_at_output(params, vod, freq, step, amplitude=0.002):
    """Run the model with a small tone on the DC input that puts its output at vod."""
    v_in, _ = dc_point(params, vod / 2, lambda v: params_secant(params, v))
    time, vin, vout = model_run.run(dict(params, vin_dc=2 * v_in), freq, amplitude, 4, 300e-9, step)
    return vout.mean(), tone.gain(time, vin, vout, freq)[0]


def params_secant(params, vod):
    return float(np.interp(vod, model_run.SWING_OUTPUTS, [params[name] for name in model_run.SWING_NAMES]))


@pytest.mark.parametrize("vod", [0.0, 0.2, -0.2])
def test_known_gain_curve_gives_its_small_signal_gain(vod):
    print(f"checking the small-signal gain at {vod:+g} V out against the curve's incremental gain")
    params = dict(LOW_GAIN, **swing_table(known_secant))
    v_o = vod / 2
    _, v_x = dc_point(params, v_o, known_secant)

    # linearize the swing term about the output: gm takes the secant, gout its slope
    slope = (known_secant(vod + 1e-6) - known_secant(vod - 1e-6)) / 2e-6
    linear = dict(params, gm0=known_secant(vod) * params["gm0"], gout=params["gout"] + 2 * slope * params["gm0"] * v_x)
    incremental = linear["gm0"] / (linear["gout"] + 1 / params["rf"])
    expected_db, _ = closed_gain(linear, 2e6)

    # The linearized loaded gain must be the curve's own. Current through rf from X, which the
    # loaded gain leaves out, puts 0.2% between them at this low gm0.
    loaded = params["gm0"] / (params["gout"] + 1 / params["rf"])
    print(f"loaded gain {incremental:.4f} from the linearization, {loaded * known_incremental(vod):.4f} from the curve")
    assert incremental == pytest.approx(loaded * known_incremental(vod), rel=5e-3)

    output_dc, gain_db = run_at_output(params, vod, 2e6, 25e-12)
    flat_db, _ = closed_gain(LOW_GAIN, 2e6)
    print(f"output DC {output_dc:.6f} V, gain {gain_db:.5f} dB, expected {expected_db:.5f} dB, flat curve {flat_db:.5f} dB")
    assert output_dc == pytest.approx(vod, abs=1e-5)
    assert gain_db == pytest.approx(expected_db, abs=0.003)


def feedback_change(vod):
    """Feedback capacitance beyond cfb against the differential output, 0.3 pF/V, which the spline
    follows exactly."""
    return 0.3e-12 * vod


def feedback_charge(vod):
    """Charge per side of feedback_change over the half-circuit output."""
    return 0.5 * 0.3e-12 * vod ** 2 / 2


@pytest.mark.parametrize("vod", [0.0, 0.2, -0.2])
def test_feedback_charge_gives_its_capacitance(vod):
    print(f"checking the 60 MHz gain at {vod:+g} V out against the feedback capacitance there")
    params = dict(LINEAR, **swing_table(lambda v: 1.0, feedback_charge))
    output_dc, gain_db = run_at_output(params, vod, 60e6, 5e-12)
    _, bare_db = run_at_output(LINEAR, vod, 60e6, 5e-12)

    # compare the change that the charge makes, which leaves out the step's own small error
    _, v_o = node_voltages(params, 60e6, v_in=1.0, c_charge=feedback_change(vod))
    expected_db = 20 * math.log10(abs(v_o)) - closed_gain(params, 60e6)[0]
    print(f"output DC {output_dc:.6f} V, gain {gain_db - bare_db:+.4f} dB from the charge, expected "
          f"{expected_db:+.4f} dB from a change of {feedback_change(vod) * 1e15:+.0f} fF")
    assert output_dc == pytest.approx(vod, abs=1e-5)
    assert gain_db - bare_db == pytest.approx(expected_db, abs=0.003)


def test_feedback_charge_gives_weak_cubic_hd3():
    print("checking HD3 of a feedback capacitance of 0.1 pF/V^2 vod^2 against the weak cubic")
    curvature = 0.1e-12
    params = dict(LINEAR, **swing_table(lambda v: 1.0, lambda v: 0.5 * curvature * v ** 3 / 3))
    amplitude = 0.125
    time, vin, vout = model_run.run(params, 2e6, amplitude, 2, SETTLE, 25e-12)
    _, found = tone.distortion(time, vout, 2e6)

    # the charge (4 curvature / 3) v_o^3 sends j omega curvature V^3 at 3 f from O into X
    _, v_o = node_voltages(params, 2e6, v_in=amplitude / 2)
    current = 2j * math.pi * 2e6 * curvature * v_o ** 3
    _, v_o_third = node_voltages(params, 6e6, i_feedback=current)
    expected = 20 * math.log10(abs(v_o_third) / abs(v_o))
    print(f"HD3 {found:.2f} dBc, weak cubic {expected:.2f} dBc")
    assert found == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("name, value, message", [("swing_05", 0.0, "must be positive"),
                                                  ("swing_16", 1.01, "must be 1"),
                                                  ("charge_16", 1e-15, "must be 0")])
def test_bad_table_fails(name, value, message):
    print(f"checking that {name} = {value} fails")
    with pytest.raises(model_run.ModelError, match=message) as error:
        model_run.check_params(dict(TYPICAL, **{name: value}))
    print(f"failed as expected: {error.value}")


def test_missing_table_entry_fails():
    print("checking that a table without charge_20 fails")
    with pytest.raises(model_run.ModelError, match="missing parameter charge_20"):
        model_run.check_params({name: value for name, value in TYPICAL.items() if name != "charge_20"})


def test_seed_repeats_the_noise():
    print("checking that a seed repeats its noise and another seed does not")
    first = model_run.run(TYPICAL, 60e6, 0.0, 2, 20e-9, 10e-12, seed=7)[2]
    again = model_run.run(TYPICAL, 60e6, 0.0, 2, 20e-9, 10e-12, seed=7)[2]
    other = model_run.run(TYPICAL, 60e6, 0.0, 2, 20e-9, 10e-12, seed=8)[2]
    print(f"seed 7 rms {first.std() * 1e6:.2f} uV, seed 8 rms {other.std() * 1e6:.2f} uV, "
          f"largest difference {abs(first - other).max() * 1e6:.2f} uV")
    assert first.std() > 0
    assert np.array_equal(first, again)
    assert abs(first - other).max() > 0.1 * first.std()

    # check that no noise leaves no trace of the seed
    quiet_7 = model_run.run(QUIET, 60e6, 0.0, 2, 20e-9, 10e-12, seed=7)[2]
    quiet_8 = model_run.run(QUIET, 60e6, 0.0, 2, 20e-9, 10e-12, seed=8)[2]
    print(f"vn = 0: largest output {abs(quiet_7).max():.3g} V")
    assert not quiet_7.any() and not quiet_8.any()


def test_noise_matches_its_density():
    print("checking the output noise rms against the closed form")
    params = dict(LINEAR, vn=TYPICAL["vn"])
    step = 50e-12
    time, _, vout = model_run.run(params, 250e3, 0.0, 1, SETTLE, step, seed=3)

    # integrate vn |H|^2 over the trapezoidal rule's warped frequencies up to Nyquist
    freqs = np.linspace(0.0, 0.5 / step, 20001)[1:-1]
    warped = np.tan(np.pi * freqs * step) / (np.pi * step)
    density = np.array([abs(node_voltages(params, f, v_error=1.0)[1]) ** 2 for f in warped])
    expected = params["vn"] * math.sqrt(np.trapezoid(density, freqs))
    print(f"output noise {vout.std() * 1e6:.1f} uV rms, closed form {expected * 1e6:.1f} uV rms")
    assert vout.std() == pytest.approx(expected, rel=0.1)


def test_offset_and_dc_input_match_closed_form():
    print("checking the output DC from vos and vin_dc")
    params = dict(LINEAR, vos=4e-3, vin_dc=10e-3)
    _, _, vout = model_run.run(params, 2e6, 0.0, 1, SETTLE, 25e-12)
    _, v_o = node_voltages(params, 0.0, v_in=params["vin_dc"] / 2, v_error=params["vos"] / 2)
    print(f"output DC {vout.mean() * 1e3:.6f} mV, closed form {2 * v_o.real * 1e3:.6f} mV")
    assert vout.mean() == pytest.approx(2 * v_o.real, rel=1e-6)


def write_params(path, params):
    path.write_text("".join(f"{name} = {value!r}\n" for name, value in params.items()))


def test_command_line_without_pole(tmp_path):
    print("checking the command line, with gm_pole_hz left out")
    params = {name: value for name, value in LINEAR.items() if name != "gm_pole_hz"}
    write_params(tmp_path / "params.txt", params)
    out = tmp_path / "record.txt"
    result = subprocess.run([sys.executable, str(SCRIPTS / "model_run.py"), str(tmp_path / "params.txt"),
                             "--freq", "60e6", "--amplitude", "0.02", "--cycles", "2", "--settle", "100e-9",
                             "--step", "10e-12", "--out", str(out), "--seed", "5"], capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode == 0
    gain_db, _ = tone.gain(*tone.read_record(out), 60e6)
    expected_db, _ = closed_gain(dict(params, gm_pole_hz=0.0), 60e6)
    print(f"60 MHz without pole: model {gain_db:.5f} dB, closed form {expected_db:.5f} dB")
    assert abs(gain_db - expected_db) < 0.001


def test_missing_parameter_fails(tmp_path):
    print("checking that a parameter file without rf fails")
    write_params(tmp_path / "params.txt", {name: value for name, value in TYPICAL.items() if name != "rf"})
    out = tmp_path / "record.txt"
    result = subprocess.run([sys.executable, str(SCRIPTS / "model_run.py"), str(tmp_path / "params.txt"),
                             "--freq", "2e6", "--amplitude", "0.1", "--cycles", "1", "--settle", "0",
                             "--step", "50e-12", "--out", str(out)], capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "missing parameter rf" in result.stderr
    assert not out.exists()
    with pytest.raises(model_run.ModelError, match="missing parameter rf"):
        model_run.run({name: value for name, value in TYPICAL.items() if name != "rf"}, 2e6, 0.1, 1, 0.0, 50e-12)


@pytest.mark.parametrize("line", ["gm1 = 1e-3", "rf = 38k", "rf 38e3", "rf = nan", "rf = 38e3\nrf = 39e3"])
def test_bad_parameter_file_fails(tmp_path, line):
    print(f"checking that a parameter file with {line!r} in place of rf fails")
    path = tmp_path / "params.txt"
    write_params(path, {name: value for name, value in TYPICAL.items() if name != "rf"})
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(model_run.ModelError) as error:
        model_run.read_params(path)
    print(f"failed as expected: {error.value}")


def test_run_that_does_not_finish_fails(tmp_path):
    print("checking that a run cut short by its time limit fails")
    with pytest.raises(model_run.ModelError, match="did not finish"):
        model_run.simulate(TYPICAL, 2e6, 0.1, 100, 0.0, 10e-12, 1, str(tmp_path / "record.txt"), timeout=0.5)


def test_loaded_dc_gain():
    print("checking the loaded DC gain")
    found = model_run.loaded_dc_gain_db(TYPICAL)
    print(f"loaded DC gain {found:.3f} dB")
    assert found == pytest.approx(20 * math.log10(11e-3 / (140e-6 + 1 / 38e3)), abs=1e-9)

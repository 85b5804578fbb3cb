"""Tests of the tone analysis"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import tone  # noqa: E402

FREQ = 2e6
START = 1.23e-6


def record(tones, cycles=4, per_period=64, offset=0.0, start=START):
    """Return (time, values) of sum(amplitude cos(order w t + phase)) over whole periods."""
    step = 1.0 / (FREQ * per_period)
    time = start + step * np.arange(cycles * per_period)
    values = np.full(len(time), offset)
    for order, amplitude, phase_deg in tones:
        values += amplitude * np.cos(2 * np.pi * order * FREQ * time + math.radians(phase_deg))
    return time, values


def test_reads_fundamental_and_harmonics():
    print("checking amplitudes and phases of a tone with a 2nd and a 3rd harmonic on a DC")
    time, values = record([(1, 0.3, 25.0), (2, 0.003, -60.0), (3, 0.0012, 40.0)], offset=0.1)
    for order, amplitude, phase in [(1, 0.3, 25.0), (2, 0.003, -60.0), (3, 0.0012, 40.0)]:
        found, found_phase = tone.harmonic(time, values, FREQ, order)
        print(f"harmonic {order}: {found:.9g} V at {found_phase:.6f} deg")
        assert found == pytest.approx(amplitude, rel=1e-9)
        assert found_phase == pytest.approx(phase, abs=1e-6)
    hd2, hd3 = tone.distortion(time, values, FREQ)
    print(f"HD2 {hd2:.6f} dBc, HD3 {hd3:.6f} dBc")
    assert hd2 == pytest.approx(-40.0, abs=1e-6)
    assert hd3 == pytest.approx(20 * math.log10(0.004), abs=1e-6)


def test_harmonic_phase_follows_the_cubic_sign():
    print("checking that compression and expansion give opposite third-harmonic phases")
    time, values = record([(1, 1.0, 30.0)])
    for sign, expected in [(-1, 180.0), (1, 0.0)]:
        bent = values + sign * 0.1 * values ** 3
        _, phase1 = tone.harmonic(time, bent, FREQ, 1)
        _, phase3 = tone.harmonic(time, bent, FREQ, 3)
        relative = (phase3 - 3 * phase1) % 360.0
        print(f"cubic sign {sign:+d}: third harmonic at {relative:.6f} deg against three times the fundamental")
        assert min(abs(relative - expected), 360.0 - abs(relative - expected)) < 1e-6


def test_harmonic_at_2f_does_not_read_as_third():
    print("checking that each harmonic lands in its own bin")
    time, values = record([(1, 1.0, 0.0), (2, 0.01, 10.0)])
    hd2, hd3 = tone.distortion(time, values, FREQ)
    print(f"2nd only: HD2 {hd2:.3f} dBc, HD3 {hd3:.1f} dBc")
    assert hd2 == pytest.approx(-40.0, abs=1e-6)
    assert hd3 < -200
    time, values = record([(1, 1.0, 0.0), (3, 0.01, 10.0)])
    hd2, hd3 = tone.distortion(time, values, FREQ)
    print(f"3rd only: HD2 {hd2:.1f} dBc, HD3 {hd3:.3f} dBc")
    assert hd2 < -200
    assert hd3 == pytest.approx(-40.0, abs=1e-6)


def test_two_tones_of_unequal_level_in_both_orders():
    print("checking a weak and a strong tone at f and 3f, both ways round")
    for first, third in [(1.0, 0.2), (0.2, 1.0)]:
        time, values = record([(1, first, -15.0), (3, third, 70.0)], cycles=3, per_period=50)
        found_first, _ = tone.harmonic(time, values, FREQ, 1)
        found_third, _ = tone.harmonic(time, values, FREQ, 3)
        _, hd3 = tone.distortion(time, values, FREQ)
        print(f"f {found_first:.9g} V, 3f {found_third:.9g} V, HD3 {hd3:+.6f} dBc")
        assert found_first == pytest.approx(first, rel=1e-9)
        assert found_third == pytest.approx(third, rel=1e-9)
        assert hd3 == pytest.approx(20 * math.log10(third / first), abs=1e-6)


def test_gain_in_both_orders():
    print("checking gain and phase of a larger lagging output, and of the swapped pair")
    time, vin = record([(1, 0.1, 10.0)])
    _, vout = record([(1, 0.25, -20.0)])
    gain_db, phase = tone.gain(time, vin, vout, FREQ)
    print(f"out against in: {gain_db:.6f} dB, {phase:.6f} deg")
    assert gain_db == pytest.approx(20 * math.log10(2.5), abs=1e-9)
    assert phase == pytest.approx(-30.0, abs=1e-6)
    gain_db, phase = tone.gain(time, vout, vin, FREQ)
    print(f"in against out: {gain_db:.6f} dB, {phase:.6f} deg")
    assert gain_db == pytest.approx(-20 * math.log10(2.5), abs=1e-9)
    assert phase == pytest.approx(30.0, abs=1e-6)


def test_inverting_phase_wraps_near_180():
    print("checking that an inverting gain reads near +-180 deg, not near 0")
    time, vin = record([(1, 0.1, 0.0)])
    _, vout = record([(1, 0.2, 185.0)])
    _, phase = tone.gain(time, vin, vout, FREQ)
    print(f"phase {phase:.6f} deg")
    assert phase == pytest.approx(-175.0, abs=1e-6)


def bad_records():
    time, values = record([(1, 1.0, 0.0)])
    uneven = time.copy()
    uneven[100] += 0.01 * (time[1] - time[0])
    half_time, half_values = record([(1, 1.0, 0.0)], cycles=1, per_period=64)
    coarse_time, coarse_values = record([(1, 1.0, 0.0)], cycles=4, per_period=5)
    garbled = values.astype(object)
    garbled[7] = "x"
    with_nan = values.copy()
    with_nan[3] = np.nan
    return {
        "two and a half periods": (time[:160], values[:160], FREQ),
        "one sample beyond whole periods": (np.append(time, time[-1] + time[1] - time[0]), np.append(values, 0.0), FREQ),
        "half a period": (half_time[:32], half_values[:32], FREQ),
        "too few samples a period for HD3": (coarse_time, coarse_values, FREQ),
        "uneven sampling": (uneven, values, FREQ),
        "empty": (np.array([]), np.array([]), FREQ),
        "single sample": (time[:1], values[:1], FREQ),
        "not a number": (time, with_nan, FREQ),
        "garbled value": (time, garbled, FREQ),
        "lengths differ": (time, values[:-1], FREQ),
        "zero frequency": (time, values, 0.0),
    }


@pytest.mark.parametrize("case", list(bad_records()))
def test_bad_record_fails(case):
    print(f"checking that a record with {case} fails")
    time, values, freq = bad_records()[case]
    with pytest.raises(tone.ToneError) as error:
        tone.distortion(time, values, freq)
    print(f"failed as expected: {error.value}")


def write_record(path, time, vin, vout):
    path.write_text("".join(f"{t:.15e} {a:.15e} {b:.15e}\n" for t, a, b in zip(time, vin, vout)))


def test_record_file_reads_back(tmp_path, capsys):
    print("checking a record file through read_record and the command line")
    time, vin = record([(1, 0.0625, 0.0)])
    _, vout = record([(1, 0.125, 180.0), (3, 0.000125, 0.0)])
    path = tmp_path / "record.txt"
    write_record(path, time, vin, vout)
    read_time, read_vin, read_vout = tone.read_record(path)
    for read, written in [(read_time, time), (read_vin, vin), (read_vout, vout)]:
        assert np.allclose(read, written, rtol=1e-14, atol=0)
    assert tone.main([str(path), "--freq", str(FREQ)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    print(f"command line: gain {printed['gain_db']} dB, HD3 {printed['hd3_dbc']} dBc")
    assert float(printed["gain_db"]) == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert float(printed["hd3_dbc"]) == pytest.approx(-60.0, abs=1e-6)


@pytest.mark.parametrize("content", ["", "1e-9 0.1\n", "1e-9 0.1 abc\n", "1e-9 nan 0.2\n", "time vin vout\n"])
def test_garbled_file_fails(tmp_path, content):
    print(f"checking that a file holding {content!r} fails")
    path = tmp_path / "record.txt"
    path.write_text(content)
    with pytest.raises(tone.ToneError):
        tone.read_record(path)
    assert tone.main([str(path), "--freq", str(FREQ)]) == 1


def test_missing_file_fails(tmp_path):
    print("checking that a missing file fails")
    with pytest.raises(tone.ToneError):
        tone.read_record(tmp_path / "absent.txt")
    assert tone.main([str(tmp_path / "absent.txt"), "--freq", str(FREQ)]) == 1

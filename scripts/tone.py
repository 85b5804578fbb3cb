#!/usr/bin/env python3
"""Tone analysis of a sampled input and output"""

import argparse
import math
import sys

import numpy as np

# A record may miss a whole number of periods by this fraction of a period.
PERIOD_TOLERANCE = 1e-6
SPACING_TOLERANCE = 1e-6


class ToneError(Exception):
    pass


def check_record(time, values, freq, order=3, tolerance=PERIOD_TOLERANCE):
    """Return (time, values, cycles) as float arrays after checking a uniform record of whole periods."""
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
        freq = float(freq)
    except (TypeError, ValueError) as error:
        raise ToneError(f"not a number: {error}")
    if time.ndim != 1 or values.ndim != 1:
        raise ToneError("time and values must be one-dimensional")
    if len(time) == 0:
        raise ToneError("the record is empty")
    if len(time) != len(values):
        raise ToneError(f"{len(time)} times for {len(values)} values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ToneError("the record holds a value that is not a finite number")
    if not (math.isfinite(freq) and freq > 0):
        raise ToneError(f"frequency {freq} is not a positive number")
    if len(time) < 2:
        raise ToneError("the record holds a single sample")

    # check the spacing
    step = (time[-1] - time[0]) / (len(time) - 1)
    if not step > 0:
        raise ToneError("time does not increase")
    if np.max(np.abs(np.diff(time) - step)) > SPACING_TOLERANCE * step:
        raise ToneError("the record is not uniformly sampled")

    # check the periods and the harmonics' room below Nyquist
    cycles = len(time) * step * freq
    whole = round(cycles)
    if whole < 1:
        raise ToneError(f"the record holds {cycles:.4g} periods, less than one")
    if abs(cycles - whole) > tolerance:
        raise ToneError(f"the record holds {cycles:.9g} periods, not a whole number")
    if 1.0 / (freq * step) <= 2 * order:
        raise ToneError(f"{1.0 / (freq * step):.4g} samples a period cannot resolve harmonic {order}")
    return time, values, whole


def harmonic(time, values, freq, order=1):
    """Return (amplitude, phase in degrees) of the cosine at order times freq."""
    time, values, _ = check_record(time, values, freq, order)
    projection = 2.0 / len(values) * np.sum(values * np.exp(-2j * np.pi * order * freq * time))
    return float(abs(projection)), math.degrees(math.atan2(projection.imag, projection.real))


def gain(time, vin, vout, freq):
    """Return (gain in dB, phase in degrees) of vout against vin at freq."""
    amplitude_in, phase_in = harmonic(time, vin, freq)
    amplitude_out, phase_out = harmonic(time, vout, freq)
    if amplitude_in == 0 or amplitude_out == 0:
        raise ToneError("the input or the output holds no tone at the frequency")
    phase = (phase_out - phase_in + 180.0) % 360.0 - 180.0
    return 20.0 * math.log10(amplitude_out / amplitude_in), phase


def dbc(amplitude, fundamental):
    """Return amplitude in dB against fundamental, -inf for none."""
    return 20.0 * math.log10(amplitude / fundamental) if amplitude > 0 else -math.inf


def distortion(time, values, freq):
    """Return (HD2, HD3) in dBc against the fundamental."""
    fundamental, _ = harmonic(time, values, freq, 1)
    if fundamental == 0:
        raise ToneError("the signal holds no fundamental")
    second, _ = harmonic(time, values, freq, 2)
    third, _ = harmonic(time, values, freq, 3)
    return dbc(second, fundamental), dbc(third, fundamental)


def analyze(time, vin, vout, freq):
    """Return the input and output tones, the gain and the output's harmonics as a dict."""
    amplitude_in, phase_in = harmonic(time, vin, freq)
    amplitude_out, phase_out = harmonic(time, vout, freq)
    gain_db, phase_deg = gain(time, vin, vout, freq)
    hd2_dbc, hd3_dbc = distortion(time, vout, freq)
    return {"vin_amplitude": amplitude_in, "vin_phase_deg": phase_in,
            "vout_amplitude": amplitude_out, "vout_phase_deg": phase_out,
            "gain_db": gain_db, "phase_deg": phase_deg, "hd2_dbc": hd2_dbc, "hd3_dbc": hd3_dbc}


def read_record(path):
    """Return (time, vin, vout) arrays from a file of 'time vin vout' lines."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise ToneError(f"cannot read {path}: {error.strerror}")
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 3:
            raise ToneError(f"{path}:{number}: {len(fields)} fields, expected time, vin and vout")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ToneError(f"{path}:{number}: not a number in {line.strip()!r}")
        if not all(math.isfinite(value) for value in row):
            raise ToneError(f"{path}:{number}: not a finite number in {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise ToneError(f"{path}: no samples")
    data = np.array(rows)
    return data[:, 0], data[:, 1], data[:, 2]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="file of 'time vin vout' lines over whole periods")
    parser.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")
    args = parser.parse_args(argv)
    print(f"reading {args.record}", file=sys.stderr)
    try:
        time, vin, vout = read_record(args.record)
        figures = analyze(time, vin, vout, args.freq)
    except ToneError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    print(f"samples = {len(time)}")
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Parameter extraction of the model bench"""

import math
import subprocess
import sys

import numpy
import pytest

import spice

sys.path.insert(0, str(spice.ROOT / "scripts"))
import model_bench  # noqa: E402
import model_run  # noqa: E402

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


CASES = spice.ROOT / "tests" / "cases"
TOY_HEADER = CASES / "toy_header.spice"
TOY_CELLS = CASES / "toy_cells.spice"

# the toy OTA's transfer, as in toy_cells.spice
A0, VSAT, VPEAK, VOFFSET = 100.0, 0.6, 0.05, 2e-3


def toy_input(vod, peak=VPEAK):
    """OTA input that gives vod on the toy transfer."""
    return VOFFSET + VSAT / A0 * (math.atanh((vod - peak) / VSAT) + math.atanh(peak / VSAT))


def toy_secant(vod, peak=VPEAK):
    """Secant gain of the toy transfer over its value at 0."""
    if vod == 0:
        return 1.0
    return vod / (toy_input(vod, peak) - VOFFSET) / (A0 * (1 - (peak / VSAT) ** 2))


def toy_sweep(peak=VPEAK):
    outputs = numpy.linspace(-0.5, 0.5, 501)
    return outputs, numpy.array([toy_input(vod, peak) for vod in outputs])


@pytest.mark.parametrize("peak", [VPEAK, -VPEAK])
def test_secant_table_of_a_known_transfer(peak):
    print(f"checking the secant table of a tanh transfer that peaks at {peak:+g} V")
    vod, vid = toy_sweep(peak)
    table, gain = model_bench.secant_table(vod, vid)
    error = max(abs(table[name] - toy_secant(output, peak))
                for name, output in zip(model_run.SWING_NAMES, model_run.SWING_OUTPUTS))
    print(f"gain at 0 {gain:.4f}, largest table error {error:.2g}, "
          f"at -0.25 V {table['swing_06']:.5f}, at +0.25 V {table['swing_26']:.5f}")
    assert gain == pytest.approx(A0 * (1 - (peak / VSAT) ** 2), rel=1e-5)
    assert error < 1e-5
    assert table["swing_16"] == 1.0

    # the end farther from the peak compresses more
    assert (table["swing_06"] < table["swing_26"]) == (peak > 0)


def bad_sweeps():
    vod, vid = toy_sweep()
    folded = vod.copy()
    folded[300] = folded[298]
    with_nan = vid.copy()
    with_nan[100] = numpy.nan
    sparse = numpy.concatenate([vod[:50], vod[-50:]])
    return {
        "short of the grid": (vod[vod < 0.3], vid[vod < 0.3]),
        "folded": (folded, vid),
        "negative gain": (vod, -vid),
        "not a number": (vod, with_nan),
        "no points near 0": (sparse, numpy.array([toy_input(value) for value in sparse])),
        "lengths differ": (vod, vid[:-1]),
    }


@pytest.mark.parametrize("case", list(bad_sweeps()))
def test_secant_table_refuses_a_bad_sweep(case):
    print(f"checking that a sweep {case} fails")
    with pytest.raises(model_bench.BenchError) as error:
        model_bench.secant_table(*bad_sweeps()[case])
    print(f"failed as expected: {error.value}")


def test_transfer_file_reads_back():
    print("checking the sample transfer file")
    found = model_bench.read_transfer(CASES / "transfer_sample.txt")
    print(f"{len(found['vod'])} rows, columns {sorted(found)}")
    assert sorted(found) == sorted(model_bench.TRANSFER_COLUMNS[1:])
    assert len(found["vod"]) == 60
    assert found["vod"][0] == pytest.approx(0.6)
    assert found["vid"][-1] == pytest.approx(-0.58 / 80 + 1e-3)


GARBLED = {
    "a word for a number": lambda lines: lines[:5] + [lines[5].replace("e-01", "e-0x", 1)] + lines[6:],
    "a missing column": lambda lines: lines[:5] + [" ".join(lines[5].split()[:-1])] + lines[6:],
    "another header": lambda lines: ["v-sweep vod vid"] + lines[1:],
    "no header": lambda lines: lines[1:],
    "too few rows": lambda lines: lines[:40],
    "not a number": lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[2], "nan")] + lines[6:],
    "nothing": lambda lines: [""],
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_transfer_file_fails(tmp_path, case):
    print(f"checking that a transfer file with {case} fails")
    lines = (CASES / "transfer_sample.txt").read_text().splitlines()
    path = tmp_path / "transfer.txt"
    path.write_text("\n".join(GARBLED[case](lines)) + "\n")
    with pytest.raises(model_bench.BenchError) as error:
        model_bench.read_transfer(path)
    print(f"failed as expected: {error.value}")


def test_missing_transfer_file_fails(tmp_path):
    with pytest.raises(model_bench.BenchError, match="cannot read"):
        model_bench.read_transfer(tmp_path / "transfer.txt")


def test_swing_levels_follow_the_sweep():
    print("checking the node voltages at the grid's outputs")
    vod = numpy.linspace(0.6, -0.6, 241)
    sweep = {"vod": vod, "vid": vod / 80, "level_xp": 0.866 + 0.01 * vod, "level_xn": 0.866 - 0.01 * vod,
             "level_outp": 0.8 + vod / 2, "level_outn": 0.8 - vod / 2, "level_cm": 0.8 + 0 * vod}
    levels = model_bench.swing_levels(sweep)
    assert len(levels) == len(model_run.SWING_OUTPUTS)
    for output, point in zip(model_run.SWING_OUTPUTS, levels):
        assert point["outp"] - point["outn"] == pytest.approx(output, abs=1e-12)
        assert point["vxp"] == pytest.approx(0.866 + 0.01 * output, abs=1e-12)
    short = {name: values[:100] for name, values in sweep.items()}
    with pytest.raises(model_bench.BenchError):
        model_bench.swing_levels(short)


@pytest.mark.parametrize("slope", [0.3e-12, -0.3e-12])
def test_charge_table_integrates_the_capacitance(slope):
    print(f"checking the charge of a feedback capacitance of 70 fF {slope * 1e12:+g} pF/V vod")
    capacitance = [70e-15 + slope * output for output in model_run.SWING_OUTPUTS]
    table = model_bench.charge_table(capacitance)
    for name, output in zip(model_run.CHARGE_NAMES, model_run.SWING_OUTPUTS):
        assert table[name] == pytest.approx(slope * output ** 2 / 4, abs=1e-24)
    print(f"charge at -0.4 V {table['charge_00']:.4g} C, at +0.4 V {table['charge_32']:.4g} C")

    # a curved change too, whose trapezoidal sum is within 0.5% at the ends
    table = model_bench.charge_table([70e-15 + 0.5e-12 * output ** 2 for output in model_run.SWING_OUTPUTS])
    assert table["charge_32"] == pytest.approx(0.5e-12 * 0.4 ** 3 / 6, rel=5e-3)
    assert table["charge_00"] == pytest.approx(-0.5e-12 * 0.4 ** 3 / 6, rel=5e-3)


@pytest.mark.parametrize("values", [[70e-15] * 32, [70e-15] * 32 + [math.nan]])
def test_charge_table_refuses_a_bad_list(values):
    with pytest.raises(model_bench.BenchError):
        model_bench.charge_table(values)


def test_toy_transfer_and_feedback_capacitance(tmp_path):
    print("checking the transfer sweep and the feedback capacitance on toy cells with known answers")
    sweep = model_bench.transfer_sweep(TOY_HEADER, TOY_CELLS, tmp_path, 26)
    table, gain = model_bench.secant_table(sweep["vod"], sweep["vid"])
    error = max(abs(table[name] - toy_secant(output))
                for name, output in zip(model_run.SWING_NAMES, model_run.SWING_OUTPUTS))
    print(f"gain at 0 {gain:.3f}, largest secant error {error:.2g}")
    assert gain == pytest.approx(A0 * (1 - (VPEAK / VSAT) ** 2), rel=1e-4)
    assert error < 1e-4

    capacitance = model_bench.feedback_capacitance(TOY_HEADER, TOY_CELLS, model_bench.swing_levels(sweep), tmp_path)
    for output, found in zip(model_run.SWING_OUTPUTS, capacitance):
        assert found == pytest.approx(20e-15 + 0.5e-12 * output ** 2 + 0.1e-12 * output, rel=1e-6)
    print(f"feedback capacitance {capacitance[0] * 1e15:.3f} fF at -0.4 V, {capacitance[-1] * 1e15:.3f} fF at +0.4 V")


def test_toy_feedback_without_its_cells_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.feedback_capacitance(TOY_HEADER, tmp_path / "none.spice", [{"vxp": 0.8, "vxn": 0.8, "outp": 0.8,
                                                                                "outn": 0.8, "vocm": 0.8}], tmp_path)


def test_transistor_distortion_needs_its_figures(monkeypatch, tmp_path):
    print("checking that hd3_tran's figures are read and that a missing one fails")
    printed = "out_vppd = 0.501\nhd2_dbc = -101.4\nhd3_dbc = -63.47\n"
    monkeypatch.setattr(model_bench, "run_deck", lambda name, text, folder: printed)
    found = model_bench.transistor_distortion(TOY_HEADER, TOY_CELLS, tmp_path, 26)
    assert found == {"out_vppd": 0.501, "hd2_dbc": -101.4, "hd3_dbc": -63.47}
    printed = "out_vppd = 0.501\nhd2_dbc = -101.4\n"
    with pytest.raises(model_bench.BenchError, match="hd3_dbc"):
        model_bench.transistor_distortion(TOY_HEADER, TOY_CELLS, tmp_path, 26)


@pytest.mark.parametrize("model, transistors", [(-61.0, -63.5), (-63.5, -61.0)])
def test_hd3_error_in_both_orders(model, transistors):
    assert model_bench.hd3_error_db(model, transistors) == pytest.approx(2.5)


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

"""Known-answer tests of the cascade's measurement code and trim decks"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

import spice

sys.path.insert(0, str(spice.ROOT / "scripts"))
import cascade_trim  # noqa: E402
from model_bench import BenchError  # noqa: E402

CASES = Path(__file__).parent / "cases"


def run_case(name, replace=()):
    text = (CASES / name).read_text().replace("../../benches/", f"{spice.ROOT}/benches/")
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    return spice.run(text)


# f0 and Q of a second-order stage

@pytest.mark.parametrize("resistance, quality", [(159.15, 1.0), (79.575, 2.0)])
def test_stage_q_of_a_known_rlc(resistance, quality):
    found, log, code = run_case("stage_q_rlc.sp", [("resistance=159.15", f"resistance={resistance}")])
    assert code == 0, log[-2000:]
    f0 = 1 / (2 * math.pi * math.sqrt(2.533e-6 * 100e-12)) / 1e6
    print(f"Q {found['stage_q']:.4f} against {quality}, f0 {found['stage_f0_mhz']:.4f} against {f0:.4f} MHz")
    assert found["stage_q"] == pytest.approx(quality, rel=0.01)
    assert found["stage_f0_mhz"] == pytest.approx(f0, rel=0.01)
    assert found["stage_gain_db"] == pytest.approx(0, abs=0.01)


def test_stage_q_refuses_a_first_order_stage():
    found, log, code = run_case("stage_q_rlc.sp", [("lseries mid out {inductance}", "rshort mid out 1m")])
    assert code != 0
    assert "stage_q" not in found
    assert "never turns by 90 degrees" in log


# Worst of several figures

@pytest.mark.parametrize("first, second, sign, expected", [
    (3.5, 2.0, -1, 1.25), (2.0, 3.5, -1, 1.25), (3.5, 2.0, 1, 3.5), (2.0, 3.5, 1, 3.5),
    (0.5, 0.75, -1, 0.5), (0.75, 0.5, -1, 0.5)])
def test_worst_picks_in_either_order(first, second, sign, expected):
    found, log, code = run_case("worst_known.sp", [("FIRST", str(first)), ("SECOND", str(second)),
                                                   ("SIGN", str(sign))])
    assert code == 0, log[-2000:]
    assert found["worst_value"] == expected


def test_worst_refuses_a_bad_sign():
    found, log, code = run_case("worst_known.sp", [("FIRST", "1"), ("SECOND", "2"), ("SIGN", "2")])
    assert code != 0
    assert "worst_value" not in found


def test_worst_refuses_missing_figures():
    found, log, code = run_case("worst_known.sp", [('set worst_values = "FIRST 1.25 SECOND"', ""),
                                                   ("SIGN", "1")])
    assert code != 0
    assert "worst_value" not in found


# Trim decks and code readback

def pins(supply, first, second):
    bits = [supply * ((first >> bit) & 1) for bit in reversed(range(6))]
    bits += [supply * ((second >> bit) & 1) for bit in reversed(range(6))]
    return f"code_pins {supply} " + " ".join(f"{value:g}" for value in bits)


@pytest.mark.parametrize("first, second", [(21, 29), (29, 21), (0, 63), (63, 0)])
def test_read_codes_of_known_pins(first, second):
    assert cascade_trim.read_codes(pins(1.2, first, second)) == (first, second)


def test_read_codes_refuses_garbled_pins():
    with pytest.raises(BenchError):
        cascade_trim.read_codes("nothing printed")
    with pytest.raises(BenchError):
        cascade_trim.read_codes("code_pins 1.2 1.2 0 1.2")
    with pytest.raises(BenchError):
        cascade_trim.read_codes(pins(1.2, 21, 29).replace(" 0 ", " 0.6 ", 1))
    with pytest.raises(BenchError):
        cascade_trim.read_codes("code_pins 1.2 x 0 0 0 0 0 0 0 0 0 0 0")


def test_cascade_deck_sets_both_codes_after_their_includes(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    text = cascade_trim.cascade_deck("cascade_ac", header, netlist, 21, 29)
    lines = text.split("\n")
    include = lines.index(f".include {spice.ROOT}/benches/lib/biquad_code.inc")
    assert lines[include + 1] == ".param code=21 biquad_code=29"
    assert lines.index(f".include {spice.ROOT}/benches/lib/code.inc") < include
    assert f".include {header}" in lines and f".include {netlist}" in lines
    assert not any(line.startswith(".include ../") or line.startswith(".include lib/") for line in lines)
    assert "echo code_pins $&pins" in text
    assert text.index("echo code_pins") < text.rindex(".endc")


def test_cascade_deck_refuses_a_bench_without_the_code_include(tmp_path, monkeypatch):
    bench = tmp_path / "benches"
    bench.mkdir()
    (bench / "plain.sp").write_text("Plain\n.include lib/code.inc\n.control\n.endc\n.end\n")
    monkeypatch.setattr(cascade_trim, "ROOT", tmp_path)
    with pytest.raises(BenchError):
        cascade_trim.cascade_deck("plain", tmp_path / "h", tmp_path / "n", 21, 29)


def test_trim_without_its_files_fails(tmp_path):
    done = subprocess.run([sys.executable, str(spice.ROOT / "scripts/cascade_trim.py")], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27",
                               "SIGNOFF_HEADER": str(tmp_path / "none.spice"),
                               "SIGNOFF_NETLIST": str(tmp_path / "none.spice")})
    print(done.stdout)
    assert done.returncode != 0
    assert "must name the corner's files" in done.stdout
    assert "trim_code" not in done.stdout

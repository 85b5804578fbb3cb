"""Known-answer tests of the code-load bench's measurements"""

import math
import re
import subprocess
import tempfile
from pathlib import Path

import pytest

import spice

CASES = Path(__file__).parent / "cases"
TAIL = 50e-9 * math.log(100) * 1e6


def run_case(name, replace=(), folder=None):
    text = (CASES / name).read_text().replace("../../benches/", f"{spice.ROOT}/benches/")
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    return spice.run(text, folder)


def settle(replace=()):
    found, log, code = run_case("tone_settle_known.sp", replace)
    assert code == 0, log[-2000:]
    return found


def test_settling_of_a_known_tail():
    found = settle()
    print(f"tail settles in {found['tail_settle_us']:.4f} us against {TAIL:.4f} us")
    assert found["tail_settle_us"] == pytest.approx(TAIL, abs=0.003)
    assert found["tail_amplitude"] == pytest.approx(0.25, rel=1e-3)
    assert found["tail_residue"] < 1e-5


def test_residue_is_the_third_harmonic():
    found = settle([("third=0", "third=1m")])
    assert found["tail_residue"] == pytest.approx(1e-3, rel=0.02)
    assert found["tail_amplitude"] == pytest.approx(0.25, rel=1e-3)


def test_settling_follows_a_slower_tail():
    found = settle([("tau=50n", "tau=100n")])
    assert found["tail_settle_us"] == pytest.approx(2 * TAIL, abs=0.003)


def test_settling_of_a_negative_tail():
    found = settle([("depth=0.25", "depth=-0.25")])
    assert found["tail_settle_us"] == pytest.approx(TAIL, abs=0.003)


def test_settling_follows_the_band():
    found = settle([("set band_fraction = 0.01", "set band_fraction = 0.02")])
    assert found["tail_settle_us"] == pytest.approx(50e-9 * math.log(50) * 1e6, abs=0.003)


@pytest.mark.parametrize("early, late, expected", [
    (0.25, 0.01, 0.3 + 50e-9 * math.log(4) * 1e6),
    (0.01, 0.25, 0.3 + TAIL),
])
def test_settling_takes_the_last_departure_in_either_order(early, late, expected):
    found = settle([("depth=0.25", f"depth={early}"), ("late_depth=0", f"late_depth={late}")])
    assert found["tail_settle_us"] == pytest.approx(expected, abs=0.003)


def test_step_before_the_event_gives_zero():
    assert settle()["shifted_settle_us"] == 0


@pytest.mark.parametrize("tone", [0, 0.5])
def test_tone_outside_its_window_fails(tone):
    found = settle([("tone=0.25", f"tone={tone}")])
    assert found["tail_settle_us"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("old, new", [
    ("set band_fraction = 0.01\n", ""),
    ("set fit_stop = 4e-6", "set fit_stop = 5e-6"),
    ("set fit_start = 2e-6", "set fit_start = 0.5e-6"),
])
def test_garbled_settling_input_stops_the_deck(old, new):
    found, log, code = run_case("tone_settle_known.sp", [(old, new)])
    assert code != 0
    assert "tail_settle_us" not in found
    assert "ERROR" in log


def test_code_read_from_known_pins():
    found, log, code = run_case("code_readback_known.sp")
    assert code == 0, log[-2000:]
    assert found["code_at_1us"] == 26
    assert found["code_at_2us"] == 33
    assert found["code_at_3us"] == 1
    assert found["code_at_4us"] == -1
    assert found["code_after_run"] == -1


def test_code_readback_needs_its_inputs():
    found, log, code = run_case("code_readback_known.sp", [("set pin_supply = 1.2\n", "")])
    assert code != 0
    assert "code_at_1us" not in found


def biquad_reset_code():
    """The biquad's reset code, from its one parameter in the RTL."""
    match = re.search(r"BIQUAD_DEFAULT_CODE = 6'd(\d+)", (spice.ROOT / "rtl/ctrl.sv").read_text())
    assert match, "no BIQUAD_DEFAULT_CODE in rtl/ctrl.sv"
    return int(match[1])


def logic_loop(timescale=True, image=None, replace=()):
    """The control logic through its bridges and cells, with ctrl compiled into a folder of its own."""
    folder = Path(tempfile.mkdtemp(prefix="bblpf_ctrl_"))
    sources = [spice.ROOT / "rtl/ctrl.sv"]
    if timescale:
        sources.insert(0, spice.ROOT / "rtl/timescale.v")
    print(f"compiling ctrl into {folder}", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "ctrl.vvp"), *map(str, sources)], check=True)
    include = (spice.ROOT / "benches/lib/ctrl_logic.inc").read_text()
    assert "$ROOT/build/ctrl/ctrl.vvp" in include
    include = include.replace("$ROOT/build/ctrl/ctrl.vvp", str(image or folder / "ctrl.vvp"))
    for old, new in replace:
        assert old in include
        include = include.replace(old, new)
    (folder / "ctrl_logic.inc").write_text(include)
    found, log, code = run_case("ctrl_logic_loop.sp", [("KIT/", f"{spice.KIT}/")], folder)
    assert code == 0, log[-2000:]
    return found


def test_logic_loop_loads_the_code():
    found = logic_loop()
    assert found["ready_in_reset"] < 0.1
    assert found["ready_released"] > 1.1
    assert found["code_before"] == 26
    assert found["code_after"] == 33
    assert 400e-9 < found["code5_rise"] < 410e-9
    assert found["biquad_code_before"] == biquad_reset_code()
    assert found["biquad_code_after"] == 26
    assert found["biquad_enable_before"] < 0.1
    assert found["biquad_enable_after"] < 0.1


def test_logic_loop_loads_the_biquad_settings_with_the_code():
    print("tying the biquad's inputs to code 37 and enable 1, which flips every one of its bits")
    found = logic_loop(replace=[(".param biquad_code_tie=26 biquad_enable_tie=0",
                                 ".param biquad_code_tie=37 biquad_enable_tie=1")])
    assert found["code_before"] == 26
    assert found["code_after"] == 33
    assert found["biquad_code_before"] == biquad_reset_code()
    assert found["biquad_code_after"] == 37
    assert found["biquad_enable_before"] < 0.1
    assert found["biquad_enable_after"] > 1.1


@pytest.mark.parametrize("timescale, image", [(False, None), (True, "/nonexistent/ctrl.vvp")])
def test_logic_loop_without_the_logic_reads_no_code(timescale, image):
    found = logic_loop(timescale, image)
    assert found["code_before"] != 26
    assert found["code_after"] != 33


def port_bits(rtl):
    """Direction and bit name of every port in a module's header, a bus MSB first, in port order."""
    header = rtl[rtl.index(") (") + 3:rtl.index(");")]
    bits = []
    for match in re.finditer(r"(input|output)\s+logic\s*(\[WIDTH-1:0\])?\s*(\w+)", header):
        direction, bus, name = match.groups()
        bits += [(direction, f"{name}{bit}") for bit in range(5, -1, -1)] if bus else [(direction, name)]
    return bits


def cosim_bits(include):
    """Direction and bit name of every d_cosim port, outputs without their _logic suffix."""
    text = re.sub(r"\n\+", " ", include)
    line = next(line for line in text.splitlines() if line.startswith("actrl "))
    inputs, outputs = (vector.split() for vector in re.findall(r"\[([^\]]*)\]", line))
    return [("input", name) for name in inputs] + [("output", name.removesuffix("_logic")) for name in outputs]


def test_port_reader_on_a_known_header():
    rtl = "module m #(parameter int WIDTH = 6) (\n  input logic clk,\n  input logic [WIDTH-1:0] value_in,\n" \
          "  output logic [WIDTH-1:0] value\n);\nendmodule\n"
    bits = port_bits(rtl)
    assert bits[:2] == [("input", "clk"), ("input", "value_in5")]
    assert bits[-1] == ("output", "value0")
    assert len(bits) == 13


def test_cosim_vectors_follow_the_port_order():
    print("comparing the d_cosim vectors with the ports of rtl/ctrl.sv")
    ports = port_bits((spice.ROOT / "rtl/ctrl.sv").read_text())
    assert len(ports) == 30
    include = (spice.ROOT / "benches/lib/ctrl_logic.inc").read_text()
    assert cosim_bits(include) == ports


@pytest.mark.parametrize("old, new", [
    ("biquad_enable_in load]\n+ [ready", "load biquad_enable_in]\n+ [ready"),
    ("biquad_code0_logic\n+ biquad_enable_logic]", "biquad_enable_logic\n+ biquad_code0_logic]"),
])
def test_cosim_order_check_sees_a_swap(old, new):
    print(f"swapping {old!r} in the d_cosim vectors")
    include = (spice.ROOT / "benches/lib/ctrl_logic.inc").read_text()
    assert old in include
    assert cosim_bits(include.replace(old, new)) != port_bits((spice.ROOT / "rtl/ctrl.sv").read_text())

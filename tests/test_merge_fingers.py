"""Parallel finger merge of an extracted netlist"""

import subprocess
import sys

import pytest

import spice

sys.path.insert(0, str(spice.ROOT / "scripts"))
import merge_fingers  # noqa: E402

FINGERS = """* test cell, extracted
.subckt cell d g s b
X0 d g s b sg13_lv_nmos ad=1p pd=6u as=3p ps=10u w=5u l=0.3u pre_layout=0
X1 s g d b sg13_lv_nmos ad=3p pd=10u as=1p ps=6u w=5u l=0.3u pre_layout=0
X2 d g s b sg13_lv_nmos ad=1p pd=6u as=3p ps=10u w=5u
+ l=0.3u pre_layout=0
X3 d g s b sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=5u l=0.15u pre_layout=0
X4 d g s b sg13_lv_nmos ad=2p pd=7u as=3p ps=10u w=5u l=0.3u pre_layout=0
Cw0 d s 2.5e-15
Cw1 g b 1e-15
.ends cell
"""


def devices(text):
    found = {}
    for line in text.split("\n"):
        if line.startswith("X"):
            tokens = line.split()
            params = {key: merge_fingers.number(value) for key, value in (item.split("=") for item in tokens[6:])}
            found[(tokens[1], tokens[3], round(params["l"] * 1e9), round(params["ad"] * 1e15))] = params
    return found


def test_parallel_fingers_become_one_device():
    merged, read, written = merge_fingers.merge(FINGERS)
    print(merged)
    assert (read, written) == (5, 3)

    # the reversed finger's source side is the group's drain side, so it joins the other two
    group = devices(merged)[("d", "s", 300, 1000)]
    assert group["w"] == pytest.approx(5e-6) and group["l"] == pytest.approx(0.3e-6)
    assert group["ng"] == 1 and group["m"] == 3
    assert (group["ad"], group["as"]) == (pytest.approx(1e-12), pytest.approx(3e-12))
    assert (group["pd"], group["ps"]) == (pytest.approx(6e-6), pytest.approx(10e-6))


def test_other_length_or_junction_stays_apart_and_capacitors_stay():
    merged, _, _ = merge_fingers.merge(FINGERS)
    found = devices(merged)
    assert found[("d", "s", 150, 1000)]["m"] == 1
    assert found[("d", "s", 300, 2000)]["m"] == 1
    assert "Cw0 d s 2.5e-15" in merged and "Cw1 g b 1e-15" in merged


def test_merged_device_draws_the_same_current(tmp_path):
    merged, _, _ = merge_fingers.merge(FINGERS.replace(".subckt cell", ".subckt fingers").replace(".ends cell", ".ends fingers"))
    merged = merged.replace(".subckt fingers", ".subckt merged").replace(".ends fingers", ".ends merged")
    kit = spice.KIT / "models"
    deck = "\n".join(["Finger merge", f".lib {kit}/cornerMOSlv.lib mos_tt", FINGERS.replace("cell", "fingers"), merged,
                      "vdrain_a da 0 0.6 ac 1", "vdrain_b db 0 0.6 ac 1", "vgate g 0 0.7", "vsource s 0 0.1",
                      "xa da g s 0 fingers", "xb db g s 0 merged",
                      ".control", "set num_threads=1", "op", "let ia = -i(vdrain_a)", "let ib = -i(vdrain_b)",
                      "print ia ib", "ac lin 1 1g 1g", "let ya = imag(i(vdrain_a))", "let yb = imag(i(vdrain_b))",
                      "print ya yb", ".endc", ".end"])
    found, log, code = spice.run(deck, tmp_path)
    assert code == 0, log[-2000:]
    print(f"fingers {found['ia']:.6e} A, merged {found['ib']:.6e} A")
    assert found["ia"] > 1e-5
    assert found["ib"] == pytest.approx(found["ia"], rel=1e-6)
    # the drain's susceptance carries the junction areas, so a swapped finger would show here
    print(f"drain susceptance at 1 GHz: fingers {found['ya']:.6e} S, merged {found['yb']:.6e} S")
    assert found["yb"] == pytest.approx(found["ya"], rel=1e-6)


@pytest.mark.parametrize("broken", [
    FINGERS.replace("w=5u l=0.15u", "w5u l=0.15u"),
    FINGERS.replace(" sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=5u l=0.15u", " nch ad=1p"),
    FINGERS.replace("X4 d g s b sg13_lv_nmos ad=2p", "X4 d g s b sg13_lv_nmos m=2 ad=2p"),
    FINGERS.replace("Cw1 g b 1e-15", "Cw1 g b one"),
    FINGERS.replace(".ends cell\n", ""),
    FINGERS.replace("w=5u l=0.3u pre_layout=0\nX1", "l=0.3u pre_layout=0\nX1"),
])
def test_garbled_netlist_fails(broken):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(broken)


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(spice.ROOT / "scripts/merge_fingers.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_fingers_of_other_width_stay_apart():
    merged, _, written = merge_fingers.merge(FINGERS.replace("as=3p ps=10u w=5u\n+ l=0.3u", "as=3p ps=10u w=4u\n+ l=0.3u"))
    assert written == 4

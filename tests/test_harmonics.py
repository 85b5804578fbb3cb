"""Known-answer tests of the harmonic measurement"""

from pathlib import Path

import pytest

import spice

CASE = (Path(__file__).parent / "cases" / "harmonics_known.sp").read_text()


def run_case(replace=()):
    text = CASE.replace("../../benches/", f"{spice.ROOT}/benches/")
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    return spice.run(text)


@pytest.mark.parametrize("second, third, hd2, hd3", [("2.5m", "0.25m", -40.0, -60.0), ("0.25m", "2.5m", -60.0, -40.0)])
def test_known_harmonics_in_both_orders(second, third, hd2, hd3):
    print(f"checking a second harmonic of {second} V and a third of {third} V on 0.25 V")
    found, log, code = run_case([("sin(0 2.5m 4meg", f"sin(0 {second} 4meg"), ("sin(0 0.25m 6meg", f"sin(0 {third} 6meg")])
    assert code == 0, log[-2000:]
    print(f"HD2 {found['hd2_dbc']} dBc, HD3 {found['hd3_dbc']} dBc")
    assert found["hd2_dbc"] == pytest.approx(hd2, abs=0.01)
    assert found["hd3_dbc"] == pytest.approx(hd3, abs=0.01)


BAD_DECKS = {
    "a window of 7.9 periods": [("set window_start = 4e-6", "set window_start = 4.05e-6")],
    "no tone measurement before": [(".include ../../benches/lib/tone.ctl\n".replace("../../benches/", f"{spice.ROOT}/benches/"), "")],
    "a second call": [('echo "hd2_dbc = $&hd2_dbc"', f".include {spice.ROOT}/benches/lib/harmonics.ctl\necho \"hd2_dbc = $&hd2_dbc\"")],
    "no tone frequency": [("set tone_hz = 2e6\n", "")],
}


@pytest.mark.parametrize("case", list(BAD_DECKS))
def test_bad_input_prints_no_figure(case):
    print(f"checking that a deck with {case} fails")
    found, log, code = run_case(BAD_DECKS[case])
    print(f"exit code {code}, figures {sorted(found)}")
    assert code != 0 or not {"hd2_dbc", "hd3_dbc"} & set(found)

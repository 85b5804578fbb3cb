"""Known-answer tests of the output common-mode error"""

from pathlib import Path

import pytest

import spice

CASE = (Path(__file__).parent / "cases" / "cm_error_known.sp").read_text()


def run_case(replace=()):
    text = CASE.replace("../../benches/", f"{spice.ROOT}/benches/")
    for old, new, count in replace:
        assert old in text
        text = text.replace(old, new, count)
    return spice.run(text)


def test_known_offset_and_ripple_on_either_side():
    print("checking a pair 12 mV above vref and a pair 7 mV below, each with ripple")
    found, log, code = run_case()
    assert code == 0, log[-2000:]
    print(f"high: peak {found['high_err_mv']} mV, mean {found['high_mean_mv']} mV")
    print(f"low: peak {found['low_err_mv']} mV, mean {found['low_mean_mv']} mV")
    assert found["high_err_mv"] == pytest.approx(42.0, abs=0.02)
    assert found["high_mean_mv"] == pytest.approx(12.0, abs=0.02)
    assert found["low_err_mv"] == pytest.approx(32.0, abs=0.02)
    assert found["low_mean_mv"] == pytest.approx(-7.0, abs=0.02)


BAD_DECKS = {
    "no window start": [("set window_start = 6e-6\n", "", 1)],
    "no window stop": [("set window_stop = 8e-6\n", "", 1)],
    "window past the run": [("set window_stop = 8e-6", "set window_stop = 9e-6", 1)],
    "empty window": [("set window_stop = 8e-6", "set window_stop = 6e-6", 1)],
    "garbled window": [("set window_start = 6e-6", "set window_start = six", 1)],
}


@pytest.mark.parametrize("case", list(BAD_DECKS))
def test_bad_window_prints_no_figure(case):
    print(f"checking that a deck with {case} fails")
    found, log, code = run_case(BAD_DECKS[case])
    print(f"exit code {code}, figures {sorted(found)}")
    assert code != 0 or not {"high_err_mv", "low_err_mv"} & set(found)


def test_missing_reference_prints_no_figure():
    print("checking that the second pair without its reference vector gives no figure")
    text = "let cm_neg = v(p_low)\nlet cm_ref = v(ref)\n"
    found, log, code = run_case([(text, "let cm_neg = v(p_low)\n", 1)])
    print(f"exit code {code}, figures {sorted(found)}")
    assert found["high_err_mv"] == pytest.approx(42.0, abs=0.02)
    assert code != 0 or "low_err_mv" not in found

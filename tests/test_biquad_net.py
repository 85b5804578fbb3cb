"""The second-order stage's network netlist against its generator"""

import subprocess
import sys

import spice


def test_committed_netlist_matches_generator(tmp_path):
    print("writing the network from cells/biquad_net.py", flush=True)
    written = tmp_path / "biquad_net.spice"
    subprocess.run([sys.executable, str(spice.ROOT / "cells/biquad_net.py"), str(written)], check=True)
    assert written.read_text() == (spice.ROOT / "cells/biquad_net.spice").read_text()


def test_banks_hold_binary_units():
    text = (spice.ROOT / "cells/biquad_net.spice").read_text()
    for stage in (1, 2):
        for half in "pn":
            for bit in range(6):
                assert f"xc{stage}b_{half}{bit} " in text
                line = next(line for line in text.splitlines() if line.startswith(f"xc{stage}b_{half}{bit} "))
                assert f"m={2 ** bit}" in line


def test_damping_joins_first_integrator():
    text = (spice.ROOT / "cells/biquad_net.spice").read_text()
    assert "xrq_p2 rq_p1 o1p " in text
    assert "xrq_n2 rq_n1 o1n " in text
    assert "xrfb_p1 voutn " in text and "xrfb_n1 voutp " in text

"""Uniform equivalent search and parsing"""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "characterization"))
import uniform_equivalent as ue  # noqa: E402

LENGTHS = (0.13, 0.2, 0.3, 0.5, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0, 8.0, 10.0, 20.0, 50.0, 100.0)
DENSITIES = np.geomspace(1e-9, 1e3, 600)
ROW = ("row part=c vgs=0.516 ids=0.00075 vx=0.128 gm=0.012 cgg=1.44E-12 gds=0.000125 "
       "gmu=0.0155 cggu=1.69E-13")


def gm_per_current(density, length):
    return 25.0 / (1 + np.sqrt(density * length))


def gds_per_current(length):
    return 1 / (5.0 * length)


def synthetic_curves():
    """gm/I falls with density, as from weak to strong inversion; gds/I is 1/(5 L) at every density."""
    return {length: ue.Curve(length=length, density=DENSITIES,
                             gm_per_current=gm_per_current(DENSITIES, length),
                             gds_per_current=np.full(len(DENSITIES), gds_per_current(length)),
                             vgs=np.linspace(0.0, 0.8, len(DENSITIES)))
            for length in LENGTHS}


def figures_of(candidate):
    density = candidate.current / (candidate.width * 1e-6)
    gm = candidate.current * gm_per_current(density, candidate.length)
    return gm, candidate.current * gds_per_current(candidate.length)


def test_same_current_search_finds_the_known_device():
    print("checking the same-current search on a synthetic table")
    current, length = 1e-3, 3.3
    gm, gds = 12e-3, current * gds_per_current(length)
    match, per_length = ue.same_current_search(synthetic_curves(), current, gm, gds)
    density = ((25 / 12 - 1) ** 2) / length
    assert match is not None
    assert match.length == pytest.approx(length, rel=1e-3)
    assert match.width == pytest.approx(current / density * 1e6, rel=1e-3)
    assert match.current == current
    assert figures_of(match) == pytest.approx((gm, gds), rel=1e-3)
    assert len(per_length) == len(LENGTHS)


def test_same_current_search_says_not_found():
    print("checking that the same-current search reports no device beyond the longest length")
    current = 1e-3
    gds = current * gds_per_current(200.0)
    match, per_length = ue.same_current_search(synthetic_curves(), current, 12e-3, gds)
    assert match is None
    best = ue.best_same_current(per_length, current, 10.0)
    assert best.length == 10.0
    assert figures_of(best)[0] == pytest.approx(12e-3, rel=1e-3)
    with pytest.raises(ue.UniformError):
        ue.best_same_current(per_length, current, 0.1)


def test_same_current_search_fails_without_the_gm():
    print("checking that a gm above every sweep's reach fails")
    with pytest.raises(ue.UniformError):
        ue.same_current_search(synthetic_curves(), 1e-3, 30e-3, 1e-5)


def test_any_current_search_matches_gm_and_gds():
    print("checking the any-current search on a synthetic table")
    gm, gds = 12e-3, 12e-3 / 600
    matches = ue.any_current_search(synthetic_curves(), gm, gds)
    lengths = sorted(match.length for match in matches)
    assert lengths == [length for length in LENGTHS if 125 * length > 600]
    for match in matches:
        assert figures_of(match) == pytest.approx((gm, gds), rel=2e-3)
        assert match.current == pytest.approx(5 * match.length * gds, rel=2e-3)
    least = ue.least_area(matches)
    assert least.width * least.length == min(match.width * match.length for match in matches)


def test_any_current_search_says_not_found():
    print("checking that the any-current search reports no device above the longest length's gain")
    matches = ue.any_current_search(synthetic_curves(), 12e-3, 12e-3 / (125 * 100.0 * 1.01))
    assert matches == []
    assert ue.least_area(matches) is None


def test_headroom_of_a_known_characteristic():
    print("checking the saturation headroom on an analytic output characteristic")
    vds = np.arange(0.0, 0.5005, 0.001)
    amplitude, knee, slope = 1e-3, 0.05, 1e-4
    ids = amplitude * (1 - np.exp(-vds / knee)) + slope * vds
    operating = 0.45
    gds_operating = amplitude / knee * math.exp(-operating / knee) + slope
    expected = -knee * math.log((2 * gds_operating - slope) * knee / amplitude)
    assert ue.headroom(vds, ids, operating, gds_operating) == pytest.approx(expected, abs=1e-3)

    with pytest.raises(ue.UniformError):
        ue.headroom(vds, ids, operating, 2 * gds_operating)
    with pytest.raises(ue.UniformError):
        ue.headroom(vds[100:], ids[100:], operating, gds_operating)


def test_rows_parse_and_garbled_rows_fail():
    print("checking the measured rows")
    row = ue.parse_rows("vg_found = 0.869\n" + ROW + "\n", ("c",))["c"]
    assert row["cgg"] == pytest.approx(1.44e-12)
    for text in (ROW.replace("vgs=0.516", "vgs="), ROW.replace(" cggu=1.69E-13", ""),
                 ROW.replace("gm=0.012", "gm=nan"), ROW + " gds=1", ROW.replace("gds=", "gdd="),
                 "no rows\n", ROW + "\n" + ROW):
        with pytest.raises(ue.UniformError):
            ue.parse_rows(text, ("c",))
    with pytest.raises(ue.UniformError):
        ue.parse_rows(ROW, ("c", "u"))


def test_missing_or_garbled_simulator_output_fails(tmp_path):
    print("checking that missing, garbled or failing simulator output fails")
    with pytest.raises(ue.UniformError):
        ue.read_table(tmp_path / "grid.txt", 6)
    (tmp_path / "grid.txt").write_text(" v-sweep length_column\n 0.1 1e-6 0.0 1e-9 2e-8\n")
    with pytest.raises(ue.UniformError):
        ue.read_table(tmp_path / "grid.txt", 6)
    (tmp_path / "grid.txt").write_text(" v-sweep\n")
    with pytest.raises(ue.UniformError):
        ue.read_table(tmp_path / "grid.txt", 6)
    with pytest.raises(ue.UniformError):
        ue.check_log("Error: measure  vg_found  when(WHEN) : out of interval\n")
    with pytest.raises(ue.UniformError):
        ue.check_log("Warning: Dynamic gmin stepping failed\n")
    ue.check_log("Note: Starting dynamic gmin stepping\nNo. of Data Rows : 424\n")
    with pytest.raises(ue.UniformError):
        ue.parse_named("op_tail = 0.35\n", ("op_tail", "op_gate"))
    with pytest.raises(ue.UniformError):
        ue.parse_named("op_tail = 0.35\nop_tail = 0.36\n", ("op_tail",))


def test_grid_curves_need_a_monotonic_sweep():
    print("checking the grid's conversion to densities")
    vgs = np.linspace(0, 0.8, 20)
    current = 1e-6 * np.exp(vgs / 0.1)
    table = np.column_stack([vgs + 0.35, np.full(20, 2e-6), vgs, current, current * 20, current / 40])
    curve = ue.curves_from_grid(table, 100e-6)[2.0]
    assert curve.density[0] == pytest.approx(1e-2)
    assert curve.gm_per_current == pytest.approx(np.full(20, 20.0))
    table[5, 3] = table[4, 3]
    with pytest.raises(ue.UniformError):
        ue.curves_from_grid(table, 100e-6)


@pytest.mark.skipif(shutil.which("ngspice") is None or not ue.KIT.exists(), reason="needs ngspice and the kit")
def test_deck_measures_the_composite(tmp_path, monkeypatch):
    print("running the deck once on the composite")
    monkeypatch.setattr(ue, "BUILD", tmp_path)
    point = ue.OperatingPoint(source=0.353, gate=0.869, drain=0.805, current=0.75e-3, extracted=True)
    row, characteristic = ue.measure("composite", "c", point, point.current)
    assert row["vgs"] == pytest.approx(0.516, abs=0.01)
    assert row["gm"] == pytest.approx(12e-3, rel=0.05)
    assert row["gds"] == pytest.approx(125e-6, rel=0.1)
    assert ue.headroom(characteristic[:, 1], characteristic[:, 2], 0.452, row["gds"]) == pytest.approx(0.2, abs=0.02)

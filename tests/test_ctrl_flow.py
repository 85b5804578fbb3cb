"""Tests of the control logic's flow script"""

import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import ctrl_flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
REPORTS = CASES / "ctrl_flow_reports"
KEYS = [("6_report.json", key) for _, key in ctrl_flow.SLACKS.values()] + [ctrl_flow.TIME_UNIT, ctrl_flow.VIOLATIONS]


def copy_reports(tmp_path):
    folder = tmp_path / "logs"
    shutil.copytree(REPORTS, folder)
    return folder


def edit(folder, report, key, value):
    path = folder / report
    metrics = json.loads(path.read_text())
    metrics[key] = value
    path.write_text(json.dumps(metrics))


def drop(folder, report, key):
    path = folder / report
    metrics = json.loads(path.read_text())
    del metrics[key]
    path.write_text(json.dumps(metrics))


def fake_flow(tmp_path, recipe):
    home = tmp_path / "orfs"
    home.mkdir()
    lines = ["finish:"] + [f"\t{line}" for line in recipe]
    (home / "Makefile").write_text("\n".join(lines) + "\n")
    return home


# reading the reports

def test_reads_each_corner_in_ns():
    print("known slacks of each corner, ns")
    figures = ctrl_flow.read_figures(REPORTS)
    assert figures["setup_slack_slow_ns"] == pytest.approx(2.5, rel=1e-9)
    assert figures["setup_slack_fast_ns"] == pytest.approx(4.75, rel=1e-9)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.12, rel=1e-9)
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.03, rel=1e-9)
    assert figures["drc_violations"] == 3
    assert list(figures) == ["setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns",
                             "hold_slack_fast_ns", "drc_violations"]


def test_converts_picoseconds_to_ns():
    print("slacks reported in ps")
    figures = ctrl_flow.read_figures(CASES / "ctrl_flow_reports_ps")
    assert figures["setup_slack_slow_ns"] == pytest.approx(1.25, rel=1e-9)
    assert figures["setup_slack_fast_ns"] == pytest.approx(3.0, rel=1e-9)
    assert figures["hold_slack_slow_ns"] == pytest.approx(-0.04, rel=1e-9)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.0155, rel=1e-9)
    assert figures["drc_violations"] == 0


@pytest.mark.parametrize("report, key", KEYS)
def test_missing_key_fails(tmp_path, report, key):
    print(f"without {key}")
    folder = copy_reports(tmp_path)
    drop(folder, report, key)
    with pytest.raises(ctrl_flow.FlowError, match="has no"):
        ctrl_flow.read_figures(folder)


@pytest.mark.parametrize("report", ["6_report.json", "5_2_route.json"])
def test_missing_report_fails(tmp_path, report):
    print(f"without {report}")
    folder = copy_reports(tmp_path)
    (folder / report).unlink()
    with pytest.raises(ctrl_flow.FlowError, match="cannot read"):
        ctrl_flow.read_figures(folder)


@pytest.mark.parametrize("report, key", KEYS)
@pytest.mark.parametrize("value", ["2.5x", None, True, [1.0], float("nan")])
def test_garbled_value_fails(tmp_path, report, key, value):
    print(f"{key} = {value!r}")
    folder = copy_reports(tmp_path)
    edit(folder, report, key, value)
    with pytest.raises(ctrl_flow.FlowError, match="not a number"):
        ctrl_flow.read_figures(folder)


def test_truncated_report_fails(tmp_path):
    print("6_report.json cut short")
    folder = copy_reports(tmp_path)
    text = (folder / "6_report.json").read_text()
    (folder / "6_report.json").write_text(text[:len(text) // 2])
    with pytest.raises(ctrl_flow.FlowError, match="not JSON"):
        ctrl_flow.read_figures(folder)


def test_untimed_corner_fails(tmp_path):
    print("the timer's infinite slack")
    folder = copy_reports(tmp_path)
    edit(folder, "6_report.json", "finish__timing__hold__ws__corner:fast", 1e30)
    with pytest.raises(ctrl_flow.FlowError, match="no path"):
        ctrl_flow.read_figures(folder)


@pytest.mark.parametrize("value", [0.0, -1e-9])
def test_bad_time_unit_fails(tmp_path, value):
    print(f"time unit {value} s")
    folder = copy_reports(tmp_path)
    edit(folder, "6_report.json", "finish__timing__time_unit_s", value)
    with pytest.raises(ctrl_flow.FlowError, match="not positive"):
        ctrl_flow.read_figures(folder)


@pytest.mark.parametrize("value", [-1, 2.5])
def test_bad_violation_count_fails(tmp_path, value):
    print(f"{value} violations")
    folder = copy_reports(tmp_path)
    edit(folder, "5_2_route.json", "detailedroute__route__drc_errors", value)
    with pytest.raises(ctrl_flow.FlowError, match="not a count"):
        ctrl_flow.read_figures(folder)


# running make

def test_failed_make_fails_and_keeps_its_output_off_stdout(tmp_path, capsys):
    print("make that fails")
    home = fake_flow(tmp_path, ["@echo '/orfs/scripts/flow.sh 2_1_floorplan floorplan'",
                                "@echo 'worst_slack = 1'", "@exit 2"])
    work = tmp_path / "work"
    capsys.readouterr()
    with pytest.raises(ctrl_flow.FlowError, match="exit code 2"):
        ctrl_flow.run_flow(home, work)
    captured = capsys.readouterr()
    assert "worst_slack" not in captured.out
    assert "2_1_floorplan" in captured.err
    assert "worst_slack = 1" in (work / "flow.log").read_text()


def test_missing_flow_fails(tmp_path):
    print("no ORFS")
    with pytest.raises(ctrl_flow.FlowError, match="no ORFS Makefile"):
        ctrl_flow.run_flow(tmp_path / "nowhere", tmp_path / "work")


def test_work_folder_starts_empty(tmp_path):
    print("old results are removed")
    home = fake_flow(tmp_path, ["@true"])
    work = tmp_path / "work"
    work.mkdir()
    (work / "6_report.json").write_text("{}")
    ctrl_flow.run_flow(home, work)
    assert sorted(path.name for path in work.iterdir()) == ["flow.log"]


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    print("whole script on a fake flow")
    logs = tmp_path / "work" / "logs"
    home = fake_flow(tmp_path, [f"mkdir -p {logs}", f"cp {REPORTS}/6_report.json {REPORTS}/5_2_route.json {logs}"])
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setattr(ctrl_flow, "WORK", tmp_path / "work")
    monkeypatch.setattr(ctrl_flow, "LOGS", logs)
    capsys.readouterr()
    assert ctrl_flow.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["setup_slack_slow_ns = 2.5", "setup_slack_fast_ns = 4.75", "hold_slack_slow_ns = 0.12",
                     "hold_slack_fast_ns = -0.03", "drc_violations = 3"]


def test_main_without_reports_fails(tmp_path, monkeypatch, capsys):
    print("flow that writes no report")
    home = fake_flow(tmp_path, ["@true"])
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setattr(ctrl_flow, "WORK", tmp_path / "work")
    monkeypatch.setattr(ctrl_flow, "LOGS", tmp_path / "work" / "logs")
    capsys.readouterr()
    assert ctrl_flow.main() == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 and lines[0].startswith("ERROR:")

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow_figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def drc_report(markers):
    """KLayout's report database of the final GDS with some Metal1 spacing markers."""
    item = ("  <item>\n   <category>'M1.b'</category>\n   <cell>sar_cal</cell>\n"
            "   <values>\n    <value>edge-pair: (10.2,4.1;10.2,4.6)/(10.32,4.6;10.32,4.1)</value>\n   </values>\n"
            "  </item>\n")
    return ('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <top-cell>sar_cal</top-cell>\n'
            f" <items>\n{item * markers} </items>\n</report-database>\n")


def case(name, tmp_path, markers=0):
    """A copy of a flow case with its DRC report written in, or left out with markers=None."""
    work = tmp_path / name
    shutil.copytree(CASES / name, work)
    if markers is not None:
        (work / "reports" / flow_figures.RUN / "6_drc.lyrdb").write_text(drc_report(markers))
    return work


def set_route_errors(work, errors):
    path = work / "logs" / flow_figures.RUN / "5_2_route.json"
    path.write_text(re.sub(r'"detailedroute__route__drc_errors": [^,]+', f'"detailedroute__route__drc_errors": {errors}', path.read_text()))


def printed(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_clean_run_takes_worst_of_setup_and_hold(capsys, tmp_path):
    # setup is the worse at slow and hold at fast
    assert flow_figures.main(["--no-run", "--work", str(case("clean", tmp_path))]) == 0
    assert printed(capsys) == {"violations": 0, "slack_slow_ns": 0.42, "slack_fast_ns": 0.114932}


def test_flow_run_prints_its_cpu_after_the_figures(capsys, tmp_path, monkeypatch):
    # the flow itself is stood in for by a command that succeeds
    calls = []
    monkeypatch.setattr(flow_figures.subprocess, "run",
                        lambda command, **options: calls.append(command) or subprocess.CompletedProcess(command, 0, ""))
    assert flow_figures.main(["--work", str(case("clean", tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert calls and calls[0][0].endswith("run_flow.sh")
    assert lines[:3] == ["violations = 0", "slack_slow_ns = 0.42", "slack_fast_ns = 0.114932"]
    assert re.fullmatch(r"flow cpu time \d+\.\d\d s", lines[3])


def test_failed_flow_run_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(flow_figures.subprocess, "run",
                        lambda command, **options: subprocess.CompletedProcess(command, 2, "routing stopped\n"))
    assert flow_figures.main(["--work", str(case("clean", tmp_path))]) == 1
    assert "status 2" in capsys.readouterr().err


def test_violations_add_up_and_negative_slacks_stay_negative(tmp_path):
    found = flow_figures.figures(case("failing", tmp_path, markers=1))
    # two routing markers, one antenna net, one DRC marker
    assert found["violations"] == 4
    assert found["slack_slow_ns"] == pytest.approx(-0.25)
    assert found["slack_fast_ns"] == pytest.approx(-0.02)


def test_missing_drc_report_fails(capsys, tmp_path):
    assert flow_figures.main(["--no-run", "--work", str(case("missing", tmp_path, markers=None))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "6_drc.lyrdb" in captured.err


def test_garbled_slack_fails(capsys, tmp_path):
    assert flow_figures.main(["--no-run", "--work", str(case("garbled", tmp_path))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "hold__ws__corner:fast" in captured.err


def test_missing_field_fails(tmp_path):
    work = case("clean", tmp_path)
    report = work / "logs" / flow_figures.RUN / "6_report.json"
    report.write_text(report.read_text().replace('"finish__timing__setup__ws__corner:slow": 0.42,\n', ""))
    with pytest.raises(flow_figures.FlowError, match="setup__ws__corner:slow"):
        flow_figures.figures(work)


def test_garbled_drc_report_fails(tmp_path):
    work = case("clean", tmp_path)
    (work / "reports" / flow_figures.RUN / "6_drc.lyrdb").write_text("<report-database>\n <items>\n")
    with pytest.raises(flow_figures.FlowError):
        flow_figures.figures(work)


# routing report against the router's count
def test_empty_route_report_with_errors_fails(capsys, tmp_path):
    assert flow_figures.main(["--no-run", "--work", str(case("route_empty", tmp_path))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "disagree (0 against 2 markers)" in captured.err


@pytest.mark.parametrize("errors", [0, 2])
def test_reformatted_route_report_fails(tmp_path, errors):
    work = case("route_garbled", tmp_path)
    set_route_errors(work, errors)
    with pytest.raises(flow_figures.FlowError, match=r"5_route_drc.rpt:1: unparsed line"):
        flow_figures.figures(work)


@pytest.mark.parametrize("errors", [3, 1])
def test_route_report_and_metric_disagree(tmp_path, errors):
    work = case("route_disagrees", tmp_path)
    set_route_errors(work, errors)
    with pytest.raises(flow_figures.FlowError, match=rf"disagree \(2 against {errors} markers\)"):
        flow_figures.figures(work)


@pytest.mark.parametrize("old, new", [
    ("violation type: Short", "Violation type: Short"),
    ("violation type: Short", "  violation type: Short"),
    ("\tbbox = (41.0400, 18.4800) - (41.2000, 18.6400) on Layer Metal2\n", ""),
    ("(41.0400, 18.4800) - (41.2000, 18.6400)", "(41.0400, 18.4800)"),
    ("\tsrcs: net:VDD net:clk", "\tsources: net:VDD net:clk"),
])
def test_broken_route_marker_fails(tmp_path, old, new):
    work = case("failing", tmp_path)
    report = work / "reports" / flow_figures.RUN / "5_route_drc.rpt"
    assert old in report.read_text()
    report.write_text(report.read_text().replace(old, new))
    with pytest.raises(flow_figures.FlowError, match="unparsed line|no bbox line"):
        flow_figures.figures(work)


def test_missing_route_report_fails(tmp_path):
    work = case("clean", tmp_path)
    (work / "reports" / flow_figures.RUN / "5_route_drc.rpt").unlink()
    with pytest.raises(flow_figures.FlowError, match="5_route_drc.rpt"):
        flow_figures.figures(work)


@pytest.mark.parametrize("errors", ['"0"', "1.5", "-1", "null"])
def test_route_count_not_a_count_fails(tmp_path, errors):
    work = case("clean", tmp_path)
    set_route_errors(work, errors)
    with pytest.raises(flow_figures.FlowError, match="detailedroute__route__drc_errors is"):
        flow_figures.figures(work)


def test_missing_route_count_fails(tmp_path):
    work = case("clean", tmp_path)
    path = work / "logs" / flow_figures.RUN / "5_2_route.json"
    path.write_text(path.read_text().replace('\t"detailedroute__route__drc_errors": 0,\n', ""))
    with pytest.raises(flow_figures.FlowError, match="detailedroute__route__drc_errors is None"):
        flow_figures.figures(work)

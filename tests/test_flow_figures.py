import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow_figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def printed(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_clean_run_takes_worst_of_setup_and_hold(capsys):
    # setup is the worse at slow and hold at fast
    assert flow_figures.main(["--no-run", "--work", str(CASES / "clean")]) == 0
    assert printed(capsys) == {"violations": 0, "slack_slow_ns": 0.42, "slack_fast_ns": 0.114932}


def test_violations_add_up_and_negative_slacks_stay_negative():
    found = flow_figures.figures(CASES / "failing")
    # two routing markers, one antenna net, one DRC marker
    assert found["violations"] == 4
    assert found["slack_slow_ns"] == pytest.approx(-0.25)
    assert found["slack_fast_ns"] == pytest.approx(-0.02)


def test_missing_drc_report_fails(capsys):
    assert flow_figures.main(["--no-run", "--work", str(CASES / "missing")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "6_drc.lyrdb" in captured.err


def test_garbled_slack_fails(capsys):
    assert flow_figures.main(["--no-run", "--work", str(CASES / "garbled")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "hold__ws__corner:fast" in captured.err


def test_missing_field_fails(tmp_path):
    shutil.copytree(CASES / "clean", tmp_path / "run")
    report = tmp_path / "run" / "logs" / flow_figures.RUN / "6_report.json"
    report.write_text(report.read_text().replace('"finish__timing__setup__ws__corner:slow": 0.42,\n', ""))
    with pytest.raises(flow_figures.FlowError, match="setup__ws__corner:slow"):
        flow_figures.figures(tmp_path / "run")


def test_garbled_drc_report_fails(tmp_path):
    shutil.copytree(CASES / "clean", tmp_path / "run")
    (tmp_path / "run" / "reports" / flow_figures.RUN / "6_drc.lyrdb").write_text("<report-database>\n <items>\n")
    with pytest.raises(flow_figures.FlowError):
        flow_figures.figures(tmp_path / "run")

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import cv_model  # noqa: E402

spec = importlib.util.spec_from_file_location("make_cases", ROOT / "tests" / "logic" / "make_cases.py")
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)

CASES = ROOT / "tests" / "cases" / "sar_cases.txt"


@pytest.fixture
def icarus():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"Icarus Verilog is not installed ({' and '.join(missing)} not found)")


def case_lines():
    return [line.split() for line in CASES.read_text().splitlines() if not line.startswith(("#", "end"))]


# calibration equation
@pytest.mark.parametrize("imbalance, offset, cm_gain, best", [
    (0.0, 0.0, 0.0, 127),
    (5.0, 0.0, 0.0, 128),
    (-5.0, 0.0, 0.0, 127),
    (0.0, 3.0, 0.0, 127),
    (0.0, -3.0, 0.0, 128),
    (600.0, 0.0, 0.065, 191),
    (1270.0, 0.0, 0.0, 254),
    (1280.0, 0.0, 0.0, 255),
    (3000.0, 0.0, 0.0, 255),
    (-1275.0, 0.0, 0.0, 0),
    (-1285.0, 0.0, 0.0, 0),
])
def test_best_code_by_hand(imbalance, offset, cm_gain, best):
    assert cv_model.best_code(imbalance, offset, cm_gain) == best
    assert cv_model.search(imbalance, offset, cm_gain) == best


def test_answers_at_zero_imbalance():
    answers = make_cases.answers(0.0, 0.0, 0.0)
    assert answers == "1" * 128 + "0" * 128


# cases file
def test_cases_file_is_current():
    assert CASES.read_text() == "\n".join(make_cases.lines()) + "\n"


def test_sweep_reaches_every_code():
    assert [int(fields[4]) for fields in case_lines()[:256]] == list(range(256))


def test_every_case_agrees_with_the_search():
    for imbalance, offset, cm_gain, answers, best in case_lines():
        imbalance, offset, cm_gain, best = float(imbalance), float(offset), float(cm_gain), int(best)
        assert answers == make_cases.answers(imbalance, offset, cm_gain)
        assert answers == "1" * answers.count("1") + "0" * answers.count("0")
        assert cv_model.search(imbalance, offset, cm_gain) == best


def test_cases_reach_both_ends():
    bests = {int(fields[4]) for fields in case_lines()[256:]}
    assert {0, 255} <= bests


# run script
def run_benches(tmp_path, cases):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "sar.py"), "--cases", str(cases),
                           "--out", str(tmp_path / "out")], capture_output=True, text=True)


@pytest.mark.usefixtures("icarus")
def test_benches_pass(tmp_path):
    done = run_benches(tmp_path, CASES)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[-3:-1] == ["failures = 0", "reset_unknowns = 0"]
    assert re.fullmatch(r"sar cpu time \d+\.\d\d s", lines[-1])


@pytest.mark.usefixtures("icarus")
def test_missing_cases_file_fails(tmp_path):
    assert run_benches(tmp_path, tmp_path / "absent.txt").returncode != 0


def garble(lines, how):
    lines = list(lines)
    first = next(index for index, line in enumerate(lines) if not line.startswith("#"))
    fields = lines[first].split()
    if how == "short answers":
        fields[3] = fields[3][:-1]
    elif how == "bad answer":
        fields[3] = "2" + fields[3][1:]
    elif how == "missing code":
        fields = fields[:4]
    lines[first] = " ".join(fields)
    if how == "truncated":
        lines = lines[:first + 5]
    if how == "empty":
        lines = []
    return lines


@pytest.mark.usefixtures("icarus")
@pytest.mark.parametrize("how", ["short answers", "bad answer", "missing code", "truncated", "empty"])
def test_garbled_cases_file_fails(tmp_path, how):
    cases = tmp_path / "cases.txt"
    cases.write_text("\n".join(garble(CASES.read_text().splitlines(), how)) + "\n")
    assert run_benches(tmp_path, cases).returncode != 0

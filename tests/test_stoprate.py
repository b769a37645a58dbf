import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import stoprate  # noqa: E402


def test_outcomes():
    assert stoprate.outcome("doAnalyses: TRAN:  Timestep too small; time = 1.6e-05", 1) == "stop"
    assert stoprate.outcome("No. of Data Rows : 7650\n", 0) == "done"
    assert stoprate.outcome("$root/build/sar_cal.vvp: Unable to open input file.\n", 0) == "error"
    assert stoprate.outcome("Error: unknown subckt: xdut\n", 0) == "error"
    assert stoprate.outcome("", 1) == "error"


def test_deck_runs_the_logic_at_the_corner():
    text = stoprate.deck(stoprate.corner("ss"), 103, "16.6u", {"imbalance": "-1p"})
    assert "$ROOT" not in text and str(stoprate.ROOT / "build" / "sar_cal.vvp") in text
    assert "mos_ss_mismatch" in text and ".option seed=103 " in text
    assert f".include {stoprate.ROOT / 'build' / 'reduced' / 'charge_amp.spice'}" in text
    assert f".include {stoprate.ROOT / 'cells' / 'bias.spice'}" in text
    assert "tran 5n 16.6u" in text and "wrdata" not in text
    assert text.rstrip().endswith(".param vdd=3.0\n.param vddd=1.08\n.param imbalance=-1p\n.end")


def test_seed_ranges():
    assert stoprate.seeds("101-103") == [101, 102, 103]
    assert stoprate.seeds("7") == [7]


def test_trial_control_line_goes_before_the_transient():
    text = stoprate.deck(stoprate.corner("tt"), 101, "16.6u", {}, ["set xtrtol=3"])
    assert "set xtrtol=3\ntran 5n 16.6u" in text
    assert "set xtrtol=3" not in stoprate.deck(stoprate.corner("tt"), 101, "16.6u", {})

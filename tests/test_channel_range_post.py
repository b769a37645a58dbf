import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import channel_range_post  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 5e-6
FIRST = 1.0007e-6
VEX = 1.0
STEP = 10e-9


def period_of(instant):
    return int((instant - FIRST) // PERIOD) if instant >= FIRST else -1


def synthetic(path, offset_v=0.005, gain_high=1.0, second_up=1.0, second_down=1.0, requests=(13, 22),
              up=14, down=23, step=18):
    """The range run as the bench makes it: calibration to period 10, high range from period up, the
    step of -0.2 to +0.2 pF in period step, low range from period down. The held output takes each
    period's value at its clock rise; second_up and second_down scale the reading of the second period
    after each change."""
    rows = []
    for index in range(int(136.1e-6 / STEP) + 1):
        instant = index * STEP
        period = period_of(instant)
        phase = (instant - FIRST) % PERIOD if period >= 0 else 0.0
        clk = 3.3 if period >= 0 and phase < PERIOD / 2 else 0.0
        level = 0.0 if period < 10 else (-1.0 if period < step else 1.0)
        if period == step:
            level = -1.0 + 2.0 * min(1.0, phase / 1e-6)
        high = up <= period < down
        cint = 1.2 if high else 0.6
        value = offset_v + (2 * VEX * 0.2 * level / cint) * (gain_high if high else 1.0)
        # the held value that a period reads was sampled early in it, so it follows the period index
        read_period = period if phase >= 0.3e-6 else period - 1
        if read_period == up + 1:
            value *= second_up
        if read_period == down + 1:
            value *= second_down
        rows.append((instant, value, 1.2 if period >= 10 else 0.0, clk, 1.2 if instant > 1.1e-6 else 0.0, 0.0,
                     1.65 + VEX, 1.65 - VEX, level, 1.2 if high and (phase >= 20e-9 or period > up) else 0.0,
                     1.2 if period < 10 or period in requests else 0.0))
    path.write_text("".join(" ".join(f"{row[0]:.12e} {value:.12e}" for value in row[1:]) + "\n" for row in rows))


def test_known_readings(tmp_path):
    synthetic(tmp_path / "run.dat")
    found = channel_range_post.measure(tmp_path / "run.dat")
    assert found["readout_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["step_high_v"] == pytest.approx(2 * VEX * 0.4 / 1.2, rel=1e-6)
    assert found["step_low_v"] == pytest.approx(2 * VEX * 0.4 / 0.6, rel=1e-6)
    assert found["switch_error_pct"] == pytest.approx(0.0, abs=1e-6)
    # 5 mV is 1.5 fF at 3.33 V/pF and 3 fF at 1.67 V/pF
    assert found["offset_ff"] == pytest.approx(1.5, rel=1e-6)
    assert found["offset_r2_ff"] == pytest.approx(3.0, rel=1e-6)
    assert found["up_period"] == 4
    assert found["down_period"] == 5


def test_high_range_gain_error(tmp_path):
    synthetic(tmp_path / "run.dat", offset_v=0.0, gain_high=1.05)
    found = channel_range_post.measure(tmp_path / "run.dat")
    assert found["readout_error_high_pct"] == pytest.approx(5.0, rel=1e-6)
    assert found["readout_error_low_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["readout_error_pct"] == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("second_up, second_down, worst", [(1.02, 1.005, 2.0), (1.005, 1.02, 2.0)])
def test_switch_error_takes_the_worse_change(tmp_path, second_up, second_down, worst):
    synthetic(tmp_path / "run.dat", second_up=second_up, second_down=second_down)
    found = channel_range_post.measure(tmp_path / "run.dat")
    assert found["switch_error_up_pct"] == pytest.approx(100 * (second_up - 1), rel=1e-3)
    assert found["switch_error_down_pct"] == pytest.approx(100 * (second_down - 1), rel=1e-3)
    assert found["switch_error_pct"] == pytest.approx(worst, rel=1e-3)


def test_change_without_its_reset_period_fails(tmp_path):
    synthetic(tmp_path / "run.dat", requests=(22,))
    with pytest.raises(MeasureError):
        channel_range_post.measure(tmp_path / "run.dat")


def test_step_too_soon_after_the_change_fails(tmp_path):
    synthetic(tmp_path / "run.dat", step=16)
    with pytest.raises(MeasureError, match="too few periods"):
        channel_range_post.measure(tmp_path / "run.dat")


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(MeasureError):
        channel_range_post.main(tmp_path)
    (tmp_path / "channel_range.dat").write_text("0 1 2\n")
    with pytest.raises(MeasureError):
        channel_range_post.main(tmp_path)

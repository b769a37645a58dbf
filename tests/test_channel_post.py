import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import channel_post  # noqa: E402
from measure import MeasureError  # noqa: E402

CLOCK_START = 1.0007e-6
PERIOD = 5e-6
CODE = 188


def square(instant, start, period=PERIOD):
    return instant >= start and (instant - start) % period < period / 2


def synthetic_run(path, readout=0.7, phases=(0.012, 0.008), done_at=51e-6, code=CODE):
    """A channel run with known levels: Vex = 1 V, so 3.333 V/pF, and a 0.7 V readout of 0.2 pF."""
    rows = []
    step = 5e-9
    for index in range(int(68.6e-6 / step) + 1):
        instant = index * step
        clk = 3.3 if square(instant, CLOCK_START) else 0.0
        rstn = 1.2 if instant >= 1.1017e-6 else 0.0
        cal_done = 1.2 if instant >= done_at else 0.0
        vdp = 2.65 if 11.5007e-6 <= instant < 14.0007e-6 else 1.65
        stage1 = 1.0 if 11.5007e-6 <= instant < 14.0007e-6 else 0.001
        # the two held phases alternate at every clock edge
        phase = phases[0] if square(instant, CLOCK_START) else phases[1]
        held = phase + (readout if instant >= 62e-6 else 0.0)
        dc_step = min(1.0, max(0.0, (instant - 61e-6) / 1e-6))
        supply = 1.9e-3 if instant >= 51e-6 else 5e-3
        codes = [1.2 if code >> bit & 1 else 0.0 for bit in range(7, -1, -1)]
        values = [held, stage1, cal_done, clk, rstn, vdp, 2.65, 0.65, dc_step, supply] + codes
        rows.append(" ".join(f"{instant:.12e} {value:.9e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


def test_known_figures(tmp_path):
    synthetic_run(tmp_path / "channel.dat")
    found = channel_post.measure(tmp_path / "channel.dat")
    assert found["readout_error_pct"] == pytest.approx(5.0, abs=0.05)
    assert found["offset_ff"] == pytest.approx(3.0, abs=0.01)
    # code 188 cancelled 60 units of 5 fF, and 3 fF were left
    assert found["offset_before_trim_ff"] == pytest.approx(303.0, abs=0.01)
    assert found["cal_time_us"] == pytest.approx(49.898, abs=0.01)
    assert found["idd_ma"] == pytest.approx(1.9, abs=0.001)
    assert found["trim_code"] == CODE


def test_held_phases_in_both_orders(tmp_path):
    synthetic_run(tmp_path / "one.dat", phases=(0.012, 0.008))
    synthetic_run(tmp_path / "other.dat", phases=(0.008, 0.012))
    one = channel_post.measure(tmp_path / "one.dat")
    other = channel_post.measure(tmp_path / "other.dat")
    assert one["offset_ff"] == pytest.approx(other["offset_ff"]) == pytest.approx(3.0, abs=0.01)


def test_offset_before_trim_follows_the_code_sign(tmp_path):
    synthetic_run(tmp_path / "channel.dat", code=68)
    assert channel_post.measure(tmp_path / "channel.dat")["offset_before_trim_ff"] == pytest.approx(-297.0, abs=0.01)


def test_a_reversed_readout_is_an_error(tmp_path):
    synthetic_run(tmp_path / "channel.dat", readout=-0.7)
    assert channel_post.measure(tmp_path / "channel.dat")["readout_error_pct"] == pytest.approx(205.0, abs=0.1)


def test_missing_calibration_fails(tmp_path):
    synthetic_run(tmp_path / "channel.dat", done_at=1.0)
    with pytest.raises(MeasureError):
        channel_post.measure(tmp_path / "channel.dat")


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        channel_post.measure(tmp_path / "channel.dat")
    (tmp_path / "channel.dat").write_text("0 1 0\n")
    with pytest.raises(MeasureError):
        channel_post.measure(tmp_path / "channel.dat")

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import startup_post  # noqa: E402
from measure import MeasureError  # noqa: E402

VALID = startup_post.VALID_S


def synthetic_run(path, tau_cm, tau_vcmo, clock_from=8e-6, kick=0.1, kick_length=200e-9, end=20e-6):
    """Output common mode and VCMO rising to 1.32 V from 5 % low with their own time constants after
    the valid instant, a clock from clock_from whose edges kick the common mode for kick_length."""
    rows = []
    step = 10e-9
    for index in range(int(end / step) + 1):
        instant = index * step
        since = max(instant - VALID, 0.0)
        phase = (instant - clock_from) % 5e-6
        clk = 3.3 if instant >= clock_from and phase < 2.5e-6 else 0.0
        edge_age = phase % 2.5e-6
        bump = kick if instant >= clock_from and edge_age < kick_length else 0.0
        common = 1.32 * (1 - 0.05 * math.exp(-since / tau_cm)) + bump
        vcmo = 1.32 * (1 - 0.05 * math.exp(-since / tau_vcmo))
        rows.append((instant, clk, common + 0.3, common - 0.3, vcmo))
    path.write_text("\n".join(" ".join(f"{row[0]:.12e} {value:.12e}" for value in row[1:]) for row in rows) + "\n")
    return path


def test_settling_time_of_the_common_mode(tmp_path):
    # 5 % falls to 1 % after tau*ln(5) = 1.61 us, read on the 100 ns grid
    found = startup_post.measure(synthetic_run(tmp_path / "startup.dat", 1e-6, 0.2e-6))
    assert found["output_cm_us"] == pytest.approx(1.7, abs=1e-6)
    assert found["vcmo_us"] == pytest.approx(0.4, abs=1e-6)
    assert found["startup_us"] == pytest.approx(1.7, abs=1e-6)
    assert found["output_cm_v"] == pytest.approx(1.32, abs=1e-4)


def test_slower_of_the_two_in_either_order(tmp_path):
    found = startup_post.measure(synthetic_run(tmp_path / "startup.dat", 0.2e-6, 2e-6))
    assert found["startup_us"] == pytest.approx(found["vcmo_us"]) == pytest.approx(3.3, abs=1e-6)
    assert found["output_cm_us"] == pytest.approx(0.4, abs=1e-6)


def test_edge_kicks_are_skipped_but_a_longer_disturbance_is_not(tmp_path):
    quiet = startup_post.measure(synthetic_run(tmp_path / "quiet.dat", 1e-6, 0.2e-6, clock_from=3e-6))
    assert quiet["output_cm_us"] == pytest.approx(1.7, abs=1e-6)
    # a kick that outlasts the microsecond after each edge is seen up to the last edge before the end
    long = startup_post.measure(synthetic_run(tmp_path / "long.dat", 1e-6, 0.2e-6, clock_from=3e-6, kick_length=1.2e-6))
    assert 18.2 - 1e-6 <= long["output_cm_us"] <= 18.3 + 1e-6
    instants = startup_post.reading_instants([0, 1e-6, 2e-6, 3e-6, 4e-6], [0, 0, 3.3, 3.3, 0])
    assert instants[0] == pytest.approx(1e-6)
    assert all(not (1.5e-6 <= when < 2.5e-6) and not (3.5e-6 <= when < 4e-6) for when in instants)


def test_short_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        startup_post.measure(synthetic_run(tmp_path / "short.dat", 1e-6, 1e-6, end=8e-6))
    with pytest.raises(MeasureError):
        startup_post.measure(tmp_path / "none.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 0 0 1.2 0 1.2 0 1.2\n1e-6 0 0 x 0 1.2 0 1.2\n")
    with pytest.raises(MeasureError):
        startup_post.measure(garbled)

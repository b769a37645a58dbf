import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dc_hold  # noqa: E402
import longrun  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = dc_hold.PERIOD


def wave(periods, cycle, rate, restart=0.001, amplitude=0.5, sine=0.0):
    """Per-side centre restarting at restart after each parked period (1, cycle + 1, ...) and walking
    at rate, under a square wave of amplitude a side whose amplitude follows a slow sine."""
    step = 100e-9
    end = dc_hold.period_start(periods)
    time, vop, von = [], [], []
    for index in range(int(end / step) + 1):
        instant = index * step
        number = int((instant - dc_hold.FIRST_EDGE) // PERIOD) if instant >= dc_hold.FIRST_EDGE else 0
        parked = 1 + ((max(number, 1) - 1) // cycle) * cycle
        centre = restart + rate * (instant - dc_hold.period_start(parked))
        phase = (instant - dc_hold.FIRST_EDGE) % PERIOD
        level = amplitude * (1 + sine * instant / end) * (1 if 0.5e-6 <= phase < 3.0e-6 else -1)
        time.append(instant)
        vop.append(1.32 + centre + level)
        von.append(1.32 - centre - level)
    return {"time": time, "vop": vop, "von": von}


def test_period_centres_take_out_a_changing_amplitude():
    rows = longrun.period_centres(wave(12, 256, 0.0, restart=0.002, sine=0.5), 12)
    assert [number for number, _, _ in rows] == list(range(2, 11))
    for _, _, centre in rows:
        assert centre == pytest.approx(0.002, abs=2e-5)


def test_segment_rates_and_their_count():
    rows = longrun.period_centres(wave(42, 1000, 10.0), 42)
    rates = longrun.segment_rates(rows, 4)
    assert len(rates) == 4
    for rate in rates:
        assert rate == pytest.approx(10.0, rel=1e-3)
    with pytest.raises(MeasureError):
        longrun.segment_rates(rows[:5], 4)


def test_cycles_restart_and_walk():
    cycle = 8
    rows = longrun.period_centres(wave(3 * cycle + 2, cycle, -20.0, restart=0.003), 3 * cycle + 2)
    found = longrun.cycles(rows, cycle)
    assert len(found) == 3
    for start, end, rate in found:
        assert rate == pytest.approx(-20.0, rel=1e-3)
        # the first centre read is a period after the parked one, the last one two before the next
        assert end - start == pytest.approx(-20.0 * (cycle - 3) * PERIOD, rel=1e-3)
    with pytest.raises(MeasureError):
        longrun.cycles(rows[:cycle - 3], cycle)


def test_report_of_a_run_without_recentring_gives_rates_only():
    rows = longrun.period_centres(wave(42, 1000, 5.0), 42)
    lines = longrun.report("before", rows, None)
    assert lines[0].startswith("before_rate_v_per_s_quarters = 5")
    assert not any("cycle" in line for line in lines)


def test_deck_of_each_run_has_its_resets():
    deck = longrun.run_deck_text("plus", 0.3, True, True, 100, 2 * 256 + 10, 256)
    reset = next(line for line in deck.splitlines() if line.startswith("Vrst"))
    # the first reset from the start, and the two re-centrings at the end of periods 256 and 512
    assert reset.count("{vdd}") == 6
    assert f"{dc_hold.period_start(256) + 3.0e-6:.6g}" in reset
    assert f"{dc_hold.period_start(512) + 3.0e-6:.6g}" in reset
    quiet = longrun.run_deck_text("null", 0.3, False, False, 0, 2 * 256 + 10, 256)
    assert next(line for line in quiet.splitlines() if line.startswith("Vrst")).count("{vdd}") == 2
    assert "Ileakp 0 cip 0" in quiet


def test_pwl_times_increase_over_20_ms():
    deck = longrun.run_deck_text("plus", 0.3, True, True, 100, 4001, 256)
    for name in ("Vrst", "Vpark", "Ipushp"):
        line = next(line for line in deck.splitlines() if line.startswith(name))
        words = line.split("pwl(")[1].rstrip(")").split()
        times = [float(word) for word in words[0::2]]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), name
        assert times[-1] > 19e-3 or name == "Ipushp"

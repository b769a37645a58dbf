import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dc_hold  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = dc_hold.PERIOD


def test_recentre_periods_from_the_rtl():
    assert dc_hold.recentre_periods("module m #(\n parameter int RECENTRE_PERIODS = 256\n) ();") == 256
    with pytest.raises(MeasureError):
        dc_hold.recentre_periods("parameter int OTHER = 4")
    with pytest.raises(MeasureError):
        dc_hold.recentre_periods("parameter int RECENTRE_PERIODS = 4\nparameter int RECENTRE_PERIODS = 8")
    with pytest.raises(MeasureError):
        dc_hold.recentre_periods("parameter int RECENTRE_PERIODS = 1")


def test_half_gain_edges_interpolate_on_both_sides():
    # peak 100 at 1.0 V; half is crossed a quarter of the way from 0.4 to 0.2 V and halfway from
    # 1.6 to 1.8 V
    points = [(0.2, 20), (0.4, 60), (0.6, 90), (1.0, 100), (1.4, 90), (1.6, 60), (1.8, 40), (2.0, 10)]
    low, high, low_end, high_end = dc_hold.half_gain_edges(points)
    assert low == pytest.approx(0.35)
    assert high == pytest.approx(1.7)
    assert (low_end, high_end) == (False, False)
    # order of the points does not matter
    low2, high2, _, _ = dc_hold.half_gain_edges(list(reversed(points)))
    assert (low2, high2) == pytest.approx((low, high))


def test_half_gain_edge_beyond_the_sweep_is_the_sweep_end():
    assert dc_hold.half_gain_edges([(0.0, 80), (1.0, 100), (2.0, 20)]) == pytest.approx((0.0, 1 + 50 / 80, True, False))
    assert dc_hold.half_gain_edges([(0.0, 20), (1.0, 100), (2.0, 80)]) == pytest.approx((1 - 50 / 80, 2.0, False, True))


def test_gain_range_reads_the_log_and_fails_on_garbage():
    log = "\n".join(f"level {0.5 * index:.4f} gain {gain}" for index, gain in enumerate([10, 60, 100, 60, 10]))
    assert dc_hold.gain_range(log)[:2] == pytest.approx((0.5 * (1 - 10 / 50), 1.5 + 0.5 * 10 / 50))
    with pytest.raises(MeasureError):
        dc_hold.gain_range("level 0.1 gain 3\nlevel 0.2 gain 4")
    with pytest.raises(MeasureError):
        dc_hold.gain_range(log + "\nlevel 2.5000 gain nanx")


def test_line_fit_gives_the_start_value_and_rate():
    points = [(1e-6 + k * PERIOD, 0.01 + 25.0 * k * PERIOD) for k in range(3)]
    start, rate = dc_hold.line_fit(points)
    assert start == pytest.approx(0.01)
    assert rate == pytest.approx(25.0)
    with pytest.raises(MeasureError):
        dc_hold.line_fit(points[:1])
    with pytest.raises(MeasureError):
        dc_hold.cycle_map([], points, 256)


def test_cycle_map_carries_the_rate_over_the_cycle():
    # before: 0.1 V falling 1 V/s, read at its last period; after: 2 mV rising 10 V/s; 256 periods
    before = [(k * PERIOD, 0.1 - 1.0 * k * PERIOD) for k in (1, 2)]
    after = [(k * PERIOD, 0.002 + 10.0 * (k - 4) * PERIOD) for k in (4, 5, 6)]
    at_request, restart, end, rate = dc_hold.cycle_map(before, after, 256)
    assert at_request == pytest.approx(0.1 - 2 * PERIOD * 1.0)
    assert restart == pytest.approx(0.002)
    assert end == pytest.approx(0.002 + 10.0 * 255 * PERIOD)
    assert rate == pytest.approx(10.0)


def test_equilibrium_of_a_full_reset_and_of_a_partial_one():
    # a full reset: the end does not depend on the start
    fixed, slope, start = dc_hold.equilibrium([(0.1, 0.001, 0.021), (-0.1, 0.001, 0.021)])
    assert slope == pytest.approx(0.0)
    assert fixed == pytest.approx(0.021)
    assert start == pytest.approx(0.001)
    # half the offset survives: F(x) = 0.01 + x/2, so x* = 0.02, in either order of the starts
    for maps in ([(0.1, 0.05, 0.06), (-0.1, -0.05, -0.04)], [(-0.1, -0.05, -0.04), (0.1, 0.05, 0.06)]):
        fixed, slope, start = dc_hold.equilibrium(maps)
        assert slope == pytest.approx(0.5)
        assert fixed == pytest.approx(0.02)
        assert start == pytest.approx(0.01)


def test_no_restoring_force_is_no_equilibrium():
    with pytest.raises(MeasureError):
        dc_hold.equilibrium([(0.1, 0.1, 0.12), (-0.1, -0.1, -0.08)])
    with pytest.raises(MeasureError):
        dc_hold.equilibrium([(0.1, 0.0, 0.01), (0.1, 0.0, 0.01)])


def test_worst_keeps_the_sign_in_both_orders():
    assert dc_hold.worst([0.01, -0.03]) == -0.03
    assert dc_hold.worst([-0.03, 0.01]) == -0.03
    assert dc_hold.worst([0.04, -0.03]) == 0.04


def synthetic_wave(centre_after, rate, step_input=0.07, push=0.1):
    """Per-side centre: each push moves it and the inputs' level by +-push, a re-centring puts them back
    to centre_after and 1.32 V and the centre then walks at rate; the wave is +-0.5 V a side, the
    inputs step by +-step_input."""
    rows = []
    step = 50e-9
    end = dc_hold.period_start(dc_hold.PERIODS) + 1e-6
    pushes = [dc_hold.period_start(n) + 1.5e-6 for n in dc_hold.PUSHES]
    parked = [dc_hold.period_start(n + 1) for n in dc_hold.RECENTRINGS]
    # events: (instant, centre, inputs' level) from which the centre walks at rate
    events = [(0.0, centre_after, 1.32)]
    for when, sign, restart in zip(pushes, (1, -1), [0.0] + parked):
        events.append((when, None, sign))
    events += [(when, centre_after, 1.32) for when in parked]
    events.sort(key=lambda event: event[0])
    for index in range(int(end / step) + 1):
        instant = index * step
        centre = middle = None
        base_time = 0.0
        for when, value, extra in events:
            if when > instant:
                break
            if value is None:
                centre, middle = centre + rate * (when - base_time) + extra * push, middle + extra * push
            else:
                centre, middle = value, extra
            base_time = when
        centre += rate * (instant - base_time)
        phase = (instant - dc_hold.FIRST_EDGE) % PERIOD
        high = 0.5e-6 <= phase < 3.0e-6
        wave = 0.5 if high else -0.5
        vop, von = 1.32 + centre + wave, 1.32 - centre - wave
        level = middle + (-step_input if high else step_input)
        rows.append((instant, vop, von, level, level, 1.32 + 0.5, 1.32 - 0.5))
    text = "\n".join(" ".join(f"{row[0]:.12e} {value:.12e}" for value in row[1:]) for row in rows)
    return {name: [row[1 + index] for row in rows] for index, name in enumerate(dc_hold.SIGNALS)} | {
        "time": [row[0] for row in rows], "text": text}


def test_analyse_finds_the_walk_of_a_full_reset():
    wave = synthetic_wave(0.002, 10.0)
    found = dc_hold.analyse(wave, 256)
    assert found["centre_slope"] == pytest.approx(0.0, abs=1e-6)
    # the first centre after a re-centring is read 3.7 us into its period, the mean of the two instants
    first = 0.002 + 10.0 * (dc_hold.HIGH_AT + dc_hold.LOW_AT) / 2
    assert found["drift"] == pytest.approx(first + 10.0 * 255 * PERIOD, rel=1e-4)
    assert found["rate"] == pytest.approx(10.0, rel=1e-3)
    assert found["input_high"] == pytest.approx(1.32 + 0.07, abs=1e-6)
    assert found["input_low"] == pytest.approx(1.32 - 0.07, abs=1e-6)
    assert found["hold_step"] == pytest.approx(0.0, abs=1e-9)
    # a walk the other way keeps its sign
    assert dc_hold.analyse(synthetic_wave(-0.002, -10.0), 256)["drift"] < -0.012

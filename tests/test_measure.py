import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import (MeasureError, crossings, endpoint_fit, gain_range, mean, read_wrdata, settle_time, span_above,  # noqa: E402
                     value_at)


def write_columns(path, time, *waves):
    rows = []
    for index, instant in enumerate(time):
        rows.append(" ".join(f"{instant:.12e} {wave[index]:.12e}" for wave in waves))
    path.write_text("\n".join(rows) + "\n")


def test_value_at_interpolates():
    assert value_at([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], 1.5) == pytest.approx(20.0)


def test_value_at_outside_fails():
    with pytest.raises(MeasureError):
        value_at([0.0, 1.0], [0.0, 1.0], 2.0)


def test_mean_of_a_window():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 2.0, 2.0, 8.0]
    assert mean(time, values, 1.0, 2.0) == pytest.approx(2.0)
    assert mean(time, values, 0.0, 2.0) == pytest.approx(1.5)
    assert mean(time, values, 1.5, 3.0) == pytest.approx((2.0 * 0.5 + 5.0) / 1.5)


def test_mean_outside_fails():
    with pytest.raises(MeasureError):
        mean([0.0, 1.0], [0.0, 1.0], 0.5, 2.0)


def test_crossings_direction():
    time = [0.1 * index for index in range(111)]
    wave = [math.sin(2 * math.pi * instant / 4.0) for instant in time]
    assert crossings(time, wave, 0.0, rising=False) == pytest.approx([2.0, 6.0, 10.0], abs=1e-2)
    assert crossings(time, wave, 0.0, rising=True) == pytest.approx([4.0, 8.0], abs=1e-2)


def exponential_step(tau, step, droop=0.0):
    time = [1e-9 * index for index in range(3001)]
    edge = 0.5e-6
    wave = []
    for instant in time:
        if instant < edge:
            wave.append(0.0)
        else:
            wave.append(step * (1 - math.exp(-(instant - edge) / tau)) - droop * (instant - edge))
    return time, wave, edge


@pytest.mark.parametrize("step", [2.0, -2.0])
def test_settle_time_of_an_exponential(step):
    time, wave, edge = exponential_step(100e-9, step)
    expected = 100e-9 * math.log(1000)
    assert settle_time(time, wave, edge, 3.0e-6) == pytest.approx(expected, rel=0.02)


def test_settle_time_counts_droop():
    time, wave, edge = exponential_step(100e-9, 2.0, droop=2.0e3)
    # a 2 V step drooping by 2 mV/us leaves the 2 mV band around the final value 1 us before it
    assert settle_time(time, wave, edge, 3.0e-6) > 1.4e-6


def test_settle_time_without_step_fails():
    time = [0.0, 1e-6, 2e-6, 3e-6]
    with pytest.raises(MeasureError):
        settle_time(time, [1.0] * 4, 1e-6, 3e-6)


def test_endpoint_fit_in_both_orders():
    inputs = [-0.3, -0.15, 0.0, 0.15, 0.3]
    outputs = [3.3 * x + (0.004 if x == 0.15 else 0.0) for x in inputs]
    for order in (inputs, list(reversed(inputs))):
        pairs = dict(zip(inputs, outputs))
        slope, worst = endpoint_fit(order, [pairs[x] for x in order])
        assert slope == pytest.approx(3.3)
        assert worst == pytest.approx(0.004)


def test_endpoint_fit_keeps_the_larger_of_two_deviations():
    inputs = [0.0, 1.0, 2.0, 3.0]
    assert endpoint_fit(inputs, [0.0, 1.5, 1.8, 3.0])[1] == pytest.approx(0.5)
    assert endpoint_fit(inputs, [0.0, 1.2, 2.7, 3.0])[1] == pytest.approx(0.7)


def test_endpoint_fit_needs_three_points():
    with pytest.raises(MeasureError):
        endpoint_fit([0.0, 1.0], [0.0, 1.0])


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.dat"
    write_columns(path, [0.0, 1.0], [1.0, 2.0], [3.0, 4.0])
    wave = read_wrdata(path, ["a", "b"])
    assert wave["time"] == [0.0, 1.0] and wave["b"] == [3.0, 4.0]


def test_read_wrdata_keeps_a_repeated_time_point(tmp_path):
    path = tmp_path / "repeat.dat"
    path.write_text("0 0\n1e-9 1\n1e-9 1\n2e-9 3\n")
    wave = read_wrdata(path, ["a"])
    assert value_at(wave["time"], wave["a"], 1.5e-9) == pytest.approx(2.0)


def test_read_wrdata_rejects_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.dat", ["a"])


@pytest.mark.parametrize("text, names", [
    ("0 1\n1 x\n", ["a"]),
    ("0 1 0\n1 2 1\n", ["a", "b"]),
    ("0 1\n2e-9 2\n1e-9 3\n", ["a"]),
    ("0 nan\n1 1\n", ["a"]),
    ("", ["a"]),
])
def test_read_wrdata_rejects_bad_input(tmp_path, text, names):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, names)


def test_span_above_walks_out_from_its_start_and_interpolates():
    xs = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 8.0, 10.0, 6.0, 2.0]
    # 5 is crossed 5/8 of the way back from 1 to 0, and a quarter of the way from 3 to 4
    assert span_above(xs, values, 5.0, 2) == pytest.approx((1 - 3 / 8, 3.25, False, False))
    assert span_above(xs, list(reversed(values)), 5.0, 2) == pytest.approx((0.75, 3 + 3 / 8, False, False))


def test_span_above_flags_the_end_of_the_points():
    assert span_above([0.0, 1.0, 2.0], [9.0, 10.0, 1.0], 5.0, 1) == pytest.approx((0.0, 1 + 5 / 9, True, False))
    assert span_above([0.0, 1.0, 2.0], [1.0, 10.0, 9.0], 5.0, 1) == pytest.approx((1 - 5 / 9, 2.0, False, True))


def test_gain_range_reads_signoff_setting():
    assert gain_range({}) == 0
    assert gain_range({"SIGNOFF_RANGE": "1"}) == 1
    assert gain_range({"SIGNOFF_RANGE": "1.0"}) == 1
    assert gain_range({"SIGNOFF_RANGE": "0"}) == 0
    for garbled in ("2", "0.5", "high", ""):
        with pytest.raises(MeasureError):
            gain_range({"SIGNOFF_RANGE": garbled})

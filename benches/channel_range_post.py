"""Readings of the range bench: a 0.4 pF step in the high range, the low range again, and the readings
right after each change of range."""
import os

from measure import MeasureError, crossings, mean, read_wrdata, run_post, value_at

COLUMNS = ["held", "cal_done", "clk", "rstn", "range", "vrefp", "vrefn", "level", "rng", "rstreq"]
CINT_PF = {"low": 0.6, "high": 1.2}
LEVEL_PF = 0.2
READ_BEFORE_EDGE_S = 50e-9
# an applied change of range follows its clock rise by the logic's and level shifter's delay
CHANGE_AFTER_RISE_S = 50e-9


def reading(time, held, rises, period):
    """Mean of the two held phases of a period: the samples read just before its clock fall and just
    before the next rise."""
    fall = 0.5 * (rises[period] + rises[period + 1])
    return 0.5 * sum(value_at(time, held, edge - READ_BEFORE_EDGE_S) for edge in (fall, rises[period + 1]))


def change_period(rises, instant):
    """The period whose clock rise an applied change of range follows."""
    found = [index for index, rise in enumerate(rises) if 0 <= instant - rise < CHANGE_AFTER_RISE_S]
    if len(found) != 1:
        raise MeasureError(f"the change of range at {1e6 * instant:.4f} us follows no clock rise")
    return found[0]


def settling(time, held, rises, change):
    """Reading of the second period after a change and its settled value, the mean of the next two."""
    second = reading(time, held, rises, change + 1)
    settled = 0.5 * (reading(time, held, rises, change + 2) + reading(time, held, rises, change + 3))
    return second, settled


def measure(path):
    wave = read_wrdata(path, COLUMNS)
    time = wave["time"]
    logic_half = 0.5 * max(wave["rstn"])
    rises = crossings(time, wave["clk"], 0.5 * max(wave["clk"]), rising=True)
    done = crossings(time, wave["cal_done"], logic_half, rising=True)
    ups = crossings(time, wave["rng"], logic_half, rising=True)
    downs = crossings(time, wave["rng"], logic_half, rising=False)
    steps = crossings(time, wave["level"], 0.0, rising=True)
    if len(done) != 1 or len(ups) != 1 or len(downs) != 1 or len(steps) != 1:
        raise MeasureError(f"{path}: expected one CAL_DONE rise, one rise and one fall of the applied range "
                           f"and one step, found {len(done)}, {len(ups)}, {len(downs)} and {len(steps)}")
    if not done[0] < ups[0] < steps[0] < downs[0]:
        raise MeasureError(f"{path}: calibration, the high range, the step and the low range are out of order")
    first = change_period(rises, done[0])
    up = change_period(rises, ups[0])
    down = change_period(rises, downs[0])
    step = max(index for index, rise in enumerate(rises) if rise < steps[0])
    if not (first + 3 <= up and up + 4 <= step and step + 3 <= down and down + 4 < len(rises)):
        raise MeasureError(f"{path}: too few periods between the events")

    # each applied change needs exactly one reset period before it, with RSTREQ high
    for change in (up, down):
        requests = [value_at(time, wave["rstreq"], rises[period] + 2.5e-6) > logic_half
                    for period in (change - 2, change - 1, change)]
        if requests != [False, True, False]:
            raise MeasureError(f"{path}: the change at period {change} is not preceded by one reset period")

    held = wave["held"]
    vex = [0.5 * (p - n) for p, n in zip(wave["vrefp"], wave["vrefn"])]
    excitation = mean(time, vex, rises[first], rises[down + 4])
    sensitivity = {name: 2 * excitation / cint for name, cint in CINT_PF.items()}

    low_before = 0.5 * (reading(time, held, rises, first + 1) + reading(time, held, rises, first + 2))
    high_second, high_before = settling(time, held, rises, up)
    high_after = 0.5 * (reading(time, held, rises, step + 2) + reading(time, held, rises, step + 3))
    low_second, low_after = settling(time, held, rises, down)

    expected = {name: value * 2 * LEVEL_PF for name, value in sensitivity.items()}
    error_high = 100 * abs(high_after - high_before - expected["high"]) / expected["high"]
    error_low = 100 * abs(low_after - low_before - expected["low"]) / expected["low"]
    switch_up = 100 * abs(high_second - high_before) / abs(high_before)
    switch_down = 100 * abs(low_second - low_after) / abs(low_after)

    # the two levels are -0.2 and +0.2 pF, so their mean is the offset and the gain error drops out
    return {
        "readout_error_pct": max([error_high, error_low]),
        "readout_error_high_pct": error_high,
        "readout_error_low_pct": error_low,
        "step_high_v": high_after - high_before,
        "step_low_v": low_after - low_before,
        "switch_error_pct": max([switch_up, switch_down]),
        "switch_error_up_pct": switch_up,
        "switch_error_down_pct": switch_down,
        "offset_ff": 1e3 * 0.5 * (low_before + low_after) / sensitivity["low"],
        "offset_r2_ff": 1e3 * 0.5 * (high_before + high_after) / sensitivity["high"],
        "up_period": up - first,
        "down_period": down - step,
    }


def main(folder):
    for name, value in measure(os.path.join(folder, "channel_range.dat")).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run_post("channel_range_post", main)

"""Sensitivity, nonlinearity, settling, stage-one levels and headroom from the transfer bench's steps of dC."""
import re
from pathlib import Path

from measure import MeasureError, crossings, endpoint_fit, read_wrdata, run_post, settle_time, span_above, value_at

COLUMNS = ["clk", "vdp", "vop", "von", "outp", "outm", "vcmo", "dc_ff"]
WAVE_FILE = "transfer.dat"
FULL_SCALE_V = 2.0
READ_BEFORE_TRACK_S = 50e-9
GAIN_FILE = "stage1_gain.dat"
GAIN_DROP_DB = 6.0
MIN_SWEEP_POINTS = 50
# a step of dC holds its value to this, in fF, and lasts at least this long
LEVEL_TOLERANCE_FF = 1e-3
MIN_LEVEL_S = 5e-6

# the stage1_drift row bounds the wave's equilibrium shift to this per side, measured by its own bench
DRIFT_ALLOWANCE_V = 0.050


def measure_level(wave, start, end, name):
    """The mean held reading of the third and fourth held phases after start, the settling of the
    excitation edges that begin them and the stage-one extremes from the first of those edges to the
    next, all before end. The sample-and-hold's first track after a step of dC starts from the old
    level's sample and leaves about 0.3 % of the step, and the second track's kick on stage one still
    shows it, so two held phases are skipped."""
    time = wave["time"]
    clock_level = 0.5 * max(wave["clk"])
    edges = sorted(crossings(time, wave["clk"], clock_level, rising=True)
                   + crossings(time, wave["clk"], clock_level, rising=False))
    edges = [instant for instant in edges if instant > start][:5]
    if len(edges) < 5 or edges[4] - READ_BEFORE_TRACK_S >= end:
        raise MeasureError(f"{name}: fewer than five clock edges in the step")

    # each held value is read just before the next track window opens on a clock edge
    held = [value_at(time, wave["outp"], when - READ_BEFORE_TRACK_S) - value_at(time, wave["outm"], when - READ_BEFORE_TRACK_S)
            for when in edges[3:5]]
    reading = 0.5 * (held[0] + held[1])

    middle = 0.5 * (max(wave["vdp"]) + min(wave["vdp"]))
    excitation = sorted(crossings(time, wave["vdp"], middle, rising=True)
                        + crossings(time, wave["vdp"], middle, rising=False))
    excitation = [instant for instant in excitation if edges[0] < instant < edges[4]]
    if len(excitation) != 4 or any(not edge < instant < after for edge, instant, after
                                   in zip(edges, excitation, edges[1:])):
        raise MeasureError(f"{name}: excitation edges missing around the two held phases")
    excitation = excitation[1:]
    stage_one = [p - n for p, n in zip(wave["vop"], wave["von"])]
    window = [index for index, instant in enumerate(time) if excitation[0] <= instant <= excitation[2]]
    settle = None
    if max(abs(stage_one[index]) for index in window) > 0.05:
        settle = max(settle_time(time, stage_one, excitation[0], excitation[1]),
                     settle_time(time, stage_one, excitation[1], excitation[2]))

    sides = {side: (min(wave[side][index] for index in window), max(wave[side][index] for index in window))
             for side in ("vop", "von")}
    high = max(top for _, top in sides.values())
    low = min(bottom for bottom, _ in sides.values())
    vcmo = sum(wave["vcmo"][index] for index in window) / len(window)
    return reading, settle, high, low, vcmo, sides


def levels(wave):
    """The steps of dC as (start, end, dC in pF): each stretch of at least MIN_LEVEL_S over which dC holds
    to LEVEL_TOLERANCE_FF, after the first change. The stretch from the start of the run is the start-up."""
    time, values = wave["time"], wave["dc_ff"]
    stretches = []
    first = 0
    for index in range(1, len(time) + 1):
        if index == len(time) or abs(values[index] - values[first]) > LEVEL_TOLERANCE_FF:
            stretches.append((time[first], time[index - 1], values[first]))
            first = index
    found = [(start, end, 1e-3 * value) for start, end, value in stretches[1:] if end - start >= MIN_LEVEL_S]
    return found


def measure_runs(folder):
    """Each step's measure_level keyed by its dC in pF, from the bench's run in folder."""
    return measure_file(Path(folder) / WAVE_FILE)


def measure_file(path):
    """Each step's measure_level keyed by its dC in pF, rounded to 0.1 fF."""
    wave = read_wrdata(path, COLUMNS)
    runs = {}
    for start, end, delta in levels(wave):
        key = round(delta, 4)
        if key in runs:
            raise MeasureError(f"{path}: dC = {delta:g} pF stands twice")
        runs[key] = measure_level(wave, start, end, f"{path} at dC = {delta:g} pF")
    return runs


def gain_range(path):
    """Each output's levels at the two edges of the open-loop sweep's range where the differential gain is
    within GAIN_DROP_DB of its peak, as {side: (low, high)}."""
    sweep = read_wrdata(path, ["vop", "von"])
    inputs = sweep["time"]
    if len(inputs) < MIN_SWEEP_POINTS:
        raise MeasureError(f"{path}: {len(inputs)} points, expected at least {MIN_SWEEP_POINTS}")
    if any(after <= before for before, after in zip(inputs, inputs[1:])):
        raise MeasureError(f"{path}: the swept input does not rise at every point")

    # slope of VOP - VON between neighbouring points, placed at their midpoints
    difference = [p - n for p, n in zip(sweep["vop"], sweep["von"])]
    middles = [0.5 * (before + after) for before, after in zip(inputs, inputs[1:])]
    slopes = [(difference[index + 1] - difference[index]) / (inputs[index + 1] - inputs[index])
              for index in range(len(middles))]
    peak_index = max(range(len(slopes)), key=lambda index: abs(slopes[index]))
    peak = slopes[peak_index]
    if peak == 0:
        raise MeasureError(f"{path}: no gain anywhere in the sweep")
    threshold = abs(peak) * 10 ** (-GAIN_DROP_DB / 20)
    # signed as the peak, so a slope of the other sign ends the range too
    gains = [slope if peak > 0 else -slope for slope in slopes]

    low, high, low_end, high_end = span_above(middles, gains, threshold, peak_index)
    if low_end or high_end:
        raise MeasureError(f"{path}: the gain stays within {GAIN_DROP_DB:g} dB of its peak to the end of the sweep")
    edges = [low, high]
    levels = {}
    for side in ("vop", "von"):
        ends = [value_at(inputs, sweep[side], instant) for instant in edges]
        levels[side] = (min(ends), max(ends))
    return levels


def headroom(sides, ranges, drift=DRIFT_ALLOWANCE_V):
    """Distance in V from each side's wave extremes, widened by the drift allowance, to the edges of its
    linear range, keyed (side, "high") and (side, "low")."""
    margins = {}
    for side in ("vop", "von"):
        bottom, top = sides[side]
        range_low, range_high = ranges[side]
        margins[side, "high"] = range_high - (top + drift)
        margins[side, "low"] = (bottom - drift) - range_low
    return margins


def main(folder):
    runs = measure_runs(folder)
    if len(runs) < 5 or 0.0 not in runs:
        raise MeasureError(f"{folder}: need five steps of dC including 0, found {sorted(runs)}")

    deltas = sorted(runs)
    readings = [runs[delta][0] for delta in deltas]
    sensitivity, worst = endpoint_fit(deltas, readings)
    extremes = [runs[deltas[0]], runs[deltas[-1]]]
    if any(run[1] is None for run in extremes):
        raise MeasureError("no stage-one step at the largest dC")
    high = max(run[2] for run in extremes)
    low = min(run[3] for run in extremes)
    vcmo = runs[0.0][4]
    offset = runs[0.0][0]
    sides = {side: (min(run[5][side][0] for run in extremes), max(run[5][side][1] for run in extremes))
             for side in ("vop", "von")}
    ranges = gain_range(Path(folder) / GAIN_FILE)
    margins = headroom(sides, ranges)

    print(f"sensitivity_v_per_pf = {sensitivity:.5g}")
    print(f"inl_pct_fs = {100 * abs(worst) / FULL_SCALE_V:.4g}")
    print(f"settle_us = {1e6 * max(run[1] for run in extremes):.4g}")
    print(f"stage1_high_v = {high:.4g}")
    print(f"stage1_low_v = {low:.4g}")
    print(f"stage1_excursion_v = {max(high - vcmo, vcmo - low):.4g}")
    print(f"stage1_centre_mv = {1e3 * (0.5 * (high + low) - vcmo):.4g}")
    print(f"offset_mv = {1e3 * offset:.4g}")
    print(f"offset_dc0_ff = {1e3 * offset / sensitivity:.4g}")
    for side in ("vop", "von"):
        print(f"range_{side}_low_v = {ranges[side][0]:.4g}")
        print(f"range_{side}_high_v = {ranges[side][1]:.4g}")
    for (side, end), margin in margins.items():
        print(f"headroom_{side}_{end}_mv = {1e3 * margin:.4g}")
    print(f"headroom_mv = {1e3 * min(margins.values()):.4g}")


if __name__ == "__main__":
    run_post("transfer_post", main)

"""Sensitivity, nonlinearity, settling and stage-one levels from the transfer bench's runs."""
import re
from pathlib import Path

from measure import MeasureError, crossings, endpoint_fit, read_wrdata, run_post, settle_time, value_at

COLUMNS = ["clk", "vdp", "vop", "von", "outp", "outm", "vcmo"]
FULL_SCALE_V = 2.0
READ_BEFORE_TRACK_S = 50e-9


def measure_run(path):
    """The mean held reading of the last two held phases, the settling of the two full-step edges around them
    and the stage-one extremes over that interval."""
    wave = read_wrdata(path, COLUMNS)
    time = wave["time"]
    clock_level = 0.5 * max(wave["clk"])
    clock_rises = crossings(time, wave["clk"], clock_level, rising=True)
    clock_falls = crossings(time, wave["clk"], clock_level, rising=False)
    if len(clock_falls) < 2:
        raise MeasureError(f"{path}: fewer than two clock falls")
    first_fall, last_fall = clock_falls[-2], clock_falls[-1]
    rises = [instant for instant in clock_rises if first_fall < instant < last_fall]
    if len(rises) != 1:
        raise MeasureError(f"{path}: no clock rise between the last two falls")
    rise = rises[0]

    # each held value is read just before the next track window opens on a clock edge
    held = [value_at(time, wave["outp"], when - READ_BEFORE_TRACK_S) - value_at(time, wave["outm"], when - READ_BEFORE_TRACK_S)
            for when in (rise, last_fall)]
    reading = 0.5 * (held[0] + held[1])

    middle = 0.5 * (max(wave["vdp"]) + min(wave["vdp"]))
    up = [instant for instant in crossings(time, wave["vdp"], middle, rising=True) if rise < instant < last_fall]
    down = [instant for instant in crossings(time, wave["vdp"], middle, rising=False) if instant > first_fall]
    if len(up) != 1 or len(down) < 2 or not down[0] < up[0] < down[1]:
        raise MeasureError(f"{path}: excitation edges missing around the last two held phases")
    stage_one = [p - n for p, n in zip(wave["vop"], wave["von"])]
    settle = None
    if max(abs(value) for value in stage_one) > 0.05:
        settle = max(settle_time(time, stage_one, down[0], up[0]), settle_time(time, stage_one, up[0], down[1]))

    window = [index for index, instant in enumerate(time) if first_fall <= instant <= down[1]]
    levels = [wave["vop"][index] for index in window] + [wave["von"][index] for index in window]
    vcmo = sum(wave["vcmo"][index] for index in window) / len(window)
    return reading, settle, max(levels), min(levels), vcmo


def measure_runs(folder):
    """Each run's measure_run keyed by its dC in pF, from the file names transfer_<dC in fF>.dat."""
    runs = {}
    for path in sorted(Path(folder).glob("transfer_*.dat")):
        match = re.fullmatch(r"transfer_(-?\d+)\.dat", path.name)
        if not match:
            raise MeasureError(f"{path}: unexpected name")
        runs[int(match[1]) * 1e-3] = measure_run(path)
    return runs


def main(folder):
    runs = measure_runs(folder)
    if len(runs) < 5 or 0.0 not in runs:
        raise MeasureError(f"{folder}: need five runs including dC = 0, found {sorted(runs)}")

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

    print(f"sensitivity_v_per_pf = {sensitivity:.5g}")
    print(f"inl_pct_fs = {100 * abs(worst) / FULL_SCALE_V:.4g}")
    print(f"settle_us = {1e6 * max(run[1] for run in extremes):.4g}")
    print(f"stage1_high_v = {high:.4g}")
    print(f"stage1_low_v = {low:.4g}")
    print(f"stage1_excursion_v = {max(high - vcmo, vcmo - low):.4g}")
    print(f"stage1_centre_mv = {1e3 * (0.5 * (high + low) - vcmo):.4g}")
    print(f"offset_mv = {1e3 * offset:.4g}")
    print(f"offset_dc0_ff = {1e3 * offset / sensitivity:.4g}")


if __name__ == "__main__":
    run_post("transfer_post", main)

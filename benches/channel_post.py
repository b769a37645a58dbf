"""Readout error, residual offset, offset before trim, calibration time and supply current from the channel bench."""
import os

from measure import MeasureError, crossings, mean, read_wrdata, run_post, value_at

COLUMNS = ["held", "stage1", "cal_done", "clk", "rstn", "vdp", "vrefp", "vrefn", "step", "supply",
           "code7", "code6", "code5", "code4", "code3", "code2", "code1", "code0"]
STEP_PF = 0.2
CINT_PF = 0.6
READ_BEFORE_EDGE_S = 50e-9
MID_CODE = 128
# one trim unit is 10 fF on one arm, which is 5 fF of dC
TRIM_STEP_FF = 5.0


def reading(time, held, edges):
    """Mean of the two held phases read just before two successive track windows."""
    return 0.5 * sum(value_at(time, held, edge - READ_BEFORE_EDGE_S) for edge in edges)


def measure(path):
    wave = read_wrdata(path, COLUMNS)
    time = wave["time"]
    logic_half = 0.5 * max(wave["rstn"])
    clock_half = 0.5 * max(wave["clk"])
    rises = crossings(time, wave["clk"], clock_half, rising=True)
    edges = sorted(rises + crossings(time, wave["clk"], clock_half, rising=False))

    reset_release = crossings(time, wave["rstn"], logic_half, rising=True)
    done = crossings(time, wave["cal_done"], logic_half, rising=True)
    step = crossings(time, wave["step"], 0.5, rising=True)
    if not reset_release or not done or not step:
        raise MeasureError(f"{path}: no RSTN rise, CAL_DONE rise or dC step")
    step_start = max(instant for instant, level in zip(time, wave["step"]) if level <= 0.0 and instant <= step[0])

    before_edges = [instant for instant in edges if instant < step_start][-2:]
    after_edges = edges[-2:]
    if len(before_edges) < 2 or after_edges[0] <= step[0]:
        raise MeasureError(f"{path}: too few clock edges around the dC step")
    vex = [0.5 * (p - n) for p, n in zip(wave["vrefp"], wave["vrefn"])]
    excitation = mean(time, vex, before_edges[0], after_edges[-1])
    sensitivity = 2 * excitation / CINT_PF
    before = reading(time, wave["held"], before_edges)
    after = reading(time, wave["held"], after_edges)
    expected = sensitivity * STEP_PF

    last_rises = [instant for instant in rises if instant <= after_edges[-1]][-3:]
    if len(last_rises) < 3:
        raise MeasureError(f"{path}: fewer than two whole periods")
    supply = mean(time, wave["supply"], last_rises[0], last_rises[-1])

    code = sum(1 << bit for bit in range(8) if wave[f"code{bit}"][-1] > logic_half)
    offset = 1e3 * before / sensitivity

    # Stage one clips in calibration beyond about 0.33 pF, so the offset before trim is what the
    # search cancelled plus what it left.
    return {
        "readout_error_pct": 100 * abs(after - before - expected) / expected,
        "readout_v": after - before,
        "offset_ff": offset,
        "offset_before_trim_ff": offset + (code - MID_CODE) * TRIM_STEP_FF,
        "cal_time_us": 1e6 * (done[0] - reset_release[0]),
        "idd_ma": 1e3 * supply,
        "trim_code": code,
    }


def main(folder):
    for name, value in measure(os.path.join(folder, "channel.dat")).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run_post("channel_post", main)

"""Readout error, residual offset, offset before trim, calibration time and supply current from the channel bench."""
import os

from measure import MeasureError, crossings, mean, read_wrdata, run_post, value_at

COLUMNS = ["held", "stage1", "cal_done", "clk", "rstn", "vdp", "vrefp", "vrefn", "step", "supply",
           "code7", "code6", "code5", "code4", "code3", "code2", "code1", "code0"]
STEP_PF = 0.2
CINT_PF = 0.6
READ_BEFORE_EDGE_S = 50e-9
SYNCHRONISER_EDGES = 2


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

    # offset before trim: the half step of the first calibration period, which starts on the
    # second CLK rise after RSTN (the synchroniser) with the mid code
    first = [instant for instant in rises if instant > reset_release[0]][SYNCHRONISER_EDGES - 1]
    vex = [0.5 * (p - n) for p, n in zip(wave["vrefp"], wave["vrefn"])]
    half_step_level = [0.75 * p + 0.25 * n for p, n in zip(wave["vrefp"], wave["vrefn"])]
    vdp_above = [v - level for v, level in zip(wave["vdp"], half_step_level)]
    leave_park = [instant for instant in crossings(time, vdp_above, 0.0, rising=True) if instant > first]
    strobe = [instant for instant in edges if instant > first][0]
    if not leave_park or leave_park[0] > strobe:
        raise MeasureError(f"{path}: no half step in the first calibration period")
    released = value_at(time, wave["stage1"], leave_park[0] - 20e-9)
    strobed = value_at(time, wave["stage1"], strobe - READ_BEFORE_EDGE_S)

    before_edges = [instant for instant in edges if instant < step_start][-2:]
    after_edges = edges[-2:]
    if len(before_edges) < 2 or after_edges[0] <= step[0]:
        raise MeasureError(f"{path}: too few clock edges around the dC step")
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
    return {
        "readout_error_pct": 100 * abs(after - before - expected) / expected,
        "readout_v": after - before,
        "offset_ff": 1e3 * before / sensitivity,
        "offset_before_trim_ff": 1e3 * (strobed - released) / sensitivity,
        "cal_time_us": 1e6 * (done[0] - reset_release[0]),
        "idd_ma": 1e3 * supply,
        "trim_code": code,
    }


def main(folder):
    for name, value in measure(os.path.join(folder, "channel.dat")).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run_post("channel_post", main)

"""Start-up time of stage one's output common mode and of VCMO, from the instant the supplies are valid."""
import os

from measure import MeasureError, crossings, read_wrdata, run_post, value_at

COLUMNS = ["clk", "vop", "von", "vcmo"]
VALID_S = 1e-6
TOLERANCE = 0.01
STEP_S = 100e-9
# Stage one settles within 1 us of each clock edge (the settling row), and its reset switches kick the
# output common mode at the edges, so the levels are read outside that time after every edge.
EDGE_SETTLE_S = 1e-6


def settled_from(instants, values, tolerance=TOLERANCE):
    """First instant from which every value up to the last lies within tolerance of the last one."""
    if len(values) < 3:
        raise MeasureError("too few readings")
    final = values[-1]
    start = None
    for instant, value in zip(instants, values):
        if abs(value - final) > tolerance * abs(final):
            start = None
        elif start is None:
            start = instant
    return start


def reading_instants(time, clock, valid=VALID_S):
    """A 100 ns grid from the valid instant to the end, less the microsecond after each clock edge."""
    half = 0.5 * max(clock)
    # instants in whole picoseconds, so a grid point on a window's edge falls on its intended side
    edges = crossings(time, clock, half, rising=True) + crossings(time, clock, half, rising=False)
    edges = [round(edge, 12) for edge in edges]
    count = int((time[-1] - valid) / STEP_S + 1e-9)
    grid = [round(valid + index * STEP_S, 12) for index in range(count + 1)]
    return [when for when in grid if not any(edge <= when < edge + EDGE_SETTLE_S for edge in edges)]


def measure(path, valid=VALID_S):
    wave = read_wrdata(path, COLUMNS)
    time = wave["time"]
    if time[-1] < valid + 10e-6:
        raise MeasureError(f"{path}: the run ends less than 10 us after the supplies are valid")
    reads = reading_instants(time, wave["clk"], valid)
    common = [0.5 * (value_at(time, wave["vop"], when) + value_at(time, wave["von"], when)) for when in reads]
    vcmo = [value_at(time, wave["vcmo"], when) for when in reads]
    output_us = 1e6 * (settled_from(reads, common) - valid)
    vcmo_us = 1e6 * (settled_from(reads, vcmo) - valid)
    return {"startup_us": max(output_us, vcmo_us), "output_cm_us": output_us, "vcmo_us": vcmo_us,
            "output_cm_v": common[-1], "vcmo_v": vcmo[-1]}


def main(folder):
    for name, value in measure(os.path.join(folder, "startup.dat")).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run_post("startup_post", main)

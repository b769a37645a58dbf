"""Input-referred noise at 1 kHz from the noise bench: the density at the hold capacitors folded to the baseband."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_wrdata, run_post  # noqa: E402

CHOP_HZ = 200e3
SAMPLE_PERIOD_S = 1 / (2 * CHOP_HZ)
TRACK_S = 250e-9
BASEBAND_HZ = 1e3
BENCH_DC_PF = 0.1
WHITE_FROM_HZ = 100e3
LOWEST_TOP_HZ = 1e9
WIDEST_STEP = 10 ** 0.1


def read_spectrum(path, lowest_top_hz=LOWEST_TOP_HZ):
    """Frequencies and power densities of a wrdata file, checked for a dense sweep from 100 kHz or below."""
    columns = read_wrdata(path, ["power"])
    frequency, power = columns["time"], columns["power"]
    if frequency[0] > WHITE_FROM_HZ or frequency[-1] < lowest_top_hz:
        raise MeasureError(f"{path}: the sweep runs from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    for low, high in zip(frequency, frequency[1:]):
        if not low < high <= low * WIDEST_STEP * (1 + 1e-9):
            raise MeasureError(f"{path}: a step from {low:.6g} to {high:.6g} Hz")
    if min(power) <= 0:
        raise MeasureError(f"{path}: a density is zero or negative")
    return frequency, power


def read_point(path):
    """The value of a one-line wrdata file, which must be positive."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1 or len(lines[0]) != 2:
        raise MeasureError(f"{path}: expected one line of two columns")
    try:
        value = float(lines[0][1])
    except ValueError:
        raise MeasureError(f"{path}: not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{path}: {lines[0][1]} is not a positive number")
    return value


def window_gain(frequency_hz, track_s=TRACK_S, period_s=SAMPLE_PERIOD_S):
    """Power gain from stage one's output to the mean of one sample period of the held node.

    The node follows stage one during the track window and holds its last value for the rest of
    the period, so its mean is (1 - r)*x(t_n) plus r times the mean of x over the window, r = track/period.
    """
    share = track_s / period_s
    angle = math.pi * frequency_hz * track_s
    window = math.sin(angle) / angle if angle else 1.0
    real = 1 - share + share * window * math.cos(angle)
    imaginary = -share * window * math.sin(angle)
    return real * real + imaginary * imaginary


def fold_weights(frequency, baseband_hz=BASEBAND_HZ, chop_hz=CHOP_HZ, track_s=TRACK_S,
                 period_s=SAMPLE_PERIOD_S):
    """Weights w of the sweep's points such that sum(w*S) is the held node's density at baseband_hz.

    Successive samples alternate in sign with the chopper, so the held node collects stage one's
    density at k*chop_hz -+ baseband_hz for every odd k, each with the window's gain. The density
    between sweep points is taken as linear in log f, which keeps the weights the same for every
    device's share of the spectrum.
    """
    if frequency[0] > chop_hz - baseband_hz:
        raise MeasureError(f"the sweep starts at {frequency[0]:.4g} Hz, above the first image")
    weights = [0.0] * len(frequency)
    logs = [math.log(value) for value in frequency]
    segment = 0
    harmonic = 1
    while harmonic * chop_hz + baseband_hz <= frequency[-1]:
        for image in (harmonic * chop_hz - baseband_hz, harmonic * chop_hz + baseband_hz):
            while frequency[segment + 1] < image:
                segment += 1
            share = (math.log(image) - logs[segment]) / (logs[segment + 1] - logs[segment])
            gain = window_gain(image, track_s, period_s)
            weights[segment] += (1 - share) * gain
            weights[segment + 1] += share * gain
        harmonic += 2
    return weights


def folded_power(frequency, power, **timing):
    """Power density at the baseband of the held node, in V^2/Hz."""
    weights = fold_weights(frequency, **timing)
    return sum(weight * value for weight, value in zip(weights, power))


def integrated_power(frequency, power, start_hz):
    """Integral of the density from start_hz to the top of the sweep, each step a power law as in ngspice."""
    starts = [index for index, value in enumerate(frequency) if abs(value / start_hz - 1) < 1e-6]
    if not starts:
        raise MeasureError(f"{start_hz:.4g} Hz is not a point of the sweep")
    total = 0.0
    for index in range(starts[0], len(frequency) - 1):
        low, high = frequency[index], frequency[index + 1]
        exponent = math.log(power[index + 1] / power[index]) / math.log(high / low)
        if abs(exponent + 1) < 1e-9:
            total += power[index] * low * math.log(high / low)
        else:
            total += power[index] * low / (exponent + 1) * ((high / low) ** (exponent + 1) - 1)
    return total


def main(folder):
    folder = Path(folder)
    frequency, power = read_spectrum(folder / "noise_hold.dat")
    sensitivity = read_point(folder / "noise_gain.dat") / BENCH_DC_PF
    buffers = math.sqrt(2 * read_point(folder / "noise_buffer.dat"))

    folded = math.sqrt(folded_power(frequency, power))
    stage_one_rms = math.sqrt(integrated_power(frequency, power, WHITE_FROM_HZ))
    white = stage_one_rms / math.sqrt(CHOP_HZ)

    print(f"sensitivity_ac_v_per_pf = {sensitivity:.5g}")
    print(f"buffer_nv_rthz = {1e9 * buffers:.5g}")
    print(f"stage1_rms_uv = {1e6 * stage_one_rms:.5g}")
    print(f"stage1_folded_nv_rthz = {1e9 * folded:.5g}")
    print(f"noise_white_zf_rthz = {1e9 * math.hypot(white, buffers) / sensitivity:.5g}")
    print(f"noise_zf_rthz = {1e9 * math.hypot(folded, buffers) / sensitivity:.5g}")


if __name__ == "__main__":
    run_post("noise_post", main)

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise_post  # noqa: E402
from measure import MeasureError  # noqa: E402


def sweep(start=1e3, stop=1e10, per_decade=20):
    decades = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (index / per_decade) for index in range(decades + 1)]


def lorentzian(frequency, level, pole_hz):
    return [level / (1 + (value / pole_hz) ** 2) for value in frequency]


def write_spectrum(path, frequency, power):
    path.write_text("".join(f" {f:.12e}  {p:.12e} \n" for f, p in zip(frequency, power)))


def write_bench(folder, frequency, power, gain=0.3, buffer_power=2e-15):
    write_spectrum(folder / "noise_hold.dat", frequency, power)
    (folder / "noise_gain.dat").write_text(f" 2.0e+04  {gain:.12e} \n")
    (folder / "noise_buffer.dat").write_text(f" 1.0e+03  {buffer_power:.12e} \n")


def test_single_pole_folds_as_the_closed_form():
    # odd multiples of fs/2 of a single pole sum to S0*(pi*fp/fs)*tanh(pi*fp/fs)
    frequency = sweep()
    power = lorentzian(frequency, 1e-14, 1e6)
    ratio = math.pi * 1e6 / 400e3
    expected = 1e-14 * ratio * math.tanh(ratio)
    assert noise_post.folded_power(frequency, power, track_s=0.0) == pytest.approx(expected, rel=3e-3)


def test_track_window_weights_a_white_spectrum_by_the_held_share():
    # 5000 images up to 1 GHz, each seen mostly through the 90 % of the period that is held
    frequency = sweep(stop=1e9)
    folded = noise_post.folded_power(frequency, [1e-16] * len(frequency))
    assert folded == pytest.approx(0.81 * 5000 * 1e-16, rel=3e-3)


def held_waveform_density(level, pole_hz, track_s, period_s=2.5e-6, step_s=1e-9, lags=40):
    """Low-frequency density of the held node worked out in time: each period tracks the chopped
    single-pole noise for track_s, then holds the last value, and the sign alternates per period."""
    variance = level * math.pi * pole_hz / 2
    steps = round(period_s / step_s)
    track = max(round(track_s / step_s), 1)
    weights = np.full(track, 1.0 / steps)
    weights[-1] += (steps - track) / steps
    offsets = np.arange(track) * step_s
    total = 0.0
    for lag in range(-lags, lags + 1):
        delay = lag * period_s + offsets[None, :] - offsets[:, None]
        total += (-1) ** lag * (weights @ (variance * np.exp(-2 * math.pi * pole_hz * np.abs(delay))) @ weights)
    return 2 * period_s * total


@pytest.mark.parametrize("pole_hz", [1e6, 5e6])
def test_fold_agrees_with_the_held_waveform_in_time(pole_hz):
    frequency = sweep()
    folded = noise_post.folded_power(frequency, lorentzian(frequency, 1e-14, pole_hz))
    assert folded == pytest.approx(held_waveform_density(1e-14, pole_hz, noise_post.TRACK_S), rel=3e-3)


def test_window_gain_at_zero_and_at_the_window_null():
    assert noise_post.window_gain(0.0) == pytest.approx(1.0)
    assert noise_post.window_gain(1 / noise_post.TRACK_S) == pytest.approx(0.81)


def test_white_integral_from_100khz():
    frequency = sweep()
    assert noise_post.integrated_power(frequency, [4e-16] * len(frequency), 1e5) == \
        pytest.approx(4e-16 * (1e10 - 1e5), rel=1e-9)


def test_bench_figures(tmp_path, capsys):
    frequency = sweep()
    power = lorentzian(frequency, 1e-14, 1e6)
    write_bench(tmp_path, frequency, power)
    noise_post.main(tmp_path)
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}
    folded = noise_post.folded_power(frequency, power)
    assert found["sensitivity_ac_v_per_pf"] == pytest.approx(3.0)
    assert found["buffer_nv_rthz"] == pytest.approx(1e9 * math.sqrt(4e-15), rel=1e-4)
    assert found["stage1_folded_nv_rthz"] == pytest.approx(1e9 * math.sqrt(folded), rel=1e-4)
    assert found["noise_zf_rthz"] == pytest.approx(1e9 * math.sqrt(folded + 4e-15) / 3.0, rel=1e-4)
    white = noise_post.integrated_power(frequency, power, 1e5) / 200e3
    assert found["noise_white_zf_rthz"] == pytest.approx(1e9 * math.sqrt(white + 4e-15) / 3.0, rel=1e-4)


@pytest.mark.parametrize("missing", ["noise_hold.dat", "noise_gain.dat", "noise_buffer.dat"])
def test_missing_file_fails(tmp_path, missing):
    frequency = sweep()
    write_bench(tmp_path, frequency, lorentzian(frequency, 1e-14, 1e6))
    (tmp_path / missing).unlink()
    with pytest.raises(MeasureError):
        noise_post.main(tmp_path)


@pytest.mark.parametrize("fault", ["nan", "backwards", "late_start", "early_stop", "gap", "negative", "text"])
def test_garbled_spectrum_fails(tmp_path, fault):
    frequency = sweep()
    power = lorentzian(frequency, 1e-14, 1e6)
    if fault == "nan":
        power[50] = float("nan")
    elif fault == "backwards":
        frequency[50], frequency[51] = frequency[51], frequency[50]
    elif fault == "late_start":
        frequency, power = frequency[50:], power[50:]
    elif fault == "early_stop":
        frequency, power = frequency[:100], power[:100]
    elif fault == "gap":
        del frequency[60:63], power[60:63]
    elif fault == "negative":
        power[70] = -power[70]
    write_bench(tmp_path, frequency, power)
    if fault == "text":
        path = tmp_path / "noise_hold.dat"
        path.write_text(path.read_text().replace(f"{power[40]:.12e}", "garbage"))
    with pytest.raises(MeasureError):
        noise_post.main(tmp_path)


@pytest.mark.parametrize("text", ["", " 2.0e+04  0.0 \n", " 2.0e+04  0.3 \n 3.0e+04  0.3 \n", " 2.0e+04  nan \n"])
def test_garbled_gain_fails(tmp_path, text):
    frequency = sweep()
    write_bench(tmp_path, frequency, lorentzian(frequency, 1e-14, 1e6))
    (tmp_path / "noise_gain.dat").write_text(text)
    with pytest.raises(MeasureError):
        noise_post.main(tmp_path)

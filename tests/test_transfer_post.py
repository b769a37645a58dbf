import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import transfer_post  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 5e-6
VCMO = 1.32


def synthetic_run(path, delta_pf, sensitivity, bow=0.0, tau=80e-9, centre=0.0):
    """A clean transfer run: clock rising at 1 us, excitation edges 0.5 us later, ideal held outputs."""
    amplitude = sensitivity * delta_pf + bow * delta_pf ** 2
    rows = []
    step = 5e-9
    for index in range(int(19.1e-6 / step) + 1):
        instant = index * step
        phase = (instant - 1e-6) % PERIOD
        clk = 3.3 if instant >= 1e-6 and phase < PERIOD / 2 else 0.0
        excitation_phase = (instant - 1.5e-6) % PERIOD
        vdp = 2.65 if instant >= 1.5e-6 and excitation_phase < PERIOD / 2 else 0.65
        # stage one: square wave of +-amplitude settling with tau after each excitation edge
        since = excitation_phase % (PERIOD / 2)
        sign = 1.0 if vdp > 1.65 else -1.0
        diff = sign * amplitude * (1 - 2 * math.exp(-since / tau))
        out = amplitude
        rows.append((instant, clk, vdp, VCMO + centre + diff / 2, VCMO + centre - diff / 2, 1.5 + out / 2, 1.5 - out / 2, VCMO))
    path.write_text("\n".join(" ".join(f"{row[0]:.12e} {value:.12e}" for value in row[1:]) for row in rows) + "\n")


def make_runs(folder, sensitivity, bow=0.0, skip=None, centre=0.0):
    for delta in (-300, -150, 0, 150, 300):
        if delta != skip:
            synthetic_run(folder / f"transfer_{delta}.dat", delta * 1e-3, sensitivity, bow, centre=centre)


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_known_sensitivity_and_settling(tmp_path, capsys):
    make_runs(tmp_path, 3.33)
    transfer_post.main(tmp_path)
    found = figures(capsys)
    assert found["sensitivity_v_per_pf"] == pytest.approx(3.33, rel=1e-3)
    assert found["inl_pct_fs"] == pytest.approx(0.0, abs=1e-3)
    # 2*A*exp(-t/tau) inside 0.1% of the 2*A step: t = tau*ln(1000)
    assert found["settle_us"] == pytest.approx(0.080 * math.log(1000), rel=0.05)
    # 3.33 V/pF at 0.3 pF is 1.0 V differential, 0.5 V a side
    assert found["stage1_high_v"] == pytest.approx(VCMO + 0.5, abs=0.01)
    assert found["stage1_low_v"] == pytest.approx(VCMO - 0.5, abs=0.01)
    assert found["stage1_excursion_v"] == pytest.approx(0.5, abs=0.01)
    assert found["stage1_centre_mv"] == pytest.approx(0.0, abs=1.0)


def test_wave_above_centre(tmp_path, capsys):
    make_runs(tmp_path, 3.33, centre=0.03)
    transfer_post.main(tmp_path)
    found = figures(capsys)
    assert found["stage1_centre_mv"] == pytest.approx(30.0, abs=1.0)
    assert found["stage1_excursion_v"] == pytest.approx(0.53, abs=0.01)


def test_negative_sensitivity_keeps_its_sign(tmp_path, capsys):
    make_runs(tmp_path, -3.33)
    transfer_post.main(tmp_path)
    assert figures(capsys)["sensitivity_v_per_pf"] == pytest.approx(-3.33, rel=1e-3)


def test_bow_gives_nonlinearity(tmp_path, capsys):
    make_runs(tmp_path, 3.33, bow=0.4)
    transfer_post.main(tmp_path)
    # the endpoint line misses the centre by 0.4 * 0.09 = 36 mV, 1.8% of 2 V
    assert figures(capsys)["inl_pct_fs"] == pytest.approx(1.8, rel=0.01)


def test_missing_run_fails(tmp_path):
    make_runs(tmp_path, 3.33, skip=0)
    with pytest.raises(MeasureError):
        transfer_post.main(tmp_path)


def test_garbled_run_fails(tmp_path):
    make_runs(tmp_path, 3.33)
    (tmp_path / "transfer_150.dat").write_text("0 1 2\n")
    with pytest.raises(MeasureError):
        transfer_post.main(tmp_path)

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import transfer_post  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 5e-6
VCMO = 1.32


def level_at(instant, levels):
    """dC in fF of the bench's steps: 0 until 6.15 us, the first level from 6.22 us, each later one from
    0.4 us after its ramp starts at 18.5, 31, ... us."""
    if instant < 6.15e-6:
        return 0.0
    if instant < 6.22e-6:
        return levels[0] * (instant - 6.15e-6) / 0.07e-6
    for index in range(1, len(levels)):
        start = 18.5e-6 + 12.5e-6 * (index - 1)
        if instant < start:
            return levels[index - 1]
        if instant < start + 0.4e-6:
            return levels[index - 1] + (levels[index] - levels[index - 1]) * (instant - start) / 0.4e-6
    return levels[-1]


def synthetic_run(path, levels_ff, sensitivity, bow=0.0, tau=80e-9, centre=0.0, split=0.0):
    """A clean stepped transfer run: clock rising at 1 us, excitation edges 0.5 us later, ideal held
    outputs, dC stepping through levels_ff. split moves VOP up and VON down."""
    rows = []
    step = 5e-9
    for index in range(int(68.6e-6 / step) + 1):
        instant = index * step
        delta_pf = 1e-3 * level_at(instant, levels_ff)
        amplitude = sensitivity * delta_pf + bow * delta_pf ** 2
        phase = (instant - 1e-6) % PERIOD
        clk = 3.3 if instant >= 1e-6 and phase < PERIOD / 2 else 0.0
        excitation_phase = (instant - 1.5e-6) % PERIOD
        vdp = 2.65 if instant >= 1.5e-6 and excitation_phase < PERIOD / 2 else 0.65
        # stage one: square wave of +-amplitude settling with tau after each excitation edge
        since = excitation_phase % (PERIOD / 2)
        sign = 1.0 if vdp > 1.65 else -1.0
        diff = sign * amplitude * (1 - 2 * math.exp(-since / tau))
        out = amplitude
        rows.append((instant, clk, vdp, VCMO + centre + split + diff / 2, VCMO + centre - split - diff / 2,
                     1.5 + out / 2, 1.5 - out / 2, VCMO, 1e3 * delta_pf))
    path.write_text("\n".join(" ".join(f"{row[0]:.12e} {value:.12e}" for value in row[1:]) for row in rows) + "\n")


def synthetic_gain(path, vop_half=0.8, von_half=0.8, vop_centre=VCMO, von_centre=VCMO, width=0.1e-3, span=0.5e-3,
                   step=4e-6):
    """An open-loop sweep in which each output follows a tanh of the input. The differential slope goes as
    sech^2, so it is 6 dB down where cosh = 10^(6/40), and each output there stands its half from its centre."""
    edge = math.acosh(10 ** (6 / 40))
    rows = []
    for index in range(int(round(2 * span / step)) + 1):
        swept = -span + index * step
        shape = math.tanh(swept / width) / math.tanh(edge)
        rows.append((swept, vop_centre + vop_half * shape, von_centre - von_half * shape))
    path.write_text("".join(f"{x:.12e} {vop:.12e} {x:.12e} {von:.12e}\n" for x, vop, von in rows))


def make_runs(folder, sensitivity, bow=0.0, skip=None, centre=0.0, split=0.0, gain=None,
              levels=(-300, -150, 0, 150, 300)):
    """The stepped run and the gain sweep. A skipped level holds the one before it instead."""
    held = []
    for level in levels:
        held.append(held[-1] if level == skip and held else level)
    synthetic_run(folder / transfer_post.WAVE_FILE, held, sensitivity, bow, centre=centre, split=split)
    synthetic_gain(folder / transfer_post.GAIN_FILE, **(gain or {}))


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
    (tmp_path / transfer_post.WAVE_FILE).write_text("0 1 2\n")
    with pytest.raises(MeasureError):
        transfer_post.main(tmp_path)


# 3.33 V/pF at 0.3 pF swings each side 0.4995 V about its centre
SWING = 0.4995


def test_known_headroom(tmp_path, capsys):
    make_runs(tmp_path, 3.33)
    transfer_post.main(tmp_path)
    found = figures(capsys)
    assert found["range_vop_low_v"] == pytest.approx(VCMO - 0.8, abs=1e-3)
    assert found["range_vop_high_v"] == pytest.approx(VCMO + 0.8, abs=1e-3)
    assert found["range_von_low_v"] == pytest.approx(VCMO - 0.8, abs=1e-3)
    assert found["range_von_high_v"] == pytest.approx(VCMO + 0.8, abs=1e-3)
    # 0.8 V of range less the 0.4995 V swing and the 50 mV drift allowance
    for name in ("headroom_vop_high_mv", "headroom_vop_low_mv", "headroom_von_high_mv", "headroom_von_low_mv"):
        assert found[name] == pytest.approx(250.5, abs=2.0)
    assert found["headroom_mv"] == pytest.approx(250.5, abs=2.0)


def test_each_side_and_end_of_headroom(tmp_path, capsys):
    # range: VOP from VCMO - 0.75 to VCMO + 0.85, VON from VCMO - 0.62 to VCMO + 0.78
    # wave: VOP from VCMO + 0.02 - SWING to VCMO + 0.02 + SWING, VON from VCMO - 0.02 - SWING up
    gain = {"vop_half": 0.8, "von_half": 0.7, "vop_centre": VCMO + 0.05, "von_centre": VCMO + 0.08}
    make_runs(tmp_path, 3.33, split=0.02, gain=gain)
    transfer_post.main(tmp_path)
    found = figures(capsys)
    assert found["headroom_vop_high_mv"] == pytest.approx(1e3 * (0.85 - 0.02 - SWING - 0.05), abs=2.0)
    assert found["headroom_vop_low_mv"] == pytest.approx(1e3 * (0.75 + 0.02 - SWING - 0.05), abs=2.0)
    assert found["headroom_von_high_mv"] == pytest.approx(1e3 * (0.78 + 0.02 - SWING - 0.05), abs=2.0)
    assert found["headroom_von_low_mv"] == pytest.approx(1e3 * (0.62 - 0.02 - SWING - 0.05), abs=2.0)
    assert found["headroom_mv"] == pytest.approx(1e3 * (0.62 - 0.02 - SWING - 0.05), abs=2.0)


@pytest.mark.parametrize("centre, worst", [(0.04, "high"), (-0.04, "low")])
def test_headroom_takes_the_worse_end(tmp_path, capsys, centre, worst):
    make_runs(tmp_path, 3.33, centre=centre)
    transfer_post.main(tmp_path)
    found = figures(capsys)
    assert found[f"headroom_vop_{worst}_mv"] == pytest.approx(210.5, abs=2.0)
    assert found["headroom_mv"] == pytest.approx(210.5, abs=2.0)


@pytest.mark.parametrize("gain, worst", [({"von_half": 0.7}, "von"), ({"vop_half": 0.7}, "vop")])
def test_headroom_takes_the_worse_side(tmp_path, capsys, gain, worst):
    make_runs(tmp_path, 3.33, gain=gain)
    transfer_post.main(tmp_path)
    found = figures(capsys)
    assert found[f"headroom_{worst}_low_mv"] == pytest.approx(150.5, abs=2.0)
    assert found["headroom_mv"] == pytest.approx(150.5, abs=2.0)


def test_inverted_gain_gives_the_same_range(tmp_path, capsys):
    make_runs(tmp_path, 3.33, gain={"vop_half": -0.8, "von_half": -0.7})
    transfer_post.main(tmp_path)
    found = figures(capsys)
    assert found["range_von_low_v"] == pytest.approx(VCMO - 0.7, abs=1e-3)
    assert found["headroom_mv"] == pytest.approx(150.5, abs=2.0)


def test_missing_gain_sweep_fails(tmp_path):
    make_runs(tmp_path, 3.33)
    (tmp_path / transfer_post.GAIN_FILE).unlink()
    with pytest.raises(MeasureError):
        transfer_post.main(tmp_path)


@pytest.mark.parametrize("garble", ["columns", "word", "short", "backwards"])
def test_garbled_gain_sweep_fails(tmp_path, garble):
    make_runs(tmp_path, 3.33)
    path = tmp_path / transfer_post.GAIN_FILE
    lines = path.read_text().splitlines()
    if garble == "columns":
        lines[100] = " ".join(lines[100].split()[:3])
    elif garble == "word":
        lines[100] = lines[100].replace(lines[100].split()[1], "nan")
    elif garble == "short":
        lines = lines[:10]
    else:
        lines[100], lines[101] = lines[101], lines[100]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        transfer_post.main(tmp_path)


def test_sweep_inside_the_range_fails(tmp_path):
    # the slope is still above half its peak where the sweep ends
    make_runs(tmp_path, 3.33, gain={"width": 1e-3})
    with pytest.raises(MeasureError):
        transfer_post.main(tmp_path)


def test_flat_sweep_fails(tmp_path):
    make_runs(tmp_path, 3.33, gain={"vop_half": 0.0, "von_half": 0.0})
    with pytest.raises(MeasureError):
        transfer_post.main(tmp_path)


def test_high_range_steps_give_their_sensitivity(tmp_path, capsys):
    make_runs(tmp_path, 1.667, levels=(-600, -300, 0, 300, 600))
    transfer_post.main(tmp_path)
    found = figures(capsys)
    assert found["sensitivity_v_per_pf"] == pytest.approx(1.667, rel=1e-3)
    # 1.667 V/pF at 0.6 pF is 1.0 V differential, 0.5 V a side
    assert found["stage1_high_v"] == pytest.approx(VCMO + 0.5, abs=0.01)


def test_steps_in_either_order_read_the_same(tmp_path, capsys):
    make_runs(tmp_path, 3.33, bow=0.4, levels=(300, 150, 0, -150, -300))
    transfer_post.main(tmp_path)
    found = figures(capsys)
    assert found["sensitivity_v_per_pf"] == pytest.approx(3.33, rel=1e-3)
    assert found["inl_pct_fs"] == pytest.approx(1.8, rel=0.01)


def test_level_standing_twice_fails(tmp_path):
    make_runs(tmp_path, 3.33, levels=(-300, 0, 150, 0, 300))
    with pytest.raises(MeasureError):
        transfer_post.main(tmp_path)

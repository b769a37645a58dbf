import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import cv_model  # noqa: E402
import model_bench  # noqa: E402
from test_transfer_post import synthetic_run  # noqa: E402
from measure import MeasureError  # noqa: E402


def typical(**changes):
    parameters = dict(
        vex_v=1.0, cint_pf=0.6, csense_pf=19.4, open_loop_gain=1e4, closed_loop_hz=1.3e6,
        stage1_offset_mv=0.5, white_nv_rthz=2.3, flicker_corner_hz=2e5, sample_hold_gain=1.004,
        hold_pf=4.0, droop_mv=0.03, buffer_gain=0.999, buffer_hz=7e6, buffer_nv_rthz=46.0,
        latch_offset_mv=0.0, stage1_release_mv=0.0, hold_offset_mv=0.0, buffer_offset_mv=0.0, trim_lsb_ff=10.0,
        bank_pf=1.28, temp_c=27.0, cint_pf_r2=1.2, csense_pf_r2=18.8, open_loop_gain_r2=1e4,
        closed_loop_hz_r2=2.6e6, stage1_offset_mv_r2=0.8, white_nv_rthz_r2=2.3, flicker_corner_hz_r2=2e5,
    )
    parameters.update(changes)
    return parameters


def high(**changes):
    return cv_model.in_range(typical(**changes), cv_model.HIGH)


# gain ranges

def test_in_range_takes_the_range_fields():
    low = cv_model.in_range(typical(), cv_model.LOW)
    assert (low["cint_pf"], low["csense_pf"], low["closed_loop_hz"]) == (0.6, 19.4, 1.3e6)
    assert (high()["cint_pf"], high()["csense_pf"], high()["closed_loop_hz"]) == (1.2, 18.8, 2.6e6)
    assert high()["stage1_offset_mv"] == 0.8
    # the blocks after stage one are the same in both ranges
    assert high()["sample_hold_gain"] == low["sample_hold_gain"] == 1.004


def test_in_range_refuses_a_missing_high_range_field():
    parameters = typical()
    del parameters["cint_pf_r2"]
    assert cv_model.in_range(parameters, cv_model.LOW)["cint_pf"] == 0.6
    with pytest.raises(cv_model.ParameterError, match="cint_pf_r2"):
        cv_model.in_range(parameters, cv_model.HIGH)


def test_full_scale_puts_the_reading_at_one_volt():
    for gain_range, cint in ((cv_model.LOW, 0.6), (cv_model.HIGH, 1.2)):
        assert cv_model.ideal_sensitivity(1.0, cint) * cv_model.FULL_SCALE_PF[gain_range] == pytest.approx(1.0)


# gain

def test_ideal_sensitivity():
    assert cv_model.ideal_sensitivity(1.0, 0.6) == pytest.approx(3.3333, rel=1e-4)
    assert cv_model.ideal_sensitivity(0.5, 0.6) == pytest.approx(1.6667, rel=1e-4)


def test_feedback_factor():
    assert cv_model.feedback_factor(0.6, 19.4) == pytest.approx(0.03)


def test_loop_gain_factor():
    assert cv_model.loop_gain_factor(1e4, 0.03) == pytest.approx(1 / (1 + 1 / 300))
    assert cv_model.loop_gain_factor(100, 0.03) == pytest.approx(0.75)


def test_sensitivity_multiplies_every_stage():
    expected = 2 / 0.6 * (1 / (1 + 1 / 300)) * 1.004 * 0.999
    assert cv_model.sensitivity(typical()) == pytest.approx(expected, rel=1e-9)
    assert cv_model.sensitivity(typical(cint_pf=0.66, csense_pf=19.34)) == pytest.approx(
        2 / 0.66 * (1 / (1 + 1 / 330)) * 1.004 * 0.999, rel=1e-9)


def test_high_range_halves_the_sensitivity():
    ideal = dict(open_loop_gain=1e12, open_loop_gain_r2=1e12, sample_hold_gain=1, buffer_gain=1)
    assert cv_model.sensitivity(high(**ideal)) == pytest.approx(2 / 1.2, rel=1e-9)
    assert cv_model.sensitivity(high(**ideal)) == pytest.approx(0.5 * cv_model.sensitivity(typical(**ideal)), rel=1e-9)
    # beta = 1.2/20 = 0.06 in the high range, 0.03 in the low
    expected = 2 / 1.2 * (1 / (1 + 1 / 600)) * 1.004 * 0.999
    assert cv_model.sensitivity(high()) == pytest.approx(expected, rel=1e-9)
    assert cv_model.gain_error_pct(high(open_loop_gain_r2=100, sample_hold_gain=1, buffer_gain=1)) == pytest.approx(
        -100 / 7)


def test_gain_error_sign():
    assert cv_model.gain_error_pct(typical(open_loop_gain=100, sample_hold_gain=1, buffer_gain=1)) == pytest.approx(-25)
    assert cv_model.gain_error_pct(typical(open_loop_gain=1e12, sample_hold_gain=1.01, buffer_gain=1)) == pytest.approx(1, rel=1e-6)


# calibration and residual offset

def test_search_offset_referred_through_excitation():
    assert cv_model.search_offset_ff(2.0, 0.6, 1.0) == pytest.approx(0.6)
    assert cv_model.search_offset_ff(2.0, 0.6, 2.0) == pytest.approx(0.3)
    assert cv_model.search_offset_ff(-2.0, 0.6, 1.0) == pytest.approx(-0.6)


def test_search_offset_is_latch_less_release():
    assert cv_model.search_offset_mv(2.0, 0.5) == pytest.approx(1.5)
    assert cv_model.search_offset_mv(0.5, 2.0) == pytest.approx(-1.5)


def test_read_offset():
    assert cv_model.read_offset_ff(1.0, 0.5, 1.0, 2.5) == pytest.approx(0.6)
    assert cv_model.read_offset_ff(1.0, 0.0, 0.5, 2.0) == pytest.approx(0.25)
    assert cv_model.read_offset_ff(0.0, -1.0, 0.5, 2.0) == pytest.approx(-0.5)


def test_common_mode_gain():
    assert cv_model.common_mode_gain(1.28, 0.6, 19.4) == pytest.approx(0.064)


def test_search_lands_on_best_code():
    for imbalance in range(-1300, 1300, 7):
        for offset, cm_gain, unit in ((0, 0, 10), (3, 0.065, 10), (-4, 0.065, 9.5)):
            assert cv_model.search(imbalance, offset, cm_gain, unit) == cv_model.best_code(imbalance, offset, cm_gain, unit)


def test_residual_offset_quantisation():
    # 600 fF: code 187 leaves 10 fF on one arm, 5 fF of dC
    assert cv_model.residual_offset_ff(600) == pytest.approx(5)
    assert cv_model.residual_offset_ff(605) == pytest.approx(2.5)
    assert cv_model.residual_offset_ff(600, offset_ff=3) == pytest.approx(5)
    # the common-mode step moves the code but not the residual's range
    assert 0 < cv_model.residual_offset_ff(600, cm_gain=0.065) <= 5


def test_worst_residual_offset_follows_latch_offset_sign():
    assert cv_model.worst_residual_offset_ff(typical()) == pytest.approx(5)
    # 13.33 mV is 4 fF on one arm: residuals from 4 to 14 fF, 7 fF of dC at worst
    assert cv_model.worst_residual_offset_ff(typical(latch_offset_mv=40 / 3)) == pytest.approx(7)
    assert cv_model.worst_residual_offset_ff(typical(latch_offset_mv=-40 / 3)) == pytest.approx(3)


def test_worst_residual_offset_takes_the_release_level_off_the_latch():
    assert cv_model.worst_residual_offset_ff(typical(stage1_release_mv=-40 / 3)) == pytest.approx(7)
    assert cv_model.worst_residual_offset_ff(typical(stage1_release_mv=40 / 3)) == pytest.approx(3)
    assert cv_model.worst_residual_offset_ff(typical(latch_offset_mv=40 / 3, stage1_release_mv=40 / 3)) == pytest.approx(5)


def test_residual_offsets_add_the_read_offset():
    gain = cv_model.sensitivity(typical())
    offsets = cv_model.residual_offsets_ff(typical(buffer_offset_mv=2 * gain))
    assert offsets.max() == pytest.approx(7)
    assert offsets.min() == pytest.approx(2, abs=0.51)
    assert offsets.min() > 2
    assert cv_model.worst_residual_offset_ff(typical(buffer_offset_mv=2 * gain)) == pytest.approx(7)
    # -2 fF: from just above -2 to 3 fF, 3 fF at worst
    assert cv_model.worst_residual_offset_ff(typical(buffer_offset_mv=-2 * gain)) == pytest.approx(3)
    assert cv_model.worst_residual_offset_ff(typical(hold_offset_mv=-2 * gain / 0.999, buffer_gain=0.999)) == pytest.approx(3)


def test_high_range_keeps_the_search_residual_in_ff():
    # the search runs in the low range: 13.33 mV is 4 fF on one arm in either range
    for latch, worst in ((40 / 3, 7), (-40 / 3, 3)):
        assert cv_model.worst_residual_offset_ff(typical(latch_offset_mv=latch), cv_model.HIGH) == pytest.approx(worst)
        assert cv_model.worst_residual_offset_ff(typical(latch_offset_mv=latch), cv_model.LOW) == pytest.approx(worst)
    assert cv_model.worst_residual_offset_ff(typical(), cv_model.HIGH) == pytest.approx(5)


def test_high_range_doubles_the_read_offset_in_ff():
    ideal = dict(open_loop_gain=1e12, open_loop_gain_r2=1e12, sample_hold_gain=1, buffer_gain=1)
    low_gain = cv_model.sensitivity(typical(**ideal))
    # 2 fF of read offset in the low range is 4 fF in the high range
    parameters = typical(buffer_offset_mv=2 * low_gain, **ideal)
    assert cv_model.residual_offsets_ff(parameters, cv_model.LOW).max() == pytest.approx(7)
    assert cv_model.residual_offsets_ff(parameters, cv_model.HIGH).max() == pytest.approx(9)
    assert cv_model.residual_offsets_ff(parameters, cv_model.HIGH).min() > 4
    parameters = typical(hold_offset_mv=-2 * low_gain, **ideal)
    assert cv_model.worst_residual_offset_ff(parameters, cv_model.LOW) == pytest.approx(3)
    assert cv_model.worst_residual_offset_ff(parameters, cv_model.HIGH) == pytest.approx(4, abs=0.51)
    assert cv_model.residual_offsets_ff(parameters, cv_model.HIGH).min() == pytest.approx(-4, abs=0.51)


def test_high_range_common_mode_step_is_the_low_range_one():
    # twice the capacitance at a high-range input would halve k_cm and move the codes if the search used it
    parameters = typical(csense_pf_r2=38.8)
    low = cv_model.residual_offsets_ff(parameters, cv_model.LOW)
    assert cv_model.residual_offsets_ff(parameters, cv_model.HIGH) == pytest.approx(low)
    assert cv_model.residual_offsets_ff(typical(bank_pf=0.64), cv_model.HIGH) != pytest.approx(low)


def test_mismatch_offset_sigma():
    parameters = typical()
    gain = cv_model.sensitivity(parameters)
    # 2 mV at stage one's output is 0.6 fF on one arm, 0.3 fF of dC
    assert cv_model.mismatch_offset_sigma_ff(parameters, 2.0, 0.0, 0.0) == pytest.approx(0.3)
    assert cv_model.mismatch_offset_sigma_ff(parameters, 0.0, 0.0, 0.4 * gain) == pytest.approx(0.4)
    assert cv_model.mismatch_offset_sigma_ff(parameters, 2.0, 0.0, 0.4 * gain) == pytest.approx(0.5)
    assert cv_model.mismatch_offset_sigma_ff(parameters, 2.0, 0.4 * gain / 0.999, 0.0) == pytest.approx(0.5)


def test_mismatch_offset_sigma_per_range():
    parameters = typical(open_loop_gain=1e12, open_loop_gain_r2=1e12, sample_hold_gain=1, buffer_gain=1)
    gain = cv_model.sensitivity(parameters)
    # the search's 0.3 fF stays, the buffers' 0.4 fF doubles
    assert cv_model.mismatch_offset_sigma_ff(parameters, 2.0, 0.0, 0.0, cv_model.HIGH) == pytest.approx(0.3)
    assert cv_model.mismatch_offset_sigma_ff(parameters, 0.0, 0.0, 0.4 * gain, cv_model.HIGH) == pytest.approx(0.8)
    assert cv_model.mismatch_offset_sigma_ff(parameters, 0.0, 0.4 * gain, 0.0, cv_model.HIGH) == pytest.approx(0.8)
    assert cv_model.mismatch_offset_sigma_ff(parameters, 2.0, 0.0, 0.2 * gain, cv_model.HIGH) == pytest.approx(0.5)


def test_residual_offset_bounds_per_range():
    parameters = typical(open_loop_gain=1e12, open_loop_gain_r2=1e12, sample_hold_gain=1, buffer_gain=1,
                         buffer_offset_mv=1.0)
    read_low = 1.0 / cv_model.sensitivity(parameters)
    low = cv_model.residual_offset_bounds_ff(parameters, 0.5, cv_model.LOW)
    upper = cv_model.residual_offset_bounds_ff(parameters, 0.5, cv_model.HIGH)
    assert low[1] == pytest.approx(6.5 + read_low)
    assert upper[1] == pytest.approx(6.5 + 2 * read_low)


def test_residual_offset_bounds():
    low, high = cv_model.residual_offset_bounds_ff(typical(), 0.5)
    assert high == pytest.approx(6.5)
    assert low == pytest.approx(-1.5, abs=0.51)
    assert low > -1.5
    assert cv_model.residual_offset_bounds_ff(typical(), 0.5, spread=1.0)[1] == pytest.approx(5.5)


# ripple

def test_ripple():
    parameters = typical(stage1_offset_mv=-1.0, sample_hold_gain=1.0, droop_mv=-0.1, buffer_gain=1.0)
    assert cv_model.ripple_mv(parameters) == pytest.approx(1.1)
    assert cv_model.ripple_mv(typical(stage1_offset_mv=2.0, sample_hold_gain=1.0, droop_mv=0, buffer_gain=0.5)) == pytest.approx(1.0)


# noise

def test_stage_one_output_density():
    assert cv_model.stage_one_output_density(1e3, 2e-9, 0, 30, 1e9) == pytest.approx(60e-9, rel=1e-6)
    assert cv_model.stage_one_output_density(1e5, 2e-9, 1e5, 30, 1e12) == pytest.approx(math.sqrt(2) * 60e-9, rel=1e-6)
    assert cv_model.stage_one_output_density(1e6, 2e-9, 0, 30, 1e6) == pytest.approx(60e-9 / math.sqrt(2), rel=1e-6)


def folded_white(white, gain, chop, pole):
    # sum over odd k of 1/(1 + (k*a)^2) is pi/(4a)*tanh(pi/(2a))
    ratio = chop / pole
    return math.sqrt(2 * white ** 2 * gain ** 2 * math.pi / (4 * ratio) * math.tanh(math.pi / (2 * ratio)))


def test_folded_density_white():
    assert cv_model.folded_density(2e-9, 0, 30, 1.3e6) == pytest.approx(folded_white(2e-9, 30, 200e3, 1.3e6), rel=2e-3)


def test_folded_density_flicker_adds():
    assert cv_model.folded_density(2e-9, 2e5, 30, 1.3e6) > 1.05 * cv_model.folded_density(2e-9, 0, 30, 1.3e6)


def test_hold_ktc_density():
    expected = math.sqrt(2 * 2 * 1.380649e-23 * 300.15 / 4e-12 / 400e3)
    assert cv_model.hold_ktc_density(4.0, 27) == pytest.approx(expected, rel=1e-9)
    assert cv_model.hold_ktc_density(4.0, 27) == pytest.approx(1.0176e-7, rel=1e-3)


def test_noise_of_stage_one_alone():
    parameters = typical(flicker_corner_hz=0, hold_pf=1e12, buffer_nv_rthz=0, sample_hold_gain=1, buffer_gain=1)
    gain = 20 / 0.6
    expected = 1e9 * folded_white(2.3e-9, gain, 200e3, 1.3e6) / cv_model.sensitivity(parameters)
    assert cv_model.noise_zf_rthz(parameters) == pytest.approx(expected, rel=2e-3)


def test_noise_of_stage_one_alone_in_the_high_range():
    parameters = high(flicker_corner_hz_r2=0, hold_pf=1e12, buffer_nv_rthz=0, sample_hold_gain=1, buffer_gain=1)
    # noise gain 20/1.2 under the high range's pole, over half the sensitivity
    expected = 1e9 * folded_white(2.3e-9, 20 / 1.2, 200e3, 2.6e6) / cv_model.sensitivity(parameters)
    assert cv_model.noise_zf_rthz(parameters) == pytest.approx(expected, rel=2e-3)


def test_noise_of_buffers_doubles_in_the_high_range():
    low = typical(white_nv_rthz=0, hold_pf=1e12, buffer_nv_rthz=100, open_loop_gain=1e12, open_loop_gain_r2=1e12)
    upper = cv_model.in_range(dict(low, white_nv_rthz_r2=0), cv_model.HIGH)
    assert cv_model.noise_zf_rthz(upper) == pytest.approx(2 * cv_model.noise_zf_rthz(low), rel=1e-9)


def test_noise_of_buffers_alone():
    parameters = typical(white_nv_rthz=0, hold_pf=1e12, buffer_nv_rthz=100)
    expected = 1e9 * math.sqrt(2) * 100e-9 / cv_model.sensitivity(parameters)
    assert cv_model.noise_zf_rthz(parameters) == pytest.approx(expected, rel=1e-6)


# bandwidth

def test_reading_response():
    parameters = typical(closed_loop_hz=1e30, buffer_hz=1e30)
    assert cv_model.reading_response(0, parameters) == pytest.approx(1)
    assert cv_model.reading_response(200e3, parameters) == pytest.approx(0, abs=1e-12)
    assert cv_model.reading_response(100e3, parameters) == pytest.approx(2 / math.pi, rel=1e-9)


def test_bandwidth_of_the_held_average():
    # sinc(x)*cos(pi*x) = sinc(2x), 3 dB down at 2*pi*x = 1.39156
    parameters = typical(closed_loop_hz=1e30, buffer_hz=1e30)
    assert cv_model.bandwidth_hz(parameters) == pytest.approx(1.39156 / (2 * math.pi) * 400e3, rel=1e-4)
    assert cv_model.bandwidth_hz(typical(buffer_hz=100e3)) < 70e3


def test_image_rejection_of_the_held_average():
    # one reading per period: 25 kHz against its image at 175 kHz through sinc(f/200 kHz)
    parameters = typical(closed_loop_hz=1e30, buffer_hz=1e30)
    expected = 20 * math.log10(math.sin(math.pi / 8) / (math.pi / 8) / (math.sin(7 * math.pi / 8) / (7 * math.pi / 8)))
    assert expected == pytest.approx(16.902, abs=1e-3)
    assert cv_model.image_rejection_db(25e3, parameters) == pytest.approx(expected, rel=1e-9)
    assert cv_model.image_rejection_db(99.9e3, parameters) == pytest.approx(0, abs=0.02)
    assert cv_model.image_rejection_db(50e3, parameters) < cv_model.image_rejection_db(25e3, parameters)
    # a pole passes the image less
    assert cv_model.image_rejection_db(25e3, typical(buffer_hz=200e3)) > expected + 1


def test_evaluate_per_range():
    low = cv_model.evaluate(typical(), cv_model.LOW)
    upper = cv_model.evaluate(typical(), cv_model.HIGH)
    assert low == cv_model.evaluate(typical())
    assert set(low) == set(upper)
    assert low["sensitivity_v_per_pf"] == pytest.approx(cv_model.sensitivity(typical()))
    assert upper["sensitivity_v_per_pf"] == pytest.approx(cv_model.sensitivity(high()))
    assert upper["sensitivity_v_per_pf"] < 0.51 * low["sensitivity_v_per_pf"]
    assert upper["ripple_mv"] > low["ripple_mv"]
    assert upper["bandwidth_khz"] > low["bandwidth_khz"]


@pytest.mark.parametrize("frequency", [0.0, 100e3, 150e3, -25e3])
def test_image_rejection_needs_a_frequency_below_half_the_reading_rate(frequency):
    with pytest.raises(cv_model.ParameterError):
        cv_model.image_rejection_db(frequency, typical())


# parameter file

def test_load_parameters(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(typical()))
    assert cv_model.load_parameters(path) == typical()


@pytest.mark.parametrize("change", [
    {"cint_pf": None}, {"cint_pf": "0.6"}, {"vex_v": "one"}, {"open_loop_gain": True}, {"hold_pf": float("nan")},
    {"cint_pf_r2": "1.2"}, {"closed_loop_hz_r2": float("inf")},
])
def test_load_parameters_refuses_garbled_fields(tmp_path, change):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(typical(**change)))
    with pytest.raises(cv_model.ParameterError):
        cv_model.load_parameters(path)


@pytest.mark.parametrize("name", ["trim_lsb_ff", "cint_pf_r2", "white_nv_rthz_r2"])
def test_load_parameters_refuses_missing_field(tmp_path, name):
    parameters = typical()
    del parameters[name]
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(cv_model.ParameterError, match=name):
        cv_model.load_parameters(path)


def test_load_parameters_refuses_missing_or_broken_file(tmp_path):
    with pytest.raises(cv_model.ParameterError):
        cv_model.load_parameters(tmp_path / "absent.json")
    path = tmp_path / "broken.json"
    path.write_text('{"vex_v": 1.0,')
    with pytest.raises(cv_model.ParameterError):
        cv_model.load_parameters(path)
    path.write_text("[1, 2]")
    with pytest.raises(cv_model.ParameterError):
        cv_model.load_parameters(path)


# simulator output

def test_figures_from_a_log():
    log = "cint                =  6.05e-13\ncint_pf = 0.605296\nopen_loop_gain = 1.4E+04\n"
    assert model_bench.figures(log, ["cint_pf", "open_loop_gain"]) == {"cint_pf": 0.605296, "open_loop_gain": 1.4e4}


@pytest.mark.parametrize("log", ["cint_pf = \n", "cint_pf = abc\n", "cint_pf = nan\n", "other = 1\n"])
def test_figures_refuse_a_missing_or_garbled_value(log):
    with pytest.raises(MeasureError):
        model_bench.figures(log, ["cint_pf"])


def test_stage_one_noise_fit(tmp_path):
    beta, pole, white, corner = 0.03, 1.3e6, 2.3e-9, 2e5
    rows = []
    for index in range(101):
        frequency = 1e3 * 10 ** (index / 20)
        density = white / beta * math.sqrt((1 + corner / frequency) / (1 + (frequency / pole) ** 2))
        rows.append(f" {frequency:.10e}  {density:.10e} ")
    path = tmp_path / "stage1_noise.dat"
    path.write_text("\n".join(rows) + "\n")
    fitted_white, fitted_corner = model_bench.stage_one_noise(path, beta, pole)
    assert fitted_white == pytest.approx(white, rel=1e-6)
    assert fitted_corner == pytest.approx(corner, rel=1e-6)


def test_stage_one_noise_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "stage1_noise.dat"
    path.write_text(" 1.0e+03  x \n")
    with pytest.raises(MeasureError):
        model_bench.stage_one_noise(path, 0.03, 1.3e6)
    with pytest.raises(MeasureError):
        model_bench.stage_one_noise(tmp_path / "absent.dat", 0.03, 1.3e6)


def write_latch(path, threshold, hysteresis=0.0, low=-4e-3, high=4e-3, ramp=4e-6, step=2e-9):
    """A latch deck's wrdata: clock of 100 ns rising at 50 ns, the input ramped up and down, and a decision at
    each clock rise that needs the threshold plus half the hysteresis to set and less half of it to clear."""
    rows, decision = [], 0
    for index in range(round(2 * ramp / step) + 1):
        instant = index * step
        phase = instant % 100e-9
        clock = 3.3 if 50e-9 <= phase < 98e-9 else 0.0
        diff = low + (high - low) * (instant / ramp if instant <= ramp else 2 - instant / ramp)
        if abs(phase - 50e-9) < step / 2:
            decision = int(diff > threshold + (hysteresis / 2 if decision == 0 else -hysteresis / 2))
        rows.append(f"{instant:.9e} {clock} {instant:.9e} {diff:.9e} {instant:.9e} {3.3 * decision}")
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("threshold", [1.3e-3, -2.1e-3])
def test_latch_offset_known_answer(tmp_path, threshold):
    path = tmp_path / "latch.dat"
    write_latch(path, threshold, hysteresis=0.4e-3)
    assert model_bench.latch_offset(path) == pytest.approx(threshold, abs=0.12e-3)


def test_latch_offset_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.latch_offset(tmp_path / "absent.dat")
    path = tmp_path / "latch.dat"
    write_latch(path, 1e-3)
    path.write_text(path.read_text().replace(" 3.3 ", " x ", 1))
    with pytest.raises(MeasureError):
        model_bench.latch_offset(path)


def test_latch_offset_outside_the_ramp_fails(tmp_path):
    path = tmp_path / "latch.dat"
    write_latch(path, 5e-3)
    with pytest.raises(MeasureError):
        model_bench.latch_offset(path)


@pytest.mark.parametrize("threshold", [-4.3e-3, 11.7e-3])
def test_latch_threshold_centres_the_fine_ramp_on_the_coarse_one(tmp_path, monkeypatch, threshold):
    ramps = []

    def simulate(folder, name, text, header, cells):
        words = re.search(r"^Vdiff diff 0 pwl\(0 (\S+) (\S+) (\S+) (\S+) \S+\)$", text, re.M).groups()
        low, ramp, high, _ = (float(word) for word in words)
        data = re.search(r"^wrdata (\S+) ", text, re.M)[1]
        ramps.append((low, high))
        write_latch(folder / data, threshold, hysteresis=0.2e-3, low=low, high=high, ramp=ramp)
        return ""

    monkeypatch.setattr(model_bench, "run_deck", simulate)
    assert model_bench.latch_threshold(tmp_path, "header", "cells") == pytest.approx(threshold, abs=0.12e-3)
    assert ramps[0] == pytest.approx((-24e-3, 24e-3))
    assert ramps[1][0] < threshold < ramps[1][1]
    assert ramps[1][1] - ramps[1][0] == pytest.approx(6e-3)


def test_latch_offset_needs_a_change_of_decision(tmp_path):
    rows = []
    for index in range(800):
        instant = index * 10e-9
        clk = 3.3 if (instant % 100e-9) >= 50e-9 else 0.0
        rows.append(f"{instant:.6e} {clk:.6e} {instant:.6e} {-4e-3 + instant * 1e3:.6e} {instant:.6e} 0.0")
    path = tmp_path / "latch.dat"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        model_bench.latch_offset(path)


# cells and the channel deck

def test_write_cells_takes_the_drawn_cells_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt charge_amp a b\n.ends\n.SUBCKT cmfb a b\n.ends\n  .subckt chopper a\n.ends\n")
    text = model_bench.write_cells(tmp_path, netlist).read_text()
    assert text.splitlines()[0] == f".include {netlist}"
    for cell in ("charge_amp", "cmfb", "chopper"):
        assert f"cells/{cell}.spice" not in text
    for cell in ("bias", "strongarm", "sample_hold", "cv_channel"):
        assert f"cells/{cell}.spice" in text


def test_write_cells_refuses_a_netlist_without_a_drawn_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt charge_amp a b\n.ends\n* .subckt cmfb a b\n.subckt chopper a\n.ends\n")
    with pytest.raises(MeasureError, match="cmfb"):
        model_bench.write_cells(tmp_path, netlist)
    with pytest.raises(MeasureError):
        model_bench.write_cells(tmp_path, tmp_path / "absent.spice")


@pytest.mark.parametrize("gain_range", [0, 1])
def test_channel_deck_from_the_transfer_deck(gain_range):
    transfer = model_bench.TRANSFER_DECK.read_text()
    deck = model_bench.channel_deck(transfer, gain_range)
    lines = deck.splitlines()
    assert not any("cv_channel.spice" in line for line in lines)
    assert [line for line in lines if line.startswith(".param range")] == [f".param range={gain_range}"]
    assert [line for line in lines if line.startswith("Vmixp")] == [model_bench.CHANNEL_MIX]
    assert not any(line.startswith("+ 56u") for line in lines)
    assert [line.strip() for line in lines if line.strip().startswith("tran ")] == [model_bench.CHANNEL_STOP]
    assert any(line.startswith(f"wrdata {model_bench.channel_file(gain_range)} ") for line in lines)
    assert not any("transfer.dat" in line or "stage1_gain.dat" in line for line in lines)
    # the corner's parameters must come after the deck's own defaults
    header = lines.index(".include @HEADER@")
    assert lines.index(".include @CELLS@") == header + 1
    assert header < lines.index(".control")
    assert all(index < header for index, line in enumerate(lines) if line.startswith(".param"))


def test_channel_decks_of_the_two_ranges_write_apart():
    transfer = model_bench.TRANSFER_DECK.read_text()
    low, high = (model_bench.channel_deck(transfer, gain_range).splitlines() for gain_range in (0, 1))
    assert {line for line in low if line.startswith("wrdata")}.isdisjoint(line for line in high if line.startswith("wrdata"))


@pytest.mark.parametrize("change", [
    (".include ../cells/cv_channel.spice\n", ""),
    (".param range=0\n", ""),
    ("18.5u 0 18.9u 0.25", "18.5u 0 18.9u 0.3"),
    ("tran 2n 68.6u 0 5n uic", "tran 2n 68.6u"),
    ("wrdata transfer.dat", "wrdata run.dat"),
    ("wrdata stage1_gain.dat", "wrdata gain.dat"),
    (".control\n", ""),
])
@pytest.mark.parametrize("gain_range", [0, 1])
def test_channel_deck_refuses_a_changed_transfer_deck(change, gain_range):
    transfer = model_bench.TRANSFER_DECK.read_text()
    assert change[0] in transfer
    with pytest.raises(MeasureError):
        model_bench.channel_deck(transfer.replace(change[0], change[1]), gain_range)


def test_channel_deck_refuses_an_include_in_the_control_section():
    transfer = model_bench.TRANSFER_DECK.read_text()
    moved = transfer.replace(".include ../cells/cv_channel.spice\n", "").replace(
        ".control\n", ".control\n.include ../cells/cv_channel.spice\n")
    with pytest.raises(MeasureError):
        model_bench.channel_deck(moved, 0)


def test_channel_deck_refuses_a_second_include():
    transfer = model_bench.TRANSFER_DECK.read_text()
    with pytest.raises(MeasureError):
        model_bench.channel_deck(transfer.replace(".include ../cells/cv_channel.spice",
                                                  ".include ../cells/cv_channel.spice\n.include cv_channel.spice"), 0)


# settings from signoff

def test_setting_refuses_a_missing_or_empty_value(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert model_bench.number(model_bench.setting("SIGNOFF_TEMP"), "SIGNOFF_TEMP") == 85.0
    monkeypatch.setenv("SIGNOFF_TEMP", " ")
    with pytest.raises(MeasureError, match="SIGNOFF_TEMP"):
        model_bench.setting("SIGNOFF_TEMP")
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(MeasureError, match="SIGNOFF_TEMP"):
        model_bench.setting("SIGNOFF_TEMP")


@pytest.mark.parametrize("text", ["hot", "nan", "inf", ""])
def test_number_refuses_garbled_text(text):
    with pytest.raises(MeasureError):
        model_bench.number(text, "SIGNOFF_TEMP")


def run_bench(folder, settings, *arguments):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(settings)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "model_bench.py"), *arguments], cwd=folder,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_bench_without_its_folder_fails(tmp_path):
    result = run_bench(tmp_path, {}, "--blocks")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_bench_without_a_temperature_fails_before_simulating(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a\n.ends\n" for cell in ("charge_amp", "cmfb", "chopper")))
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    settings = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    for arguments in ((), ("--blocks",)):
        result = run_bench(tmp_path, settings, *arguments)
        assert result.returncode != 0
        assert "SIGNOFF_TEMP" in result.stderr
        assert not list(tmp_path.glob("*.sp"))


# sample-and-hold and release levels

def write_sample_hold(path, offset, level=0.3, droop_v_per_s=20.0, gain=0.999, buffer_offset=-0.7e-3):
    """A sample-and-hold deck's wrdata: holds from 0.25, 2.75, 5.25 and 7.75 us at +level, +level, -level and
    -level plus the offset, each drooping from its start, and outputs at gain times the hold plus the buffer
    offset."""
    starts = (0.25e-6, 2.75e-6, 5.25e-6, 7.75e-6)
    signs = (1, 1, -1, -1)
    rows = []
    for index in range(1001):
        instant = index * 10e-9
        hold = max([number for number, start in enumerate(starts) if start <= instant], default=0)
        held = signs[hold] * level + offset + droop_v_per_s * max(instant - starts[hold], 0.0)
        out = gain * held + buffer_offset
        values = (1.32 + held / 2, 1.32 - held / 2, 1.32 + out / 2, 1.32 - out / 2)
        rows.append(" ".join(f"{instant:.9e} {value:.12e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_sample_hold_levels_known_answer(tmp_path, offset):
    path = tmp_path / "sample_hold.dat"
    write_sample_hold(path, offset)
    levels = model_bench.sample_hold_levels(path)
    late = 20.0 * 2.2e-6
    assert levels["high"] == pytest.approx(0.3 + offset + late, abs=1e-9)
    assert levels["low"] == pytest.approx(-0.3 + offset + late, abs=1e-9)
    assert levels["droop"] == pytest.approx(20.0 * 2.15e-6, abs=1e-9)
    assert levels["hold_offset"] == pytest.approx(offset + late, abs=1e-9)
    assert levels["buffer_gain"] == pytest.approx(0.999, rel=1e-7)
    assert levels["buffer_offset"] == pytest.approx(-0.7e-3, abs=1e-9)


def test_sample_hold_levels_refuse_a_missing_garbled_or_inverted_file(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.sample_hold_levels(tmp_path / "absent.dat")
    path = tmp_path / "sample_hold.dat"
    write_sample_hold(path, 0.0, level=-0.3)
    with pytest.raises(MeasureError):
        model_bench.sample_hold_levels(path)
    write_sample_hold(path, 0.0)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:700]) + "\n")
    with pytest.raises(MeasureError):
        model_bench.sample_hold_levels(path)
    path.write_text("\n".join(lines[:10] + [lines[10] + " 1.0"] + lines[11:]) + "\n")
    with pytest.raises(MeasureError):
        model_bench.sample_hold_levels(path)


def write_release(path, level, end=2.5e-6):
    rows = []
    for index in range(round(end / 10e-9) + 1):
        instant = index * 10e-9
        # a kick at the release, then the level
        step = level if instant > 0.3e-6 else (5e-3 if instant > 0.25e-6 else 0.0)
        rows.append(f"{instant:.9e} {1.32 + step / 2:.12e} {instant:.9e} {1.32 - step / 2:.12e}")
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("level", [0.35e-3, -0.8e-3])
def test_release_level_known_answer(tmp_path, level):
    path = tmp_path / "release.dat"
    write_release(path, level)
    assert model_bench.release_level(path) == pytest.approx(level, abs=1e-12)


def test_release_level_refuses_a_short_or_missing_file(tmp_path):
    path = tmp_path / "release.dat"
    write_release(path, 0.35e-3, end=2.0e-6)
    with pytest.raises(MeasureError):
        model_bench.release_level(path)
    with pytest.raises(MeasureError):
        model_bench.release_level(tmp_path / "absent.dat")


# transistor sensitivity

def write_channel(path, sensitivity, levels_ff):
    """A channel run as the transfer bench writes it, stepping through levels_ff."""
    synthetic_run(path, levels_ff, sensitivity)


@pytest.mark.parametrize("sensitivity", [3.3, -3.3])
def test_channel_sensitivity_known_answer(tmp_path, sensitivity):
    write_channel(tmp_path / model_bench.channel_file(cv_model.LOW), sensitivity, (-300, 300))
    write_channel(tmp_path / model_bench.channel_file(cv_model.HIGH), sensitivity / 2, (-600, 600))
    assert model_bench.channel_sensitivity(tmp_path, cv_model.LOW) == pytest.approx(sensitivity, rel=1e-3)
    assert model_bench.channel_sensitivity(tmp_path, cv_model.HIGH) == pytest.approx(sensitivity / 2, rel=1e-3)


@pytest.mark.parametrize("gain_range, levels", [(0, (-600, 600)), (1, (-300, 300)), (0, (-300, 0))])
def test_channel_sensitivity_refuses_other_steps(tmp_path, gain_range, levels):
    write_channel(tmp_path / model_bench.channel_file(gain_range), 3.3, levels)
    with pytest.raises(MeasureError):
        model_bench.channel_sensitivity(tmp_path, gain_range)


def test_channel_sensitivity_refuses_a_missing_or_garbled_run(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.channel_sensitivity(tmp_path, cv_model.LOW)
    path = tmp_path / model_bench.channel_file(cv_model.LOW)
    write_channel(path, 3.3, (-300, 300))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1000] + [lines[1000].replace("e", "x", 3)] + lines[1001:]) + "\n")
    with pytest.raises(MeasureError):
        model_bench.channel_sensitivity(tmp_path, cv_model.LOW)
    path.write_text("\n".join(lines[:5000]) + "\n")
    with pytest.raises(MeasureError):
        model_bench.channel_sensitivity(tmp_path, cv_model.LOW)


# stage one in each range and the printed figures

def stage_one_log(cint, csense, gain, closed_loop):
    return (f"offset_out_mv = 0.2\ncint_pf = {cint}\ncsense_pf = {csense}\nopen_loop_gain = 1.5e4\n"
            f"stage1_v_per_pf = {gain}\nclosed_loop_hz = {closed_loop}\n")


def fake_stage_one(monkeypatch, logs):
    decks = {}

    def simulate(folder, name, text, header, cells):
        decks[name] = text
        beta, pole = (0.03, 1.3e6) if "lo hi charge_amp" in text else (0.06, 2.6e6)
        rows = [f" {frequency:.10e}  {2.3e-9 / beta / math.sqrt(1 + (frequency / pole) ** 2):.10e} "
                for frequency in (1e3 * 10 ** (index / 20) for index in range(101))]
        (folder / re.search(r"^wrdata (\S+) onoise_spectrum$", text, re.M)[1]).write_text("\n".join(rows) + "\n")
        return logs["lo hi charge_amp" not in text]

    monkeypatch.setattr(model_bench, "run_deck", simulate)
    return decks


def test_stage_one_in_each_range(tmp_path, monkeypatch):
    logs = {False: stage_one_log(0.6, 19.4, 3.32, 1.3e6), True: stage_one_log(1.2, 18.8, 1.66, 2.6e6)}
    decks = fake_stage_one(monkeypatch, logs)
    low, low_gain = model_bench.stage_one(tmp_path, "header", "cells", cv_model.LOW)
    upper, upper_gain = model_bench.stage_one(tmp_path, "header", "cells", cv_model.HIGH)
    assert re.search(r"^Xamp .* vcmo lo hi charge_amp$", decks["model_stage1"], re.M)
    assert re.search(r"^Xamp .* vcmo hi lo charge_amp$", decks["model_stage1_r2"], re.M)
    assert "stage1_noise_r2.dat" in decks["model_stage1_r2"] and "stage1_noise.dat" in decks["model_stage1"]
    assert not any(re.search(r"@(?!HEADER@|CELLS@)\w+@", deck) for deck in decks.values())
    assert (low["cint_pf"], upper["cint_pf"]) == (0.6, 1.2)
    assert (low["closed_loop_hz"], upper["closed_loop_hz"]) == (1.3e6, 2.6e6)
    assert (low_gain, upper_gain) == (3.32, 1.66)
    assert set(low) == set(upper) == set(cv_model.RANGE_PARAMETERS)
    # each range's noise is referred back through its own feedback factor and pole
    assert low["white_nv_rthz"] == pytest.approx(2.3, rel=1e-6)
    assert upper["white_nv_rthz"] == pytest.approx(2.3, rel=1e-6)


def test_stage_one_refuses_a_missing_figure(tmp_path, monkeypatch):
    logs = {False: stage_one_log(0.6, 19.4, 3.32, 1.3e6), True: stage_one_log(1.2, 18.8, 1.66, 2.6e6)}
    logs[True] = logs[True].replace("cint_pf = 1.2\n", "")
    fake_stage_one(monkeypatch, logs)
    model_bench.stage_one(tmp_path, "header", "cells", cv_model.LOW)
    with pytest.raises(MeasureError, match="cint_pf"):
        model_bench.stage_one(tmp_path, "header", "cells", cv_model.HIGH)


def printed(transistors):
    summaries = {gain_range: cv_model.evaluate(typical(), gain_range) for gain_range in cv_model.GAIN_RANGES}
    return model_bench.printed_figures(summaries, {0: 3.32, 1: 1.66}, 0.999, transistors)


def test_printed_figures_name_the_high_range():
    names = [name for name, _ in printed({0: 3.3, 1: 1.65})]
    low = names[:names.index("buffer_out_gain") + 1]
    assert low[:2] == ["sensitivity_error_pct", "transistor_sensitivity_v_per_pf"]
    assert low[2:-2] == list(cv_model.evaluate(typical()))
    assert low[-2:] == ["stage1_small_signal_v_per_pf", "buffer_out_gain"]
    assert names[len(low):] == (["sensitivity_error_r2_pct", "transistor_sensitivity_v_per_pf_r2"]
                                + [name + "_r2" for name in cv_model.evaluate(typical())]
                                + ["stage1_small_signal_v_per_pf_r2"])
    assert len(set(names)) == len(names)


@pytest.mark.parametrize("transistors", [{0: 3.3, 1: 1.7}, {0: 3.35, 1: 1.62}])
def test_printed_figures_hold_each_range_against_its_own_run(transistors):
    figures = dict(printed(transistors))
    for gain_range, error in ((0, "sensitivity_error_pct"), (1, "sensitivity_error_r2_pct")):
        model = cv_model.sensitivity(cv_model.in_range(typical(), gain_range))
        assert figures[error] == pytest.approx(100 * abs(model - transistors[gain_range]) / transistors[gain_range])
    assert figures["sensitivity_v_per_pf_r2"] == pytest.approx(cv_model.sensitivity(high()))
    assert figures["stage1_small_signal_v_per_pf_r2"] == 1.66


def test_printed_figures_without_the_channel():
    names = [name for name, _ in printed(None)]
    assert not any(name.startswith(("sensitivity_error", "transistor")) for name in names)
    assert "sensitivity_v_per_pf_r2" in names and "bandwidth_khz_r2" in names


# the model's offset over mismatch from a sign-off run's values

def load_plot_model():
    sys.path.insert(0, str(ROOT / "doc"))
    import plot_model
    return plot_model


VALUES = """row,where,value,unit,netlist
model_search_offset,"tt, sigma of 10 samples",2.9,mV,configured
model_hold_offset,"tt, sigma of 10 samples",0.016,mV,configured
sensitivity,tt,3.31,V/pF,configured
model_buffer_offset,"tt, sigma of 10 samples",0.92,mV,configured
"""


def test_offset_sigmas_from_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    assert load_plot_model().offset_sigmas(path) == [2.9, 0.016, 0.92]


@pytest.mark.parametrize("change", [
    ("model_hold_offset,", "model_hold,"),
    ("0.92,mV", "x,mV"),
    ("0.92,mV", "0.92,V"),
    ('"tt, sigma of 10 samples",2.9', '"tt",2.9'),
])
def test_offset_sigmas_refuse_a_missing_or_garbled_row(tmp_path, change):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace(*change))
    with pytest.raises(cv_model.ParameterError):
        load_plot_model().offset_sigmas(path)
    with pytest.raises(OSError):
        load_plot_model().offset_sigmas(tmp_path / "absent.csv")

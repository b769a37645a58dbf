"""Behavioural model of the cv_readout channel."""
import json
import math
from pathlib import Path

import numpy as np

UNIT_FF = 10.0
MID_CODE = 128
CODES = 256
CHOP_HZ = 200e3
SAMPLE_HZ = 2 * CHOP_HZ
READING_HZ = CHOP_HZ
BOLTZMANN = 1.380649e-23

# gain ranges, numbered as the transfer deck's range parameter
LOW, HIGH = 0, 1
GAIN_RANGES = (LOW, HIGH)
SUFFIX = {LOW: "", HIGH: "_r2"}

# full scale of dC in pF, where 2*Vex/Cint at Cint of 0.6 and 1.2 pF puts the reading at +-1 V
FULL_SCALE_PF = {LOW: 0.3, HIGH: 0.6}

# stage one's fields, measured in each range because they follow the feedback capacitance
RANGE_PARAMETERS = (
    "cint_pf", "csense_pf", "open_loop_gain", "closed_loop_hz", "stage1_offset_mv", "white_nv_rthz",
    "flicker_corner_hz",
)

# every field that the model bench writes, the high range's with its suffix
PARAMETERS = (
    "vex_v", *RANGE_PARAMETERS, "sample_hold_gain", "hold_pf", "droop_mv", "buffer_gain",
    "buffer_hz", "buffer_nv_rthz", "latch_offset_mv", "stage1_release_mv", "hold_offset_mv",
    "buffer_offset_mv", "trim_lsb_ff", "bank_pf", "temp_c",
    *(name + SUFFIX[HIGH] for name in RANGE_PARAMETERS),
)


class ParameterError(Exception):
    pass


def load_parameters(path):
    """The model's parameters from the bench's JSON file; a missing, extra-typed or non-finite field raises."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ParameterError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise ParameterError(f"{path}: not a table of parameters")
    parameters = {}
    for name in PARAMETERS:
        if name not in data:
            raise ParameterError(f"{path}: {name} missing")
        value = data[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{path}: {name} = {value!r} is not a number")
        parameters[name] = float(value)
    return parameters


def in_range(parameters, gain_range):
    """The parameters as a reading in one range sees them, with that range's stage-one fields under
    their plain names. Every function below that takes no range works on such a set, and on the whole
    set it works in the low range."""
    view = dict(parameters)
    for name in RANGE_PARAMETERS:
        field = name + SUFFIX[gain_range]
        if field not in parameters:
            raise ParameterError(f"{field} missing")
        view[name] = parameters[field]
    return view


# gain

def ideal_sensitivity(vex_v, cint_pf):
    """2*Vex/Cint in V/pF (Utz et al., An ultra-low noise capacitance to voltage converter for
    sensor applications in 0.35 um CMOS, section 2, equations 1 and 4)."""
    return 2.0 * vex_v / cint_pf


def feedback_factor(cint_pf, csense_pf):
    """beta = Cint/(Cint + Csense), Csense being everything else at a sense input."""
    return cint_pf / (cint_pf + csense_pf)


def loop_gain_factor(open_loop_gain, beta):
    """Closed-loop gain over its ideal value, 1/(1 + 1/(A*beta)) (Razavi, Design of Analog CMOS
    Integrated Circuits, chapter Feedback, section General Considerations)."""
    return 1.0 / (1.0 + 1.0 / (open_loop_gain * beta))


def sensitivity(parameters):
    """Held differential output per pF of dC: stage one, then the chopper and sample-and-hold, then the buffers.

    The chopper and sample-and-hold gain is measured on the block, because its departure from 1 comes
    from the switches' signal-dependent channel charge, not from a capacitive divider (Razavi, Design of
    Analog CMOS Integrated Circuits, chapter Switched-Capacitor Circuits, section Sampling Switches).
    """
    beta = feedback_factor(parameters["cint_pf"], parameters["csense_pf"])
    return (ideal_sensitivity(parameters["vex_v"], parameters["cint_pf"])
            * loop_gain_factor(parameters["open_loop_gain"], beta)
            * parameters["sample_hold_gain"] * parameters["buffer_gain"])


def gain_error_pct(parameters):
    """The model's sensitivity against 2*Vex/Cint at the same corner, in %."""
    ideal = ideal_sensitivity(parameters["vex_v"], parameters["cint_pf"])
    return 100.0 * (sensitivity(parameters) / ideal - 1.0)


# calibration

def search_offset_mv(latch_offset_mv, stage1_release_mv):
    """Offset of the search's comparison at stage one's output.

    The latch calls a trial code too small once VOP - VON passes its threshold, and after the calibration
    reset is released stage one already stands at its release level (its own offset and the reset
    switches' charge), so the search nulls the charge that makes up the difference. The reading chops
    stage one's level away, which the search does not (Enz and Temes, Circuit techniques for reducing
    the effects of op-amp imperfections, section Chopper Stabilization).
    """
    return latch_offset_mv - stage1_release_mv


def search_offset_ff(offset_mv, cint_pf, vex_v):
    """An offset at stage one's output as one-arm charge: VOP - VON = 2*Vex*delta/Cint, solved for delta."""
    return offset_mv * 1e-3 * cint_pf * 1e3 / (2.0 * vex_v)


def read_offset_ff(hold_offset_mv, buffer_offset_mv, buffer_gain, sensitivity_v_per_pf):
    """Offset that the reading keeps, in fF of dC.

    The sample-and-hold and the buffers come after the chopper, so their offsets stand in both held
    phases and survive the average (Enz and Temes, section Chopper Stabilization, on the stages after
    the demodulator). Calibration does not see them, because the latch reads stage one.
    """
    return (hold_offset_mv * buffer_gain + buffer_offset_mv) / sensitivity_v_per_pf


def common_mode_gain(bank_pf, cint_pf, csense_pf):
    """k_cm, the common-mode step of the sense inputs per volt of excitation step: the bank's
    mid-code half driven from VDM over all the capacitance at a sense input."""
    return bank_pf / (cint_pf + csense_pf)


def calibration_residual_ff(imbalance_ff, code, cm_gain=0.0, unit_ff=UNIT_FF):
    """One-arm charge that a calibration period leaves on stage one, delta*(1 + k_cm) - (N - 128)*10 fF.

    k_cm is the common-mode step of the sense inputs acting on the extra delta of arm P (the design
    notes, section Calibration, give about 6.5 %).
    """
    return imbalance_ff * (1.0 + cm_gain) - (code - MID_CODE) * unit_ff


def comparator(imbalance_ff, code, offset_ff=0.0, cm_gain=0.0, unit_ff=UNIT_FF):
    """The StrongARM's decision: 1 while the code is still too small."""
    return calibration_residual_ff(imbalance_ff, code, cm_gain, unit_ff) > offset_ff


def search(imbalance_ff, offset_ff=0.0, cm_gain=0.0, unit_ff=UNIT_FF):
    """sar_cal's search: MSB first from mid code, a 1 keeps the bit under trial."""
    code, trial = MID_CODE, MID_CODE
    while trial:
        if not comparator(imbalance_ff, code, offset_ff, cm_gain, unit_ff):
            code &= ~trial
        trial >>= 1
        code |= trial
    return code


def best_code(imbalance_ff, offset_ff=0.0, cm_gain=0.0, unit_ff=UNIT_FF):
    """The largest code that the comparator still calls too small, or 0; where the search must land."""
    threshold = MID_CODE + (imbalance_ff * (1.0 + cm_gain) - offset_ff) / unit_ff
    return min(max(math.ceil(threshold) - 1, 0), CODES - 1)


def residual_offset_ff(imbalance_ff, offset_ff=0.0, cm_gain=0.0, unit_ff=UNIT_FF):
    """Offset of a reading after calibration, in fF of dC.

    A reading drives the bridge as the calibration periods do, so it sees the one-arm residual that
    the search left, and a one-arm charge reads as half as much dC.
    """
    code = best_code(imbalance_ff, offset_ff, cm_gain, unit_ff)
    return 0.5 * calibration_residual_ff(imbalance_ff, code, cm_gain, unit_ff)


def residual_offsets_ff(parameters, gain_range=LOW, span_ff=1000.0, step_ff=1.0):
    """Residual offsets of a reading in one range over one-arm imbalances within +-span.

    The search always runs in the low range, so its offset (referred through the reference levels as
    Vex), its common-mode step and its residual are the low range's, and the residual keeps its charge
    in either range. The read offsets refer to dC through the reading range's sensitivity, so they
    count twice in the high range.
    """
    calibration = in_range(parameters, LOW)
    reading = in_range(parameters, gain_range)
    search = search_offset_mv(calibration["latch_offset_mv"], calibration["stage1_release_mv"])
    offset = search_offset_ff(search, calibration["cint_pf"], calibration["vex_v"])
    cm_gain = common_mode_gain(calibration["bank_pf"], calibration["cint_pf"], calibration["csense_pf"])
    read = read_offset_ff(reading["hold_offset_mv"], reading["buffer_offset_mv"], reading["buffer_gain"],
                          sensitivity(reading))
    imbalances = np.arange(-span_ff, span_ff + step_ff / 2, step_ff)
    return np.array([residual_offset_ff(imbalance, offset, cm_gain, calibration["trim_lsb_ff"]) + read
                     for imbalance in imbalances])


def worst_residual_offset_ff(parameters, gain_range=LOW, span_ff=1000.0, step_ff=1.0):
    """Largest residual offset over one-arm imbalances within +-span."""
    return float(np.max(np.abs(residual_offsets_ff(parameters, gain_range, span_ff, step_ff))))


def mismatch_offset_sigma_ff(parameters, search_sigma_mv, hold_sigma_mv, buffer_sigma_mv, gain_range=LOW):
    """Sigma of a reading's residual offset from mismatch, in fF of dC.

    Half the search offset's one-arm charge, referred in the low range where the search runs, and the
    read offsets of the hold capacitors and the buffers, referred through the reading range's
    sensitivity. Each comes from its own devices' independent draws (Pelgrom, Duinmaijer and Welbers,
    Matching properties of MOS transistors), so the three add in quadrature.
    """
    calibration = in_range(parameters, LOW)
    reading = in_range(parameters, gain_range)
    search = 0.5 * search_offset_ff(search_sigma_mv, calibration["cint_pf"], calibration["vex_v"])
    gain = sensitivity(reading)
    hold = read_offset_ff(hold_sigma_mv, 0.0, reading["buffer_gain"], gain)
    buffers = read_offset_ff(0.0, buffer_sigma_mv, reading["buffer_gain"], gain)
    return math.sqrt(search ** 2 + hold ** 2 + buffers ** 2)


def residual_offset_bounds_ff(parameters, sigma_ff, gain_range=LOW, spread=3.0, span_ff=1000.0, step_ff=1.0):
    """Lowest and highest residual offset over the imbalances, each widened by spread sigma of mismatch."""
    offsets = residual_offsets_ff(parameters, gain_range, span_ff, step_ff)
    return float(np.min(offsets)) - spread * sigma_ff, float(np.max(offsets)) + spread * sigma_ff


# ripple

def ripple_mv(parameters):
    """Amplitude of the 200 kHz ripple on the held output before the two phases are averaged.

    The chopper turns stage one's output offset into +-offset at the excitation frequency (Enz and
    Temes, Circuit techniques for reducing the effects of op-amp imperfections, section Chopper
    Stabilization), and the hold capacitors droop between samples.
    """
    chopped = abs(parameters["stage1_offset_mv"]) * parameters["sample_hold_gain"]
    return (chopped + abs(parameters["droop_mv"])) * parameters["buffer_gain"]


# noise

def stage_one_output_density(frequency_hz, white_v, corner_hz, noise_gain, closed_loop_hz):
    """Stage one's output noise density in V/rtHz: input-referred white and flicker noise times the
    noise gain 1/beta, under the closed-loop pole (Utz et al., section 3, equations 5 and 7)."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    power = white_v ** 2 * (1.0 + corner_hz / frequency_hz) * noise_gain ** 2
    return np.sqrt(power / (1.0 + (frequency_hz / closed_loop_hz) ** 2))


def folded_density(white_v, corner_hz, noise_gain, closed_loop_hz, chop_hz=CHOP_HZ, harmonics=200000):
    """Baseband density of stage one's noise after chopping, sampling at 2*f_chop and holding.

    The sampled and demodulated noise at low frequency collects stage one's density at every odd
    multiple of f_chop, S(0) = 2*sum S((2k+1)*f_chop) (Enz and Temes, section Chopper Stabilization).
    """
    odd = (2 * np.arange(harmonics) + 1) * chop_hz
    density = stage_one_output_density(odd, white_v, corner_hz, noise_gain, closed_loop_hz)
    return math.sqrt(2.0 * float(np.sum(density ** 2)))


def hold_ktc_density(hold_pf, temp_c, sample_hz=SAMPLE_HZ):
    """Baseband density of the two hold capacitors' kT/C, held for one sample period: 2*(2kT/C)/f_s
    (Razavi, Design of Analog CMOS Integrated Circuits, chapter Noise)."""
    variance = 2.0 * BOLTZMANN * (temp_c + 273.15) / (hold_pf * 1e-12)
    return math.sqrt(2.0 * variance / sample_hz)


def noise_zf_rthz(parameters):
    """Input-referred noise estimate at 1 kHz in zF/rtHz, the output density over the sensitivity
    (Utz et al., section 3, equation 12)."""
    beta = feedback_factor(parameters["cint_pf"], parameters["csense_pf"])
    stage_one = folded_density(parameters["white_nv_rthz"] * 1e-9, parameters["flicker_corner_hz"],
                               1.0 / beta, parameters["closed_loop_hz"]) * parameters["sample_hold_gain"]
    held = math.hypot(stage_one, hold_ktc_density(parameters["hold_pf"], parameters["temp_c"]))
    buffers = math.sqrt(2.0) * parameters["buffer_nv_rthz"] * 1e-9
    total = math.hypot(held * parameters["buffer_gain"], buffers)
    return 1e9 * total / sensitivity(parameters)


# bandwidth

def reading_response(frequency_hz, parameters, sample_hz=SAMPLE_HZ):
    """Magnitude of the reading's response to dC at a frequency.

    The held output is a zero-order hold of samples at f_s, sinc(f/f_s), and a reading averages the two
    held phases of one period, cos(pi*f/f_s) (Oppenheim and Schafer, Discrete-Time Signal Processing,
    chapter Sampling of Continuous-Time Signals). Stage one and the buffers add one pole each.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    ratio = frequency_hz / sample_hz
    held = np.abs(np.sinc(ratio) * np.cos(np.pi * ratio))
    poles = np.sqrt((1.0 + (frequency_hz / parameters["closed_loop_hz"]) ** 2)
                    * (1.0 + (frequency_hz / parameters["buffer_hz"]) ** 2))
    return held / poles


def bandwidth_hz(parameters, sample_hz=SAMPLE_HZ):
    """The -3 dB frequency of reading_response, found by bisection below f_s/2."""
    low, high = 0.0, sample_hz / 2
    if reading_response(high, parameters, sample_hz) > math.sqrt(0.5):
        raise ParameterError("the reading is not 3 dB down below half the sample rate")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if reading_response(middle, parameters, sample_hz) > math.sqrt(0.5):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def image_rejection_db(frequency_hz, parameters, reading_hz=READING_HZ):
    """How far below a dC component at f its image at reading_hz - f appears in the readings, in dB.

    A reading is taken once per excitation period, so the readings sample the response at reading_hz, and
    every component at k*reading_hz +- f folds onto f (Oppenheim and Schafer, Discrete-Time Signal
    Processing, chapter Sampling of Continuous-Time Signals). The nearest image, reading_hz - f, is the
    one that reading_response passes most.
    """
    if not 0 < frequency_hz < reading_hz / 2:
        raise ParameterError(f"{frequency_hz} Hz is not between 0 and half the reading rate")
    image = reading_hz - frequency_hz
    return float(20.0 * np.log10(reading_response(frequency_hz, parameters)
                                 / reading_response(image, parameters)))


def evaluate(parameters, gain_range=LOW):
    """The model's figures in one range, in the units that the bench prints."""
    reading = in_range(parameters, gain_range)
    offsets = residual_offsets_ff(parameters, gain_range)
    bandwidth = bandwidth_hz(reading)
    return {
        "sensitivity_v_per_pf": sensitivity(reading),
        "gain_error_pct": gain_error_pct(reading),
        "residual_offset_ff": float(np.max(np.abs(offsets))),
        "residual_offset_min_ff": float(np.min(offsets)),
        "residual_offset_max_ff": float(np.max(offsets)),
        "ripple_mv": ripple_mv(reading),
        "noise_zf_rthz": noise_zf_rthz(reading),
        "bandwidth_khz": 1e-3 * bandwidth,
        "image_rejection_25khz_db": image_rejection_db(25e3, reading),
        "image_rejection_edge_db": image_rejection_db(bandwidth, reading),
    }

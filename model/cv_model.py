"""Behavioural model of the cv_readout channel."""
import math

UNIT_FF = 10.0
MID_CODE = 128
CODES = 256


# calibration

def latch_offset_ff(offset_mv, cint_pf, vex_v):
    """The latch's input offset as one-arm charge: VOP - VON = 2*Vex*delta/Cint, solved for delta."""
    return offset_mv * 1e-3 * cint_pf * 1e3 / (2.0 * vex_v)


def calibration_residual_ff(imbalance_ff, code, cm_gain=0.0):
    """One-arm charge that a calibration period leaves on stage one, delta*(1 + k_cm) - (N - 128)*10 fF.

    k_cm is the common-mode step of the sense inputs acting on the extra delta of arm P (the design
    notes, section Calibration, give about 6.5 %).
    """
    return imbalance_ff * (1.0 + cm_gain) - (code - MID_CODE) * UNIT_FF


def comparator(imbalance_ff, code, offset_ff=0.0, cm_gain=0.0):
    """The StrongARM's decision: 1 while the code is still too small."""
    return calibration_residual_ff(imbalance_ff, code, cm_gain) > offset_ff


def search(imbalance_ff, offset_ff=0.0, cm_gain=0.0):
    """sar_cal's search: MSB first from mid code, a 1 keeps the bit under trial."""
    code, trial = MID_CODE, MID_CODE
    while trial:
        if not comparator(imbalance_ff, code, offset_ff, cm_gain):
            code &= ~trial
        trial >>= 1
        code |= trial
    return code


def best_code(imbalance_ff, offset_ff=0.0, cm_gain=0.0):
    """The largest code that the comparator still calls too small, or 0; where the search must land."""
    threshold = MID_CODE + (imbalance_ff * (1.0 + cm_gain) - offset_ff) / UNIT_FF
    return min(max(math.ceil(threshold) - 1, 0), CODES - 1)

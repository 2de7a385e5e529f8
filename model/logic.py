"""Sinpa calibration and correction arithmetic."""

import numpy as np

FULL_SCALE_CODE = 4095
MID_CODE = 2048
BACKEND_MID = 128
NOMINAL_W1 = 2048
NOMINAL_W2 = 1024
LEVELS = 2
SETTINGS = 4
CONVERSIONS = 4
FLUSHED = 2


def stage_code(upper, lower):
    """Free stage code from the comparators: +1 above both, 0 between, -1 below."""
    upper = np.asarray(upper, dtype=bool)
    lower = np.asarray(lower, dtype=bool)
    return np.where(upper, 1, np.where(lower, 0, -1))


def clip12(value):
    return np.clip(value, 0, FULL_SCALE_CODE)


def signs():
    """Sign of each summed conversion, by level (+0.1 V first) and setting."""
    setting_odd = np.arange(SETTINGS) % 2
    minus_level = np.arange(LEVELS)[:, None]
    return np.where(setting_odd[None, :] ^ minus_level, -1, 1)


def weights(dbe, code2):
    """W1 and W2 in eighths of a back-end LSB from the summed conversions.

    dbe and code2 are integer arrays [level, setting, conversion] of shape (2, 4, 4) that hold the
    back-end code and stage 2's code of each conversion that the calibration sums.
    """
    dbe = np.asarray(dbe, dtype=np.int64)
    code2 = np.asarray(code2, dtype=np.int64)
    if dbe.shape != (LEVELS, SETTINGS, CONVERSIONS) or code2.shape != dbe.shape:
        raise ValueError(f"expected arrays of shape {(LEVELS, SETTINGS, CONVERSIONS)}")
    if dbe.min() < 0 or dbe.max() > 255 or np.abs(code2).max() > 1:
        raise ValueError("back-end codes must lie in 0..255 and stage codes in -1..1")

    # signed sums of each pair of settings
    signed_dbe = signs()[:, :, None] * dbe
    signed_code2 = signs()[:, :, None] * code2
    step2 = int(signed_dbe[:, 0:2].sum())
    step1 = int(signed_dbe[:, 2:4].sum())
    codes = int(signed_code2[:, 2:4].sum())

    # clip and round half up, as the adder does
    w2 = int(clip12(step2))
    w1 = int(clip12(step1 + (w2 * codes + 4) // 8))
    return w1, w2


def correct(dbe, code1, code2, w1, w2):
    """12-bit output words from aligned back-end codes and stage codes."""
    dbe = np.asarray(dbe, dtype=np.int64)
    code1 = np.asarray(code1, dtype=np.int64)
    code2 = np.asarray(code2, dtype=np.int64)
    total = 8 * (dbe - BACKEND_MID) + code2 * int(w2) + code1 * int(w1)
    return clip12(MID_CODE + (total + 1) // 2)

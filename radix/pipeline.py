import numpy as np

STAGES = 6
VREF = 0.4
BITS = 8
FRACTION_BITS = 2


def stage_digit(high, low):
    """1.5-bit digit from the two comparator bits: both set +1, both clear -1, else 0."""
    high = np.asarray(high, dtype=int)
    low = np.asarray(low, dtype=int)
    if np.any((high != 0) & (high != 1)) or np.any((low != 0) & (low != 1)):
        raise ValueError("comparator bits must be 0 or 1")
    both = (high == 1) & (low == 1)
    neither = (high == 0) & (low == 0)
    return np.where(both, 1, np.where(neither, -1, 0))


def flash_value(high, mid, low):
    """Flash estimate in units of Vref from its thermometer bits."""
    count = np.asarray(high, dtype=int) + np.asarray(mid, dtype=int) + np.asarray(low, dtype=int)
    if np.any((count < 0) | (count > 3)):
        raise ValueError("flash bits must be 0 or 1")
    return (count - 1.5) / 2


def reconstruct(digits, flash, gains):
    """Input estimate in units of Vref: x_k = d_k/2 + x_(k+1)/G_k, from the back end forward."""
    digits = np.asarray(digits, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if digits.ndim != 2 or digits.shape[1] != len(gains):
        raise ValueError("digits need one column per stage gain")
    if np.any(gains <= 1):
        raise ValueError("stage gains must exceed 1")
    estimate = np.asarray(flash, dtype=float)
    for stage in range(len(gains) - 1, -1, -1):
        estimate = digits[:, stage] / 2 + estimate / gains[stage]
    return estimate


def output_word(estimate):
    """code[9:0]: the estimate rounded once to a quarter of an 8-bit step."""
    scale = 2 ** (BITS + FRACTION_BITS - 1)
    word = np.floor((np.asarray(estimate) + 1) * scale + 0.5).astype(int)
    return np.clip(word, 0, 2 ** (BITS + FRACTION_BITS) - 1)


def eight_bit(word):
    return np.asarray(word) >> FRACTION_BITS


def ideal_code(volts, vref=VREF):
    """Ideal 8-bit quantizer of a differential voltage over +/-vref."""
    code = np.floor((np.asarray(volts) / vref + 1) * 2 ** (BITS - 1)).astype(int)
    return np.clip(code, 0, 2 ** BITS - 1)


def rms_difference(first, second):
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.size == 0:
        raise ValueError("records must be non-empty and of equal length")
    return float(np.sqrt(np.mean((first - second) ** 2)))

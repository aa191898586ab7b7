import numpy as np

from radix import waves

# delays searched, sampling instant before the switch opens counted positive
SPAN = (-1e-9, 2e-9)
STEP = 2e-12


def fit_residue(vin, residue, digit):
    """Residue fitted as gain * vin - dac * digit + offset by least squares.

    Returns gain, dac, offset and the rms of what the fit leaves, in the residue's unit."""
    vin, residue, digit = (np.asarray(values, dtype=float) for values in (vin, residue, digit))
    if not vin.shape == residue.shape == digit.shape or vin.ndim != 1 or vin.size < 4:
        raise ValueError("need at least four samples of input, residue and digit, of equal length")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(residue)) and np.all(np.isfinite(digit))):
        raise ValueError("a sample is not finite")
    if np.ptp(vin) == 0:
        raise ValueError("the input does not move, so no gain can be fitted")
    matrix = np.column_stack([vin, -digit, np.ones_like(vin)])
    (gain, dac, offset), *_ = np.linalg.lstsq(matrix, residue, rcond=None)
    left = residue - matrix @ np.array([gain, dac, offset])
    return float(gain), float(dac), float(offset), float(np.sqrt(np.mean(left ** 2)))


def inputs_at(segments, delay):
    """Input of every segment (time, signal, opens) read at its openings less the delay."""
    return np.concatenate([waves.value_at(time, signal, opens - delay) for time, signal, opens in segments])


def fit_aperture(segments, residue, digit, span=SPAN, step=STEP):
    """The one delay that best explains stage 1's residue from the input read that long before each
    opening of its summing-node switch.

    Returns the delay, the inputs read with it and the residue fit (gain, dac, offset, rms)."""
    delays = np.arange(span[0], span[1] + step / 2, step)
    squares = np.array([fit_residue(inputs_at(segments, delay), residue, digit)[3] ** 2 for delay in delays])
    best = int(np.argmin(squares))
    if best in (0, len(delays) - 1):
        raise ValueError(f"the residue fit is best at the edge of the searched delays ({1e12 * delays[best]:.0f} ps)")

    # parabola through the least square and its neighbours
    before, middle, after = squares[best - 1:best + 2]
    curve = before - 2 * middle + after
    shift = 0.5 * (before - after) / curve if curve > 0 else 0.0
    delay = float(delays[best] + shift * step)
    vin = inputs_at(segments, delay)
    return delay, vin, fit_residue(vin, residue, digit)

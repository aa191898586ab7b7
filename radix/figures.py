import numpy as np


def settled_value(first, second, third):
    """Final value of a settling tail read at three equally spaced times.

    A tail that shrinks geometrically is extrapolated (Aitken); any other tail, ringing or flat at the
    simulator's resolution, is bounded by its last step instead."""
    step1 = second - first
    step2 = third - second
    if step1 != 0 and step1 * step2 > 0 and abs(step2) < abs(step1):
        return third + step2 * step2 / (step1 - step2)
    return third + abs(step2) * (1 if third >= 0 else -1)


def settling_errors(tails, sequence, first):
    """Error in % of each sample's residue at the end of amplify against its own final value, and the
    worst per configuration; tails holds three reads per sample, the last at the end of amplify."""
    tails = np.asarray(tails, dtype=float)
    if tails.ndim != 2 or tails.shape[0] != 3 or tails.shape[1] != len(sequence):
        raise ValueError("need three reads for every sample")
    final = np.array([settled_value(*column) for column in tails.T])
    if np.any(np.abs(final[first:]) < 1e-3):
        raise ValueError("a final residue is too small to judge settling against")
    errors = 100 * np.abs(tails[2] - final) / np.abs(final)
    worst = {}
    for index in range(first, len(sequence)):
        name = sequence[index][0]
        worst[name] = max(worst.get(name, 0.0), float(errors[index]))
    return final, errors, worst


def stage_gain(vin, vout, first, second):
    """Residue slope between two samples that share one stage digit."""
    gain = (vout[first] - vout[second]) / (vin[first] - vin[second])
    if not 1 < gain < 3:
        raise ValueError(f"stage gain {gain:.3f} is not a stage gain")
    return float(gain)


def ripple_peak(shifts, phases):
    """Largest residue shift over every ripple phase, from shifts read at the given phases (radians).

    A ripple at one frequency moves the held residue as c + a cos(phase) + b sin(phase), so the fitted
    c, a and b give the peak |c| + hypot(a, b); the largest shift read is its floor."""
    shifts = np.asarray(shifts, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if shifts.ndim != 1 or shifts.shape != phases.shape or len(shifts) < 3:
        raise ValueError("need a shift for each of at least three phases")
    if not (np.all(np.isfinite(shifts)) and np.all(np.isfinite(phases))):
        raise ValueError("shifts and phases must be finite")
    basis = np.column_stack([np.ones_like(phases), np.cos(phases), np.sin(phases)])
    if np.linalg.matrix_rank(basis, tol=1e-6) < 3:
        raise ValueError("the phases do not fix a sinusoid")
    (offset, cosine, sine), *_ = np.linalg.lstsq(basis, shifts, rcond=None)
    return float(max(abs(offset) + np.hypot(cosine, sine), np.max(np.abs(shifts))))


def worst_magnitude(values):
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise ValueError("no finite values to pick from")
    return max(abs(value) for value in values)

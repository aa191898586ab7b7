import numpy as np


def settling_errors(normal, final, sequence, first):
    """Error in % of each sample's residue against its final value, and the worst per configuration."""
    normal = np.asarray(normal, dtype=float)
    final = np.asarray(final, dtype=float)
    if normal.shape != final.shape or len(normal) != len(sequence):
        raise ValueError("records and sequence differ in length")
    if np.any(np.abs(final[first:]) < 1e-3):
        raise ValueError("a final residue is too small to judge settling against")
    errors = 100 * np.abs(normal - final) / np.abs(final)
    worst = {}
    for index in range(first, len(sequence)):
        name = sequence[index][0]
        worst[name] = max(worst.get(name, 0.0), float(errors[index]))
    return errors, worst


def stage_gain(vin, vout, first, second):
    """Residue slope between two samples that share one stage digit."""
    gain = (vout[first] - vout[second]) / (vin[first] - vin[second])
    if not 1 < gain < 3:
        raise ValueError(f"stage gain {gain:.3f} is not a stage gain")
    return float(gain)


def ripple_shift(gain, quiet, rippled, first):
    """Largest residue shift from the ripple, referred to the input through the stage gain, in volts."""
    quiet = np.asarray(quiet, dtype=float)
    rippled = np.asarray(rippled, dtype=float)
    if quiet.shape != rippled.shape or len(quiet) <= first:
        raise ValueError("records differ in length or are too short")
    return float(np.max(np.abs(rippled[first:] - quiet[first:])) / gain)


def worst_magnitude(values):
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise ValueError("no finite values to pick from")
    return max(abs(value) for value in values)

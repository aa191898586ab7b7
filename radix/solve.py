from dataclasses import dataclass

import numpy as np

CONFIGS = ("A", "B", "C", "D")

# feedback and summing-node capacitance of each configuration, in unit capacitors
FEEDBACK = {"A": 4, "B": 1, "C": 4, "D": 4}
SUMMING = {"A": 8, "B": 2, "C": 9, "D": 10}
IDEAL_GAIN = {"A": 2.0, "B": 2.0, "C": 1.25, "D": 1.25}


@dataclass
class Solution:
    u: float
    w: float
    gain: float

    @property
    def amplifier_gain(self):
        return 1 / self.u

    @property
    def parasitic(self):
        return self.w / self.u


# the plate that closes the loop and the plates that sample the input, by configuration
FEEDBACK_PLATE = {"A": 1, "B": 3, "C": 1, "D": 1}
SAMPLED_PLATES = {"A": (1, 2), "B": (3, 4), "C": (2, 4), "D": (2, 4)}


@dataclass
class Drawn:
    """Summing-node capacitance beyond the nominal capacitors (delta) and each plate's capacitance to
    the summing node in each configuration (plates[config][plate]), in unit capacitors, as drawn."""
    delta: dict
    plates: dict

    def __getitem__(self, config):
        return self.delta[config]


def network(delta):
    """Feedback capacitance, ideal gain and summing-node capacitance of each configuration, in units:
    the nominal capacitors, or with Drawn the plates as they couple to the summing node."""
    found = {}
    for config in CONFIGS:
        if isinstance(delta, Drawn):
            plates = delta.plates[config]
            feedback = plates[FEEDBACK_PLATE[config]]
            ideal = sum(plates[plate] for plate in SAMPLED_PLATES[config]) / feedback
        else:
            feedback, ideal = FEEDBACK[config], IDEAL_GAIN[config]
        found[config] = (feedback, ideal, SUMMING[config] + delta[config])
    return found


def config_gain(config, amplifier_gain, parasitic, delta):
    """Closed-loop gain of one configuration with finite amplifier gain."""
    feedback, ideal, summing = network(delta)[config]
    return ideal / (1 + (summing + parasitic) / (feedback * amplifier_gain))


def solve(ratio_ab, ratio_cd, delta):
    """u = 1/A and w = x/A from G_A/G_B and G_C/G_D, then the true gain of A."""
    found = network(delta)
    rows, rhs = [], []
    for (first, second), ratio in ((("A", "B"), ratio_ab), (("C", "D"), ratio_cd)):
        feedback1, ideal1, summing1 = found[first]
        feedback2, ideal2, summing2 = found[second]
        ideal = ideal1 / ideal2
        rows.append([ratio * summing1 / feedback1 - ideal * summing2 / feedback2, ratio / feedback1 - ideal / feedback2])
        rhs.append(ideal - ratio)
    matrix = np.array(rows)
    if not np.all(np.isfinite(matrix)) or abs(np.linalg.det(matrix)) < 1e-9:
        raise ValueError(f"ratios {ratio_ab}, {ratio_cd} give no solution")
    u, w = np.linalg.solve(matrix, np.array(rhs))
    if not 0 < u < 1:
        raise ValueError(f"solved 1/A = {u:.4g} is not a gain")
    feedback, ideal, summing = found["A"]
    gain = ideal / (1 + summing * u / feedback + w / feedback)
    return Solution(float(u), float(w), float(gain))

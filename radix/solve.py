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


def config_gain(config, amplifier_gain, parasitic, delta):
    """Closed-loop gain of one configuration with finite amplifier gain."""
    loop = (SUMMING[config] + delta[config] + parasitic) / (FEEDBACK[config] * amplifier_gain)
    return IDEAL_GAIN[config] / (1 + loop)


def solve(ratio_ab, ratio_cd, delta):
    """u = 1/A and w = x/A from G_A/G_B and G_C/G_D, then the true gain of A."""
    da, db, dc, dd = (delta[name] for name in CONFIGS)
    matrix = np.array([
        [ratio_ab * (8 + da) / 4 - (2 + db), ratio_ab / 4 - 1],
        [(ratio_cd * (9 + dc) - (10 + dd)) / 4, (ratio_cd - 1) / 4],
    ])
    rhs = np.array([1 - ratio_ab, 1 - ratio_cd])
    if not np.all(np.isfinite(matrix)) or abs(np.linalg.det(matrix)) < 1e-9:
        raise ValueError(f"ratios {ratio_ab}, {ratio_cd} give no solution")
    u, w = np.linalg.solve(matrix, rhs)
    if not 0 < u < 1:
        raise ValueError(f"solved 1/A = {u:.4g} is not a gain")
    gain = 2 / (1 + (8 + da) * u / 4 + w / 4)
    return Solution(float(u), float(w), float(gain))

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from radix import figures, solve, spice, stagebench  # noqa: E402


def main():
    header, netlist, folder = spice.environment()
    vddd = float(os.environ["SIGNOFF_VDDD"])
    drawn = stagebench.deltas(folder, header, netlist, vddd)
    for config in solve.CONFIGS:
        plates = ", ".join(f"C{plate} {units:.4f}" for plate, units in drawn.plates[config].items())
        print(f"configuration {config}: plates to the summing node {plates}")
        print(f"extra_{config.lower()}_units = {drawn.delta[config]:.4f}")
    print(f"extra_units = {figures.worst_magnitude(drawn.delta.values()):.4f}")


if __name__ == "__main__":
    main()

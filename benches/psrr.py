import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from radix import spice, stagebench, waves  # noqa: E402

# near-full-scale residues of both signs; 7 MHz against 20 MS/s walks the ripple through every phase
LEVEL = 0.35
SAMPLES = 24
SEQUENCE = [("A", LEVEL)] * 4 + [("A", LEVEL if index % 2 == 0 else -LEVEL) for index in range(SAMPLES)]
FIRST = 4
RIPPLE = 0.025


def run(folder, header, netlist, vddd, ripple):
    preamble = spice.preamble(header, netlist, parents=("stage_cal",))
    deck = stagebench.sequence_deck(preamble, 1, SEQUENCE, vddd, ripple=ripple)
    spice.run(deck, folder, "psrr")
    table = waves.read_wrdata(folder / "sequence.txt")
    return stagebench.residues(table, 1, len(SEQUENCE), vddd)


def main():
    header, netlist, folder = spice.environment()
    vddd = float(os.environ["SIGNOFF_VDDD"])
    vin, quiet, _, _ = run(folder / "quiet", header, netlist, vddd, 0.0)
    _, rippled, _, _ = run(folder / "ripple", header, netlist, vddd, RIPPLE)

    gain = (quiet[FIRST] - quiet[FIRST + 1]) / (vin[FIRST] - vin[FIRST + 1])
    shift = np.abs(rippled[FIRST:] - quiet[FIRST:]) / gain
    print(f"stage gain {gain:.5f}; shift at positive residues {1e3 * shift[0::2].max():.4f} mV, "
          f"at negative {1e3 * shift[1::2].max():.4f} mV (input-referred)")
    print(f"residue_shift_mv = {1e3 * shift.max():.5f}")


if __name__ == "__main__":
    main()

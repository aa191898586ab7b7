import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from radix import solve, spice, stagebench, waves  # noqa: E402

# residues of at least half scale, both signs, in every configuration
LEVELS = {"A": 0.35, "B": 0.35, "C": 0.15, "D": 0.15}
SEQUENCE = [("A", LEVELS["A"])] * 4 + [(name, sign * LEVELS[name]) for name in solve.CONFIGS for sign in (1, -1)]
FIRST = 4
# the reference run amplifies five times as long
LONG = 5


def run(folder, header, netlist, vddd, period):
    preamble = spice.preamble(header, netlist, parents=("stage_cal",))
    deck = stagebench.sequence_deck(preamble, 1, SEQUENCE, vddd, period=period)
    spice.run(deck, folder, "settle")
    table = waves.read_wrdata(folder / "sequence.txt")
    return stagebench.residues(table, 1, len(SEQUENCE), vddd, period=period)


def main():
    header, netlist, folder = spice.environment()
    vddd = float(os.environ["SIGNOFF_VDDD"])
    _, normal, _, _ = run(folder / "normal", header, netlist, vddd, stagebench.PERIOD)
    _, final, _, _ = run(folder / "long", header, netlist, vddd, LONG * stagebench.PERIOD)

    worst = {}
    for index in range(FIRST, len(SEQUENCE)):
        name, level = SEQUENCE[index]
        error = 100 * abs(normal[index] - final[index]) / abs(final[index])
        print(f"configuration {name}, input {level:+.2f} V: residue {final[index]:+.5f} V, error {error:.5f} %")
        worst[name] = max(worst.get(name, 0.0), error)
    print("per configuration: " + ", ".join(f"{name} {worst[name]:.5f} %" for name in solve.CONFIGS))
    print(f"error_pct = {max(worst.values()):.5f}")


if __name__ == "__main__":
    main()

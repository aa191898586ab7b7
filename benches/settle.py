import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from radix import figures, solve, spice, stagebench, waves  # noqa: E402

# residues of at least half scale, both signs, in every configuration
LEVELS = {"A": 0.35, "B": 0.35, "C": 0.15, "D": 0.15}
SEQUENCE = [("A", LEVELS["A"])] * stagebench.WARMUP + [(name, sign * LEVELS[name]) for name in solve.CONFIGS for sign in (1, -1)]
FIRST = stagebench.WARMUP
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
    with ThreadPoolExecutor(max_workers=2) as pool:
        normal_job = pool.submit(run, folder / "normal", header, netlist, vddd, stagebench.PERIOD)
        long_job = pool.submit(run, folder / "long", header, netlist, vddd, LONG * stagebench.PERIOD)
        _, normal, _, _ = normal_job.result()
        _, final, _, _ = long_job.result()

    errors, worst = figures.settling_errors(normal, final, SEQUENCE, FIRST)
    for index in range(FIRST, len(SEQUENCE)):
        name, level = SEQUENCE[index]
        print(f"configuration {name}, input {level:+.2f} V: residue {final[index]:+.5f} V, "
              f"error {errors[index]:.5f} %")
    print("per configuration: " + ", ".join(f"{name} {worst[name]:.5f} %" for name in solve.CONFIGS))
    print(f"error_pct = {max(worst.values()):.5f}")


if __name__ == "__main__":
    main()

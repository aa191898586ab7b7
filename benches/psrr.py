import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from radix import figures, spice, stagebench, waves  # noqa: E402

# near-full-scale residues of both signs; 7 MHz against 20 MS/s walks the ripple through every phase
LEVEL = 0.35
SAMPLES = 20
# two levels of one digit first, for the stage gain
GAIN_LEVEL = 0.25
# the quiet and rippled runs share their start, so two warm-up periods do
WARMUP = 2
SEQUENCE = ([("A", LEVEL)] * WARMUP + [("A", GAIN_LEVEL), ("A", LEVEL)]
            + [("A", LEVEL if index % 2 == 0 else -LEVEL) for index in range(SAMPLES)])
FIRST = WARMUP + 2
RIPPLE = 0.025


def run(folder, header, netlist, vddd, ripple):
    preamble = spice.preamble(header, netlist, parents=("stage_cal", "stage_load"))
    deck = stagebench.sequence_deck(preamble, 1, SEQUENCE, vddd, ripple=ripple)
    spice.run(deck, folder, "psrr")
    table = waves.read_wrdata(folder / "sequence.txt")
    return stagebench.residues(table, 1, len(SEQUENCE), vddd)


def main():
    header, netlist, folder = spice.environment()
    vddd = float(os.environ["SIGNOFF_VDDD"])
    with ThreadPoolExecutor(max_workers=2) as pool:
        quiet_job = pool.submit(run, folder / "quiet", header, netlist, vddd, 0.0)
        ripple_job = pool.submit(run, folder / "ripple", header, netlist, vddd, RIPPLE)
        vin, quiet, _, _ = quiet_job.result()
        _, rippled, _, _ = ripple_job.result()

    gain = figures.stage_gain(vin, quiet, FIRST - 2, FIRST - 1)
    positive = figures.ripple_shift(gain, quiet[FIRST::2], rippled[FIRST::2], 0)
    negative = figures.ripple_shift(gain, quiet[FIRST + 1::2], rippled[FIRST + 1::2], 0)
    print(f"stage gain {gain:.5f}; input-referred shift {1e3 * positive:.4f} mV at positive residues, "
          f"{1e3 * negative:.4f} mV at negative")
    print(f"residue_shift_mv = {1e3 * figures.ripple_shift(gain, quiet, rippled, FIRST):.5f}")
    print(f"CPU seconds of this bench's simulations: {spice.bench_cpu_seconds():.0f}")


if __name__ == "__main__":
    main()

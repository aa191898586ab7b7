import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from radix import figures, solve, spice, stagebench, stagedeck, waves  # noqa: E402

# residues of at least half scale, both signs, in every configuration
LEVELS = {"A": 0.35, "B": 0.35, "C": 0.15, "D": 0.15}
READ = [("A", LEVELS["A"])] * stagebench.WARMUP + [(name, sign * LEVELS[name]) for name in solve.CONFIGS for sign in (1, -1)]
FIRST = stagebench.WARMUP
# a closing sample launches the next input and configuration in the last read's amplify phase, as every
# other read has
SEQUENCE = READ + [("A", LEVELS["A"])]
# The tail is read at the end of amplify and 2 ns and 4 ns before it. Reads 4 ns apart caught the
# overshoot's peak near -8 ns in D at slow on the extracted core and bounded a tail that had all but
# settled by its last 4 ns step.
SPACING = 2e-9
# the common mode's move over the last 8 ns
WINDOW = 8e-9
# the common-mode loop's control and its refresh level
LOOP = ("v(xdut.xota.cmfb)", "v(ib1)")


def main():
    header, netlist, folder = spice.environment()
    vddd = float(os.environ["SIGNOFF_VDDD"])
    preamble = spice.preamble(header, netlist, parents=("stage_cal", "stage_load"))
    # every read falls on a point that ngspice computes
    marks = stagedeck.read_marks(1, len(READ), (WINDOW, 2 * SPACING, SPACING, 0.0))
    deck = stagedeck.sequence_deck(preamble, 1, SEQUENCE, vddd, marks=marks, saved=LOOP, warmup=FIRST)
    spice.run(deck, folder, "settle")
    table = waves.read_wrdata(folder / "sequence.txt")
    tails = [stagebench.residues(table, 1, len(SEQUENCE), vddd, back=back)[1][:len(READ)]
             for back in (2 * SPACING, SPACING, 0.0)]

    final, errors, worst = figures.settling_errors(tails, READ, FIRST)
    for index in range(FIRST, len(READ)):
        name, level = READ[index]
        print(f"configuration {name}, input {level:+.2f} V: residue {final[index]:+.5f} V, "
              f"error {errors[index]:.5f} %")
    print("per configuration: " + ", ".join(f"{name} {worst[name]:.5f} %" for name in solve.CONFIGS))

    moves = stagebench.common_mode_moves(table, 1, len(SEQUENCE), vddd, WINDOW)[FIRST:len(READ)]
    by_config = {}
    for (name, _), move in zip(READ[FIRST:], moves):
        by_config[name] = max(by_config.get(name, 0.0), abs(float(move)))
    print("output common mode's move over the last 8 ns of amplify: "
          + ", ".join(f"{name} {1e3 * by_config[name]:.4f} mV" for name in solve.CONFIGS))
    _, reads = stagebench.read_times(table, 1, len(SEQUENCE), vddd)
    reads = reads[FIRST:len(READ)]
    mode = stagebench.common_mode_at(table, reads)
    control = waves.value_at(table["time"], table[LOOP[0]] - table[LOOP[1]], reads)
    print(f"output common mode {1e3 * mode[0]:.2f} mV at the first read, {1e3 * mode[-1]:.2f} mV at the last, "
          f"moved {1e3 * (mode[-1] - mode[0]):+.3f} mV; cmfb {1e3 * control[-1]:+.2f} mV from the ib diode")
    print(f"error_pct = {max(worst.values()):.5f}")
    print(f"cm_drift_mv = {1e3 * abs(mode[-1] - mode[0]):.4f}")
    ladder = waves.value_at(table["time"], table["v(vcm)"], reads[-1])[0]
    print(f"cm_offset_mv = {1e3 * (mode[-1] - ladder):.3f}")
    print(f"cm_move_mv = {1e3 * figures.worst_magnitude(moves):.5f}")
    print(f"CPU seconds of this bench's simulations: {spice.bench_cpu_seconds():.0f}")


if __name__ == "__main__":
    main()

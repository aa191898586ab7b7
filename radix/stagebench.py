import re
from pathlib import Path

import numpy as np

from radix import figures, solve, spice, stagedeck, waves

LEVELS = (0.16, 0.36)
# the stage under test and both kinds of next-stage load
PARENTS = ("stage_cal", "stage_load", "stage_load_plain")


def read_times(table, stage, count, vddd, period=stagedeck.PERIOD, back=0.0, prefix=""):
    """Per sample: its sampling edge, and the time its residue is read, just before the next stage
    samples (or back seconds earlier)."""
    time = table["time"]
    half = vddd / 2
    own = f"v({prefix}phi1e)" if stage % 2 else f"v({prefix}phi2e)"
    other = f"v({prefix}phi2e)" if stage % 2 else f"v({prefix}phi1e)"
    edges = waves.crossings(time, table[own], half, "fall")
    edges = edges[edges > stagedeck.START + 0.1 * period][:count]
    if len(edges) < count:
        raise ValueError(f"stage {stage}: {len(edges)} sampling edges for {count} samples")
    reads = waves.first_after(waves.crossings(time, table[other], half, "fall"), edges)
    return edges, reads - stagedeck.READ_LEAD - back


def common_mode_moves(table, stage, count, vddd, window, period=stagedeck.PERIOD):
    """Per sample: the output common mode's move over the last window seconds of amplify."""
    time = table["time"]
    common = (table["v(outp)"] + table["v(outn)"]) / 2
    _, end = read_times(table, stage, count, vddd, period)
    return waves.value_at(time, common, end) - waves.value_at(time, common, end - window)


def common_mode_at(table, times, prefix=""):
    """Output common mode at the given times."""
    middle = (table[f"v({prefix}outp)"] + table[f"v({prefix}outn)"]) / 2
    return waves.value_at(table["time"], middle, times)


# the comparator taps and vcm, each against its idle level on the string between refp and refn
REFERENCES = ("vcm", "t55", "t65")


def reference_move(table, times, prefix=""):
    """Largest departure of vcm, t55 and t65 from their idle levels at the given times, in V."""
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if not times.size:
        raise ValueError("no read times for the reference move")
    time = table["time"]
    refp, refn = table[f"v({prefix}refp)"], table[f"v({prefix}refn)"]
    worst = 0.0
    for name in REFERENCES:
        idle = refn + stagedeck.TAPS[name] * (refp - refn)
        moves = waves.value_at(time, table[f"v({prefix}{name})"] - idle, times)
        if not np.all(np.isfinite(moves)):
            raise ValueError(f"{name}: reference move is not finite")
        worst = max(worst, float(np.max(np.abs(moves))))
    return worst


def residues(table, stage, count, vddd, period=stagedeck.PERIOD, back=0.0, prefix=""):
    """Per sample: input at its sampling edge, residue when the next stage samples (or back seconds
    earlier), decision bits; prefix as in vectors."""
    time = table["time"]
    half = vddd / 2
    inp, inn, outp, outn, dh, dl = (table[f"v({prefix}{name})"] for name in ("inp", "inn", "outp", "outn", "dh", "dl"))
    edges, before = read_times(table, stage, count, vddd, period, back, prefix)
    vin = waves.value_at(time, inp - inn, edges)
    vout = waves.value_at(time, outp - outn, before)
    high = waves.value_at(time, dh, before) > half
    low = waves.value_at(time, dl, before) > half
    return vin, vout, high, low


def gains(vin, vout, high, low, sequence, first):
    """Gain of each configuration from blocks of four samples (c, L0) (c, L0) (c, L1) (c, L1).

    Only the second sample of each level is read, so that every read follows the same configuration
    and level; both must give digit +1."""
    found = {}
    for index in range(first, len(sequence) - 3, 4):
        block = sequence[index:index + 4]
        config = block[0][0]
        if any(name != config for name, _ in block) or block[0] != block[1] or block[2] != block[3] \
                or block[1][1] == block[3][1]:
            raise ValueError("samples must come in blocks of one configuration, each level repeated")
        reads = (index + 1, index + 3)
        if not all(high[read] and low[read] for read in reads):
            raise ValueError(f"configuration {config}: a comparator did not give +1 at the test levels")
        found[config] = (vout[reads[1]] - vout[reads[0]]) / (vin[reads[1]] - vin[reads[0]])
    if len(found) * 4 != len(sequence) - first:
        raise ValueError("a configuration is measured twice or a block is incomplete")
    return found


def single_gains(vin, vout, high, low, sequence, first):
    """Gain of each configuration from one pair (c, L) (c, L') per configuration, L and L' different,
    every sample from first on read; every configuration once, and every read must give digit +1."""
    count = len(sequence) - first
    if count != 2 * len(solve.CONFIGS) or min(len(vin), len(vout), len(high), len(low)) < len(sequence):
        raise ValueError(f"{count} samples from {first} and a record of {min(len(vin), len(vout))}, "
                         f"for one pair of each of {len(solve.CONFIGS)} configurations")
    found = {}
    for index in range(first, len(sequence), 2):
        (config, level), (config2, level2) = sequence[index:index + 2]
        if config != config2 or level == level2 or config in found or config not in solve.CONFIGS:
            raise ValueError(f"samples {index} and {index + 1} are not one configuration at two levels, "
                             "each configuration once")
        if not all(high[read] and low[read] for read in (index, index + 1)):
            raise ValueError(f"configuration {config}: a comparator did not give +1 at the test levels")
        step = vin[index + 1] - vin[index]
        if not abs(step) > 0.05:
            raise ValueError(f"configuration {config}: the input moved {step:.4g} V between its reads")
        found[config] = float((vout[index + 1] - vout[index]) / step)
    if not all(np.isfinite(list(found.values()))):
        raise ValueError("single-read gains are not finite")
    return found


def memory(vin, vout, sequence, first, measured):
    """Change of a residue per change of the previous sample's residue, per configuration.

    Blocks of four: (A, +FULL) (c, L0) (A, -FULL) (c, L0). The part of the change explained by the
    sampled input, through the configuration's own gain, is taken out."""
    found = {}
    for index in range(first, len(sequence) - 3, 4):
        (before1, _), (config, level), (before2, _), (config2, level2) = sequence[index:index + 4]
        if config != config2 or level != level2 or before1 != "A" or before2 != "A":
            raise ValueError("memory samples must come as (A, +FULL) (c, L) (A, -FULL) (c, L)")
        previous = vout[index] - vout[index + 2]
        if not (vout[index] > 0.25 and vout[index + 2] < -0.25):
            raise ValueError(f"configuration {config}: previous residues {vout[index]:.3f} and "
                             f"{vout[index + 2]:.3f} are not near full scale of both signs")
        change = vout[index + 1] - vout[index + 3] - measured[config] * (vin[index + 1] - vin[index + 3])
        found[config] = change / previous
    return found


def parse_prints(log, names):
    """Values printed as "name = value" by print or echo, or as ngspice's measure line
    "name      =  value from= ... to= ..." (padded, with the window after the value)."""
    values = {}
    for name in names:
        hits = re.findall(rf"(?m)^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S+)", log)
        if len(hits) != 1:
            raise ValueError(f"{name}: {len(hits)} values printed")
        values[name] = float(hits[0])
    return values


def nominal_header(text):
    """The header of a mismatch sample with the kit's mismatch sections swapped for their nominal ones."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[2].lower().endswith("_mismatch"):
            line = f"{words[0]} {words[1]} {words[2][:-len('_mismatch')]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def deltas(folder, header, netlist, vddd):
    """delta_k, the summing-node capacitance beyond the nominal capacitors, and each plate's
    capacitance to the summing node in each configuration, in unit capacitors (solve.Drawn). These are
    constants of the drawn layout that the engine carries, so a mismatch sample reads them without its
    draw: an instance of its own would bring a random draw of the plates into the solve."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    nominal = folder / "header.nominal.spice"
    nominal.write_text(nominal_header(Path(header).read_text()))
    log = spice.run(stagedeck.delta_deck(spice.preamble(nominal, netlist), vddd), folder, "delta")
    names = [f"{kind}{config.lower()}{plate}" for config in solve.CONFIGS
             for kind, plate in [("units", "")] + [("plate", plate) for plate in range(1, 5)]]
    values = parse_prints(log, names)
    delta = {config: values[f"units{config.lower()}"] - solve.SUMMING[config] for config in solve.CONFIGS}
    plates = {config: {plate: values[f"plate{config.lower()}{plate}"] for plate in range(1, 5)}
              for config in solve.CONFIGS}
    return solve.Drawn(delta, plates)


# With cmfb held at its refresh level through the power-up (CMFB_PRESET) the output common mode still
# starts 10 to 50 mV from its level, and vcmi about 20 mV, and both close about half the gap a period.
# Ten samples, the first eight at the warm-up tolerance, leave under 1 mV.
WARMUP = 10
FULL = 0.38
STATIC = [(config, level) for config in solve.CONFIGS for level in LEVELS for _ in range(2)]
MEMORY = [sample for config in solve.CONFIGS
          for sample in (("A", FULL), (config, LEVELS[0]), ("A", -FULL), (config, LEVELS[0]))]


def toggled_run(first, second):
    """Two lead samples, then the reads, so that every read follows the other configuration."""
    lead = [(first, LEVELS[0]), (second, LEVELS[0])]
    return lead + lead + [(first, LEVELS[1]), (second, LEVELS[1])]


# the pairs that the engine alternates: S toggled at K = 0, then at K = 1
TOGGLED_RUN = len(toggled_run("A", "B"))
# one more sample closes the sequence, so that the last read, like every other, has the next sample's
# input and S launched in its amplify phase; without it stage 1's last D residue moved 4.3 uV at tt
TOGGLED = toggled_run("A", "B") + toggled_run("C", "D") + [("C", LEVELS[1])]


# A mismatch sample reads each configuration at each level once, since memory is under 5e-5 at tt.
# Five of the eight reads follow their own configuration, the previous residues of A, B and D cancel
# between their two reads, and C is never read after D, which moves G_C by 95 ppm.
ONCE = [("A", LEVELS[0]), ("A", LEVELS[1]), ("B", LEVELS[1]), ("B", LEVELS[0]),
        ("C", LEVELS[1]), ("C", LEVELS[0]), ("D", LEVELS[0]), ("D", LEVELS[1])]
ONCE_CLOSE = ("D", LEVELS[0])
ONCE_SEQUENCE = [STATIC[0]] * WARMUP + ONCE + [ONCE_CLOSE]


def toggled_pair(vin, vout, high, low, sequence, base):
    """Gains of both configurations of the toggled run that starts at sample base."""
    run = sequence[base:base + TOGGLED_RUN]
    first, second = (run[0][0], run[1][0]) if len(run) == TOGGLED_RUN else (None, None)
    if first == second or run != toggled_run(first, second):
        raise ValueError(f"sample {base} does not start a toggled run of two configurations")
    if min(len(vin), len(vout), len(high), len(low)) < base + TOGGLED_RUN:
        raise ValueError(f"{first}/{second}: the record ends inside the toggled run")

    reads = range(base + 2, base + TOGGLED_RUN)
    if not all(high[read] and low[read] for read in reads):
        raise ValueError(f"{first}/{second}: a comparator did not give +1 in the toggled run")

    found = {}
    for config, (one, two) in ((first, (base + 2, base + 4)), (second, (base + 3, base + 5))):
        step = vin[two] - vin[one]
        if not step > 0:
            raise ValueError(f"{config}: the input did not step up between its toggled reads")
        found[config] = float((vout[two] - vout[one]) / step)
    if not all(np.isfinite(list(found.values()))):
        raise ValueError(f"{first}/{second}: toggled gains are not finite")
    return found


def toggle_errors(static, toggled):
    """Worst move of G_A and G_B with S toggled, in %, and the move of R_CD, in ppm."""
    worst_pct = 100 * figures.worst_magnitude(toggled[name] / static[name] - 1 for name in ("A", "B"))
    ratio = toggled["C"] / toggled["D"]
    cd_ppm = 1e6 * figures.worst_magnitude([ratio / (static["C"] / static["D"]) - 1])
    return worst_pct, cd_ppm, ratio


def solved(measured, delta):
    """Ratios, the solve, and the solved gain against the directly measured gain of A."""
    ratio_ab = measured["A"] / measured["B"]
    ratio_cd = measured["C"] / measured["D"]
    solution = solve.solve(ratio_ab, ratio_cd, delta)
    return {
        "gains": measured,
        "ratio_ab": ratio_ab,
        "ratio_cd": ratio_cd,
        "solution": solution,
        "direct": measured["A"],
        "error_pct": 100 * (solution.gain - measured["A"]) / measured["A"],
    }


def measure_stage(stage, folder, header, netlist, delta, vddd, extra=True):
    """Solve the gain of one calibrated stage from its four configurations on transistors; with extra,
    also the memory and the toggled runs of A with B and of C with D."""
    # The memory blocks come first with extra, so that the static and toggled reads both fall where the
    # output common mode has come close to its final level; a closing sample gives the last static
    # read its next sample's edges, as every other read has.
    lead = MEMORY if extra else []
    sequence = [STATIC[0]] * WARMUP + lead + STATIC + (TOGGLED if extra else [STATIC[0]])
    preamble = spice.preamble(header, netlist, parents=PARENTS)
    spice.run(stagedeck.sequence_deck(preamble, stage, sequence, vddd, warmup=WARMUP), folder, f"stage{stage}")
    table = waves.read_wrdata(folder / "sequence.txt")
    vin, vout, high, low = residues(table, stage, len(sequence), vddd)
    start = WARMUP + len(lead)
    end = start + len(STATIC)
    measured = gains(vin[:end], vout[:end], high, low, sequence[:end], start)
    found = solved(measured, delta)
    _, before = read_times(table, stage, len(sequence), vddd)
    reads = before[WARMUP:len(sequence) - 1]
    mode = common_mode_at(table, reads[[0, -1]])
    found["common_mode"] = (float(mode[0]), float(mode[1]))
    found["reference_move"] = reference_move(table, reads)
    if extra:
        found["memory"] = memory(vin[:start], vout[:start], sequence[:start], WARMUP, measured)
        toggled = {}
        for base in (end, end + TOGGLED_RUN):
            toggled.update(toggled_pair(vin, vout, high, low, sequence, base))
        found["toggled"] = toggled
        found["toggle_pct"], found["toggle_cd_ppm"], found["ratio_cd_toggled"] = toggle_errors(measured, toggled)
    return found


def read_once(table, stage, sequence, vddd, delta, prefix=""):
    """Solved gain of one stage from the static sequence with each level read once, and its output common
    mode at the first and last read."""
    vin, vout, high, low = residues(table, stage, len(sequence), vddd, prefix=prefix)
    end = WARMUP + len(ONCE)
    found = solved(single_gains(vin, vout, high, low, sequence[:end], WARMUP), delta)
    _, before = read_times(table, stage, len(sequence), vddd, prefix=prefix)
    mode = common_mode_at(table, before[[WARMUP, end - 1]], prefix)
    found["common_mode"] = (float(mode[0]), float(mode[1]))
    found["reference_move"] = reference_move(table, before[WARMUP:end], prefix)
    return found


def measure_stage_once(stage, folder, header, netlist, delta, vddd):
    """Solve the gain of one calibrated stage from the static sequence with each level read once."""
    preamble = spice.preamble(header, netlist, parents=PARENTS)
    spice.run(stagedeck.sequence_deck(preamble, stage, ONCE_SEQUENCE, vddd, warmup=WARMUP), folder, f"stage{stage}")
    table = waves.read_wrdata(folder / "sequence.txt")
    return read_once(table, stage, ONCE_SEQUENCE, vddd, delta)


def measure_stages_once(folder, header, netlist, delta, vddd):
    """Solve the gains of stages 1 to 3 for a mismatch sample, from one deck that holds all three
    (stages_deck), so that each stage carries its own draw."""
    preamble = spice.preamble(header, netlist, parents=PARENTS)
    spice.run(stagedeck.stages_deck(preamble, ONCE_SEQUENCE, vddd, warmup=WARMUP), folder, "stages")
    table = waves.read_wrdata(folder / "sequence.txt")
    return {stage: read_once(table, stage, ONCE_SEQUENCE, vddd, delta, stagedeck.bench_prefix(stage))
            for stage in stagedeck.STAGES}

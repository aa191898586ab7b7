from pathlib import Path

import numpy as np

from radix import pipeline, spice, stagedeck, waves

RECORD = 64
CYCLES = 7
# the record runs as chunks, each with its own power-up and warm-up; CI converts one
CHUNKS = 4
# vcmi starts about 20 mV high at the first clock and is within 1 mV of its level from the eleventh
WARMUP = 10
LATENCY = 4
AMPLITUDE = 0.4 * 10 ** (-0.5 / 20)
DECISIONS = [f"d{stage}{side}" for stage in range(1, 7) for side in "hl"] + ["fh", "fm", "fl"]
START = stagedeck.START
# Steps of 2 ns let a Newton iterate at a clock edge overflow and stop the deck; 0.2 ns keeps every
# step short beside the edges, with the decisions of 0.1 ns (Design failures, "Time step collapse at
# the clock edges")
STEP_LIMIT = 0.2e-9
# a chunk that still stops is run once more at the limit every corner ran through before
FALLBACK_LIMIT = 0.1e-9
# reltol of this deck alone; a chunk at the kit-wide 1e-4 gave the same decisions (same note)
RELTOL = 1e-3
# stage 1 residue and the control that opens its summing-node switch
STAGE1 = ["v(xadc.r1p)", "v(xadc.r1n)", "v(xadc.x1.rst)"]
# the ladder's pins and the taps that the stages share, and the summing-node level
LADDER = {"v(refp)": "v(refp)", "v(refn)": "v(refn)", "v(vcm)": "v(xadc.vcm)", "v(t55)": "v(xadc.t55)",
          "v(t65)": "v(xadc.t65)", "v(vcmi)": "v(xadc.vcmi)"}


def input_frequency():
    return CYCLES / (RECORD * stagedeck.PERIOD)


def deck(preamble, vddd, chunk=0, record=RECORD // CHUNKS, reltol=RELTOL, step_limit=STEP_LIMIT):
    """Whole converter in configuration A converting samples chunk*record on of a coherent sine."""
    frequency = input_frequency()
    # the sine is advanced so that sample n of every chunk sees what it would in one long run
    phase = 360 * frequency * chunk * record * stagedeck.PERIOD % 360
    stop = START + periods(record) * stagedeck.PERIOD
    first = START + WARMUP * stagedeck.PERIOD
    loads = "\n".join(f"xload{name} load{name} {name} vddd 0 sg13g2_inv_1" for name in DECISIONS)
    saved = " ".join(["v(vinp) v(vinn) v(xadc.phi1e) v(xadc.phi2e)"] + STAGE1
                     + [f"v({name})" for name in DECISIONS] + sorted(set(LADDER.values())))
    measures = f"meas tran supply_current avg i(vsupa) from={first:.6g} to={stop:.6g}\nrusage all"
    return f"""* whole converter, coherent sine
{preamble}
{stagedeck.supplies(clock="converter")}
vinp inpsrc 0 sin(0.6 {AMPLITUDE / 2:.6g} {frequency:.8g} {START:.6g} 0 {phase:.8g})
rinp inpsrc vinp 50
vinn innsrc 0 sin(0.6 {-AMPLITUDE / 2:.6g} {frequency:.8g} {START:.6g} 0 {phase:.8g})
rinn innsrc vinn 50
vconfig config 0 {vddd}
rconfig config sel 100
xadc vinp vinn refp refn clk 0 0 0 sel sel sel {" ".join(DECISIONS)} vdda vddd 0 adc
{loads}
.option reltol={reltol:g}
{stagedeck.transient(stop, step_limit, "convert.txt", saved, measures)}"""


def run_chunk(preamble, vddd, chunk, folder):
    """Log of one chunk, the step limit it ran at, and the CPU seconds of a stopped first attempt."""
    try:
        return spice.run(deck(preamble, vddd, chunk), folder, "convert"), STEP_LIMIT, 0.0
    except RuntimeError:
        log = (Path(folder) / "convert.log").read_text()
        if "timestep too small" not in log.lower():
            raise
    retry = spice.run(deck(preamble, vddd, chunk, step_limit=FALLBACK_LIMIT), folder, "convert")
    return retry, FALLBACK_LIMIT, spice.cpu_seconds(log)


def periods(record=RECORD // CHUNKS):
    """Clock periods one chunk simulates."""
    return WARMUP + record + LATENCY


def decisions(table, vddd, record=RECORD // CHUNKS):
    """Stage 1 sampling edges (falls of phi1e) and each stage's bits for those samples."""
    time = table["time"]
    half = vddd / 2
    falls = {
        1: waves.crossings(time, table["v(xadc.phi1e)"], half, "fall"),
        0: waves.crossings(time, table["v(xadc.phi2e)"], half, "fall"),
    }
    first = START + WARMUP * stagedeck.PERIOD
    edges = falls[1][falls[1] > first][:record]
    if len(edges) < record:
        raise ValueError(f"{len(edges)} sampling edges for {record} samples")
    bits = {}
    when = edges
    for stage in range(1, 8):
        if stage > 1:
            when = waves.first_after(falls[stage % 2], when)
        # a decision is read in the middle of the amplify phase that uses it
        read = when + stagedeck.PERIOD / 4
        names = [f"d{stage}h", f"d{stage}l"] if stage < 7 else ["fh", "fm", "fl"]
        for name in names:
            bits[name] = (waves.value_at(time, table[f"v({name})"], read) > half).astype(int)
    return edges, bits


def stage1_record(table, vddd, edges):
    """Per sample: the opening of stage 1's summing-node switch (fall of its reset control) and stage
    1's residue at the end of its amplify phase, read when stage 2 samples it."""
    time = table["time"]
    half = vddd / 2
    resets = waves.crossings(time, table["v(xadc.x1.rst)"], half, "fall")
    # the reset control trails phi1e through two gates
    opens = waves.first_after(resets, edges - 1e-9)
    if np.any(opens - edges > 1e-9):
        raise ValueError("a summing-node switch of stage 1 does not open at its sampling edge")
    ends = waves.first_after(waves.crossings(time, table["v(xadc.phi2e)"], half, "fall"), edges)
    residue = waves.value_at(time, table["v(xadc.r1p)"] - table["v(xadc.r1n)"], ends - 50e-12)
    return opens, residue


def ladder(table):
    """The ladder's vectors of a converter record under the names that a stage deck gives them."""
    return {"time": table["time"], **{name: table[vector] for name, vector in LADDER.items()}}


def words(bits, gains):
    """code[9:0] from the stage decisions with the given stage gains."""
    digits = np.column_stack([pipeline.stage_digit(bits[f"d{stage}h"], bits[f"d{stage}l"])
                              for stage in range(1, 7)])
    flash = pipeline.flash_value(bits["fh"], bits["fm"], bits["fl"])
    return pipeline.output_word(pipeline.reconstruct(digits, flash, gains))


def codes(bits, gains):
    return pipeline.eight_bit(words(bits, gains))

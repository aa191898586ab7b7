import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from radix import aperture, converter, pipeline, spectrum, spice, stagebench, waves  # noqa: E402


def main():
    header, netlist, folder = spice.environment()
    vddd = float(os.environ["SIGNOFF_VDDD"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # stage gains solved on transistors at this corner
    delta = stagebench.deltas(folder / "delta", header, netlist, vddd)
    preamble = spice.preamble(header, netlist, parents=("stage_cal", "stage_plain", "flash", "adc"))
    # one chunk at every corner; `make sweep-convert` converts the whole coherent record
    count = converter.CHUNKS if os.environ.get("RADIX_SWEEP") else 1
    print(f"converting {count * converter.RECORD // converter.CHUNKS} of the record's {converter.RECORD} samples")
    # RADIX_WORKERS caps the simulations run side by side, for runs that share the cores
    workers = int(os.environ.get("RADIX_WORKERS", 3 + count))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {stage: pool.submit(stagebench.measure_stage_once, stage, folder / f"stage{stage}",
                                   header, netlist, delta, vddd) for stage in (1, 2, 3)}
        # the converter chunks run beside the three stage benches
        chunks = [pool.submit(converter.run_chunk, preamble, vddd, chunk, folder / f"adc{chunk}")
                  for chunk in range(count)]
        stages = {stage: job.result() for stage, job in jobs.items()}
        runs = [job.result() for job in chunks]
    logs = [log for log, _, _ in runs]
    for chunk, (_, limit, stopped) in enumerate(runs):
        if stopped:
            print(f"chunk {chunk} stopped with timestep too small after {stopped:.0f} CPU-seconds and ran again "
                  f"at a {1e9 * limit:g} ns step limit")

    solved = [stages[stage]["solution"].gain for stage in (1, 2, 3)] + [2.0] * 3
    for stage in (1, 2, 3):
        found = stages[stage]
        print(f"stage {stage}: solved gain {found['solution'].gain:.5f}, direct {found['direct']:.5f}, "
              f"A {found['solution'].amplifier_gain:.1f}, x {found['solution'].parasitic:.3f}")

    # decisions, stage 1 openings and residues of every chunk
    segments, edge_inputs, residues, bit_parts, moves, summing = [], [], [], [], [], []
    for chunk in range(count):
        table = waves.read_wrdata(folder / f"adc{chunk}" / "convert.txt")
        edges, bits = converter.decisions(table, vddd)
        ladder = converter.ladder(table)
        moves.append(stagebench.reference_move(ladder, edges))
        summing.append(waves.value_at(ladder["time"], ladder["v(vcmi)"], edges))
        opens, residue = converter.stage1_record(table, vddd, edges)
        signal = table["v(vinp)"] - table["v(vinn)"]
        segments.append((table["time"], signal, opens))
        edge_inputs.append(waves.value_at(table["time"], signal, edges))
        residues.append(residue)
        bit_parts.append(bits)
    bits = {name: np.concatenate([part[name] for part in bit_parts]) for name in bit_parts[0]}
    residue = np.concatenate(residues)
    digit = pipeline.stage_digit(bits["d1h"], bits["d1l"])

    # inputs read where stage 1 samples them
    delay, vin, (gain, dac, offset, left) = aperture.fit_aperture(segments, residue, digit)
    print(f"stage 1 residue fit: gain {gain:.5f}, dac {dac:.5f} V, offset {1e3 * offset:+.3f} mV")
    print(f"aperture_ps = {1e12 * delay:.1f}")
    print(f"stage1_fit_mv = {1e3 * left:.4f}")

    summing = np.concatenate(summing)
    print(f"vcmi over the recorded samples: {1e3 * summing.min():.2f} to {1e3 * summing.max():.2f} mV")
    print(f"reference_move_mv = {1e3 * max(moves):.4f}")

    calibrated = converter.codes(bits, solved)
    print(f"ideal_rms_lsb = {pipeline.rms_difference(calibrated, pipeline.ideal_code(vin)):.4f}")
    print(f"nominal_rms_lsb = {pipeline.rms_difference(converter.codes(bits, [2.0] * 6), pipeline.ideal_code(vin)):.4f}")
    at_edges = pipeline.rms_difference(calibrated, pipeline.ideal_code(np.concatenate(edge_inputs)))
    print(f"against inputs read at the falls of phi1e instead: {at_edges:.4f} LSB rms")

    current = np.mean([stagebench.parse_prints(log, ["supply_current"])["supply_current"] for log in logs])
    print(f"analog_mw = {-current * vdd * 1e3:.4f}")
    if count == converter.CHUNKS:
        # only the whole record is coherent
        word = converter.words(bits, solved)
        print(f"sndr_db = {spectrum.sndr(word, converter.CYCLES):.2f}")
        print(f"eight-bit word: {spectrum.sndr(pipeline.eight_bit(word), converter.CYCLES):.2f} dB")

    # each chunk's CPU seconds over its clock periods, its power-up included
    costs = [spice.cost(log) for log in logs]
    cpu = [spice.cpu_seconds(log) + stopped for log, _, stopped in runs]
    periods = count * converter.periods()
    print("chunk CPU seconds: " + ", ".join(f"{seconds:.0f}" for seconds in cpu))
    print(f"cpu_s_per_period = {sum(cpu) / periods:.2f}")
    print(f"points_per_period = {sum(points for _, points in costs) / periods:.0f}")
    print(f"CPU seconds of this bench's simulations: {spice.bench_cpu_seconds():.0f}")


if __name__ == "__main__":
    main()

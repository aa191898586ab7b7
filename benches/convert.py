import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from radix import converter, pipeline, spectrum, spice, stagebench, waves  # noqa: E402


def main():
    header, netlist, folder = spice.environment()
    vddd = float(os.environ["SIGNOFF_VDDD"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # stage gains solved on transistors at this corner
    delta = stagebench.deltas(folder / "delta", header, netlist, vddd)
    preamble = spice.preamble(header, netlist, parents=("stage_cal", "stage_plain", "flash", "adc"))
    # the whole record at typical, where convert_typical and analog_power are judged; one chunk at the
    # other corners, where the figure is printed only, because a chunk costs about 40 CPU-minutes
    # (signoff/pending, converter_cost); `make sweep-convert` runs the whole record at slow and fast
    whole = os.environ.get("SIGNOFF_CORNER") == "tt" or os.environ.get("RADIX_SWEEP")
    count = converter.CHUNKS if whole else 1
    print(f"converting {count * converter.RECORD // converter.CHUNKS} of the record's {converter.RECORD} samples")
    with ThreadPoolExecutor(max_workers=3 + count) as pool:
        jobs = {stage: pool.submit(stagebench.measure_stage, stage, folder / f"stage{stage}",
                                   header, netlist, delta, vddd, extra=False) for stage in (1, 2, 3)}
        # the converter chunks run beside the three stage benches
        chunks = [pool.submit(spice.run, converter.deck(preamble, vddd, chunk), folder / f"adc{chunk}", "convert")
                  for chunk in range(count)]
        stages = {stage: job.result() for stage, job in jobs.items()}
        logs = [job.result() for job in chunks]

    solved = [stages[stage]["solution"].gain for stage in (1, 2, 3)] + [2.0] * 3
    for stage in (1, 2, 3):
        found = stages[stage]
        print(f"stage {stage}: solved gain {found['solution'].gain:.5f}, direct {found['direct']:.5f}, "
              f"A {found['solution'].amplifier_gain:.1f}, x {found['solution'].parasitic:.3f}")

    current = np.mean([stagebench.parse_prints(log, ["supply_current"])["supply_current"] for log in logs])
    parts = [converter.decisions(waves.read_wrdata(folder / f"adc{chunk}" / "convert.txt"), vddd)
             for chunk in range(count)]
    vin = np.concatenate([part[0] for part in parts])
    bits = {name: np.concatenate([part[1][name] for part in parts]) for name in parts[0][1]}
    ideal = pipeline.ideal_code(vin)
    calibrated = converter.codes(bits, solved)
    nominal = converter.codes(bits, [2.0] * 6)

    print(f"ideal_rms_lsb = {pipeline.rms_difference(calibrated, ideal):.4f}")
    print(f"nominal_rms_lsb = {pipeline.rms_difference(nominal, ideal):.4f}")
    print(f"analog_mw = {-current * vdd * 1e3:.4f}")
    if count == converter.CHUNKS:
        # a coherent record only when whole
        print(f"sndr_db = {spectrum.sndr(calibrated, converter.CYCLES):.2f}")

    # each chunk's CPU seconds over the clock periods it runs, its supply ramp and bias start-up included
    costs = [spice.cost(log) for log in logs]
    cpu = [spice.cpu_seconds(log) for log in logs]
    periods = count * converter.periods()
    print("chunk CPU seconds: " + ", ".join(f"{seconds:.0f}" for seconds in cpu))
    print(f"cpu_s_per_period = {sum(cpu) / periods:.2f}")
    print(f"points_per_period = {sum(points for _, points in costs) / periods:.0f}")
    print(f"CPU seconds of this bench's simulations: {spice.bench_cpu_seconds():.0f}")


if __name__ == "__main__":
    main()

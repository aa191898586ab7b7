import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from radix import converter, pipeline, spectrum, spice, stagebench, waves  # noqa: E402


def main():
    header, netlist, folder = spice.environment()
    vddd = float(os.environ["SIGNOFF_VDDD"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # stage gains solved on transistors at this corner
    delta = stagebench.deltas(folder / "delta", header, netlist, vddd)
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {stage: pool.submit(stagebench.measure_stage, stage, folder / f"stage{stage}",
                                   header, netlist, delta, vddd) for stage in (1, 2, 3)}
        # the converter runs beside the three stage benches
        preamble = spice.preamble(header, netlist, parents=("stage_cal", "stage_plain", "flash", "adc"))
        converter_job = pool.submit(spice.run, converter.deck(preamble, vddd), folder / "adc", "convert")
        stages = {stage: job.result() for stage, job in jobs.items()}
        log = converter_job.result()

    solved = [stages[stage]["solution"].gain for stage in (1, 2, 3)] + [2.0] * 3
    for stage in (1, 2, 3):
        found = stages[stage]
        print(f"stage {stage}: solved gain {found['solution'].gain:.5f}, direct {found['direct']:.5f}, "
              f"A {found['solution'].amplifier_gain:.1f}, x {found['solution'].parasitic:.3f}")

    current = stagebench.parse_prints(log, ["supply_current"])["supply_current"]
    table = waves.read_wrdata(folder / "adc" / "convert.txt")
    vin, bits = converter.decisions(table, vddd)
    ideal = pipeline.ideal_code(vin)
    calibrated = converter.codes(bits, solved)
    nominal = converter.codes(bits, [2.0] * 6)

    print(f"ideal_rms_lsb = {pipeline.rms_difference(calibrated, ideal):.4f}")
    print(f"nominal_rms_lsb = {pipeline.rms_difference(nominal, ideal):.4f}")
    print(f"analog_mw = {-current * vdd * 1e3:.4f}")
    print(f"sndr_db = {spectrum.sndr(calibrated, converter.CYCLES):.2f}")


if __name__ == "__main__":
    main()

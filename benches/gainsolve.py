import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from radix import figures, solve, spice, stagebench  # noqa: E402


def main():
    # A mismatch sample runs the static sequence only, each level read once (stagebench.ONCE), with the
    # three stages in one deck so that each takes its own draw; the memory blocks and the toggled runs
    # belong to the corners. RADIX_SWEEP runs the whole bench.
    sample = bool(os.environ.get("SIGNOFF_SEED")) and not os.environ.get("RADIX_SWEEP")
    header, netlist, folder = spice.environment()
    vddd = float(os.environ["SIGNOFF_VDDD"])

    delta = stagebench.deltas(folder / "delta", header, netlist, vddd)
    print("delta_k (unit capacitors): " + ", ".join(f"{name} {delta[name]:.4f}" for name in solve.CONFIGS))
    for name in solve.CONFIGS:
        plates = ", ".join(f"C{plate} {units:.4f}" for plate, units in delta.plates[name].items())
        print(f"configuration {name}: plates to the summing node (units) {plates}")
    if sample:
        stages = stagebench.measure_stages_once(folder / "stages", header, netlist, delta, vddd)
    else:
        with ThreadPoolExecutor(max_workers=3) as pool:
            jobs = {stage: pool.submit(stagebench.measure_stage, stage, folder / f"stage{stage}", header, netlist,
                                       delta, vddd)
                    for stage in (1, 2, 3)}
            stages = {stage: job.result() for stage, job in jobs.items()}

    for stage, found in stages.items():
        gains = ", ".join(f"{name} {found['gains'][name]:.6f}" for name in solve.CONFIGS)
        print(f"stage {stage}: gains {gains}")
        print(f"stage {stage}: R_AB {found['ratio_ab']:.6f}, R_CD {found['ratio_cd']:.6f}, "
              f"A {found['solution'].amplifier_gain:.2f}, x {found['solution'].parasitic:.3f}")
        print(f"stage {stage}: solved {found['solution'].gain:.6f}, direct {found['direct']:.6f}, "
              f"error {found['error_pct']:+.4f} %")
        first, last = found["common_mode"]
        print(f"stage {stage}: output common mode {1e3 * first:.2f} mV at the first read, "
              f"{1e3 * last:.2f} mV at the last, moved {1e3 * (last - first):+.3f} mV")
        print(f"stage {stage}: vcm, t55 and t65 at most {1e3 * found['reference_move']:.3f} mV from idle over the reads")
        if sample:
            continue
        toggled = ", ".join(f"{name} {found['toggled'][name]:.6f}" for name in solve.CONFIGS)
        print(f"stage {stage}: toggled gains {toggled}, A and B at most {found['toggle_pct']:.4f} % from static")
        print(f"stage {stage}: R_CD toggled {found['ratio_cd_toggled']:.7f} against static {found['ratio_cd']:.7f}, "
              f"{found['toggle_cd_ppm']:.1f} ppm")
        memory = ", ".join(f"{name} {100 * found['memory'][name]:+.4f}" for name in solve.CONFIGS)
        print(f"stage {stage}: memory (% of the previous residue) {memory}")
    print(f"error_pct = {figures.worst_magnitude(found['error_pct'] for found in stages.values()):.5f}")
    print(f"reference_move_mv = {1e3 * max(found['reference_move'] for found in stages.values()):.4f}")
    print(f"cm_drift_mv = {1e3 * figures.worst_magnitude(found['common_mode'][1] - found['common_mode'][0] for found in stages.values()):.4f}")
    if not sample:
        print(f"memory_pct = {100 * figures.worst_magnitude(value for found in stages.values() for value in found['memory'].values()):.5f}")
        print(f"toggle_pct = {figures.worst_magnitude(found['toggle_pct'] for found in stages.values()):.5f}")
        print(f"toggle_cd_ppm = {figures.worst_magnitude(found['toggle_cd_ppm'] for found in stages.values()):.3f}")
    print(f"CPU seconds of this bench's simulations: {spice.bench_cpu_seconds():.0f}")


if __name__ == "__main__":
    main()

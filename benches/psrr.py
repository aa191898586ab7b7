import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from radix import figures, mismatch, spice, stagebench, stagedeck, waves  # noqa: E402

# The warm-up, the gain pair (two levels of one digit), then near-full-scale residues of alternating
# sign. 7 MHz against 20 MS/s moves the ripple 126 degrees a sample, so each sign is read at three
# phases 108 degrees apart, which fix the sinusoid that ripple_peak fits over every phase.
LEVEL = 0.35
GAIN_LEVEL = 0.25
WARMUP = stagebench.WARMUP
SEQUENCE = ([("A", LEVEL)] * WARMUP + [("A", GAIN_LEVEL), ("A", LEVEL)]
            + [("A", -LEVEL if index % 2 == 0 else LEVEL) for index in range(5)])
GAIN_READS = (WARMUP, WARMUP + 1)
FIRST = WARMUP + 1
RIPPLE = 0.025

# stage 1's amplifier and its matched pairs, p half first
AMPLIFIER = "ota_cal"
INSTANCE = "xdut.xota"
HALVES = {"input": ("xminp", "xminn"), "load": ("xmloadp", "xmloadn"),
          "output": ("xmoutp", "xmoutn"), "source": ("xmsrcp", "xmsrcn")}
DEVICES = [name for pair in HALVES.values() for name in pair]
SIGMAS = 3.0

SUMMING = ("v(xdut.sumn)", "v(xdut.sump)")
FIRST_STAGE = (f"v({INSTANCE}.firstp)", f"v({INSTANCE}.firstn)")


def device_path(name, model):
    """ngspice name of the PSP instance inside the kit's subcircuit for one amplifier device."""
    return f"@n.{INSTANCE}.{name.lower()}.n{model}"


def run(folder, preamble, vddd, ripple, setup="", saved=()):
    deck = stagedeck.sequence_deck(preamble, 1, SEQUENCE, vddd, ripple=ripple, setup=setup, saved=saved,
                                   warmup=WARMUP)
    spice.run(deck, folder, "psrr")
    table = waves.read_wrdata(folder / "sequence.txt")
    vin, vout, _, _ = stagebench.residues(table, 1, len(SEQUENCE), vddd)
    _, times = stagebench.read_times(table, 1, len(SEQUENCE), vddd)
    inner = {name: waves.value_at(table["time"], table[name], times) for name in saved}
    inner["common_mode"] = stagebench.common_mode_at(table, times[[GAIN_READS[0], -1]])
    return vin, vout, inner


def difference(inner, pair):
    return inner[pair[0]] - inner[pair[1]]


def case_shift(gain, quiet, rippled):
    """Peak input-referred shift over every ripple phase, per residue sign, in volts."""
    shifts = (np.asarray(rippled) - np.asarray(quiet)) / gain
    phases = 2 * math.pi * stagedeck.RIPPLE_FREQUENCY * stagedeck.PERIOD * np.arange(len(SEQUENCE))
    found = {}
    for sign in (1, -1):
        reads = [index for index in range(FIRST, len(SEQUENCE)) if np.sign(SEQUENCE[index][1]) == sign]
        found[sign] = figures.ripple_peak(shifts[reads], phases[reads])
    return found


def sign_means(values):
    """Mean of the reads at positive and at negative residues."""
    values = np.asarray(values)
    levels = np.array([level for _, level in SEQUENCE])
    reads = np.arange(len(SEQUENCE)) >= FIRST
    return values[reads & (levels > 0)].mean(), values[reads & (levels < 0)].mean()


def main():
    header, netlist, folder = spice.environment()
    vddd = float(os.environ["SIGNOFF_VDDD"])
    preamble = spice.preamble(header, netlist, parents=("stage_cal", "stage_load"))

    # threshold sigma of each device, drawn as the kit draws it
    # sizes from the schematic, instances from the netlist, where a drawn device may lie in parallel pieces
    devices = mismatch.subckt_devices((spice.ROOT / "cells" / f"{AMPLIFIER}.spice").read_text(), AMPLIFIER, DEVICES)
    parts = {name: mismatch.device_parts(netlist.read_text(), AMPLIFIER, name, device) for name, device in devices.items()}
    coefficients = mismatch.threshold_coefficients(mismatch.mismatch_library(header.read_text()).read_text())
    sigma = {name: mismatch.threshold_sigma(coefficients[device.model], device) for name, device in devices.items()}
    transconductance = {part: f"{device_path(part, device.model)}[gm]"
                        for name, device in devices.items() for part in parts[name]}

    with ThreadPoolExecutor(max_workers=2) as pool:
        nominal_quiet = pool.submit(run, folder / "quiet", preamble, vddd, 0.0,
                                    setup="save all " + " ".join(transconductance.values()),
                                    saved=SUMMING + FIRST_STAGE + tuple(transconductance.values()))
        nominal_ripple = pool.submit(run, folder / "ripple", preamble, vddd, RIPPLE)
        vin, quiet, inner = nominal_quiet.result()

        # sensitivities at the nominal quiet run's residue reads
        amplifier_in = difference(inner, SUMMING)
        amplifier_out = quiet
        positive_in, negative_in = sign_means(amplifier_in)
        open_loop = np.subtract(*sign_means(amplifier_out)) / (positive_in - negative_in)
        first_gain = -np.subtract(*sign_means(difference(inner, FIRST_STAGE))) / (positive_in - negative_in)
        gm = {name: sum(float(np.mean(inner[transconductance[part]][FIRST:])) for part in parts[name]) for name in devices}
        sensitivity = mismatch.offset_sensitivities(gm, first_gain, HALVES)
        shifts, sigma_offset = mismatch.worst_pattern(sensitivity, sigma, SIGMAS)

        # Every shift pushes the offset positive, which raises outp against outn: on the p half the
        # input device and the output device get a higher threshold and the load and the source a
        # lower one, on the n half the reverse. The mirrored pattern is covered by the residues of the
        # other sign. The shifts are set on the kit's PSP instances with alter, so no cell text
        # changes; alter replaces the instance's delvto, which is zero outside the kit's mismatch
        # libraries and a random draw inside them.
        alters = "\n".join(f"alter {device_path(part, devices[name].model)}[delvto] = {shift:.6g}"
                           for name, shift in shifts.items() for part in parts[name])
        mismatch_quiet = pool.submit(run, folder / "mismatch_quiet", preamble, vddd, 0.0, setup=alters,
                                     saved=SUMMING)
        mismatch_ripple = pool.submit(run, folder / "mismatch_ripple", preamble, vddd, RIPPLE, setup=alters)
        _, rippled, _ = nominal_ripple.result()
        shifted_vin, shifted_quiet, shifted_inner = mismatch_quiet.result()
        _, shifted_rippled, _ = mismatch_ripple.result()

    if not np.allclose(shifted_vin, vin, atol=1e-4):
        raise RuntimeError("the two cases sampled different inputs")
    gain = figures.stage_gain(vin, quiet, *GAIN_READS)
    shifted_gain = figures.stage_gain(shifted_vin, shifted_quiet, *GAIN_READS)
    reads = slice(FIRST, None)
    offset, spread = mismatch.offset_change(amplifier_in[reads], amplifier_out[reads],
                                            difference(shifted_inner, SUMMING)[reads], shifted_quiet[reads],
                                            open_loop)
    cases = {"nominal": case_shift(gain, quiet, rippled),
             "mismatch": case_shift(shifted_gain, shifted_quiet, shifted_rippled)}

    first, last = inner["common_mode"]
    print(f"output common mode of the quiet run {1e3 * first:.2f} mV at the first read, {1e3 * last:.2f} mV at the "
          f"last, moved {1e3 * (last - first):+.3f} mV")
    print(f"amplifier: open-loop gain {open_loop:.1f}, first stage {first_gain:.2f}, "
          + ", ".join(f"gm {name} {1e3 * value:.3f} mS" for name, value in gm.items()))
    print("threshold shifts of the 3-sigma case, mV (kit sigma in parentheses): "
          + ", ".join(f"{name} {1e3 * shifts[name]:+.3f} ({1e3 * sigma[name]:.3f})" for name in DEVICES))
    print(f"amplifier offset sigma {1e3 * sigma_offset:.3f} mV; the case reads {1e3 * offset:.3f} mV "
          f"input-referred (spread {1e3 * spread:.3f} mV over its reads), "
          f"{1e3 * np.mean((shifted_quiet - quiet)[reads]) / gain:.3f} mV at the stage input")
    for name, found in cases.items():
        print(f"{name}: stage gain {gain if name == 'nominal' else shifted_gain:.5f}; peak input-referred shift "
              f"{1e3 * found[1]:.4f} mV at positive residues, {1e3 * found[-1]:.4f} mV at negative")
    print(f"nominal_shift_mv = {1e3 * max(cases['nominal'].values()):.5f}")
    print(f"mismatch_shift_mv = {1e3 * max(cases['mismatch'].values()):.5f}")
    print(f"mismatch_offset_mv = {1e3 * offset:.4f}")
    worst, value = mismatch.worst_case({name: max(found.values()) for name, found in cases.items()})
    print(f"residue_shift_mv = {1e3 * value:.5f}")
    print(f"worst case: {worst}")
    print(f"CPU seconds of this bench's simulations: {spice.bench_cpu_seconds():.0f}")


if __name__ == "__main__":
    main()

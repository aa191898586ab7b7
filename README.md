# ascend-radix

ascend-radix is an 8-bit, 20 MS/s pipelined ADC for the low-IF receiver of a radio SoC, on IHP SG13G2 at
1.2 V (1.08 to 1.32 V, -40 to 85 C). Six 1.5-bit stages and a 2-bit flash resolve each sample. Stages 1 to 3
carry a calibrated MDAC whose K and S switches move it between two radix-2 and two radix-below-2
configurations, so that the amplifier gain A and the summing-node parasitic Cp = x Cu can be solved from two
gain ratios and the stage weights corrected in the background. The amplifiers are non-cascoded two-stage
Miller OTAs of about 40 dB. The technique is section 4.3 of *Digital background calibration for pipelined
and time-interleaved analog-to-digital converters* (K. El-Sankary, doctoral thesis, 2006).

```
 vinp/vinn -> STAGE1 -> STAGE2 -> STAGE3 -> STAGE4 -> STAGE5 -> STAGE6 -> FLASH2
               cal      cal      cal      plain    plain    plain    3 cmp
               d1       d2       d3       d4       d5       d6       fh fm fl
 refp/refn -> ladder (rppd) -> vcm 0.60 V, taps 0.50 0.55 0.65 0.70 V
 clk -> clkgen -> phi1 phi1e phi2 phi2e
 bias (constant-gm, start-up) -> ib1..ib6, vcmi
 d1..d6, fh fm fl -> alignment and correction (radix.converter today, the calibration engine later)
```

## Results

Every figure is on the schematic, because no block is drawn yet. They come from the run of `.ci/run` on a
clean clone of commit 22dfb76 on 2026-12-21 (8 cores, empty HOME, 72 minutes and 490 CPU-minutes by the
shell's `time`), except the gain bench's figures, which come from `signoff sim signoff/adc.toml gainsolve
--corner tt,slow,fast` on commit c33bfa4, whose gain bench reads its static blocks after the memory blocks,
and its mismatch samples, which come from the code of commit 3030666 on 2026-12-21: samples 1 and 2 from
`signoff sim signoff/adc.toml gainsolve --corner tt --samples 2`, samples 3 to 10 from the bench run by
hand with signoff's header of sample 1 and the seed changed (signoff's seeds are 1 to 10).

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| convert_typical: codes against an ideal quantizer of the inputs where stage 1 samples them | at most 1.0 LSB rms | 0.612 | 0.559 | 0.433 | met (judged at tt) |
| analog_power | at most 1.2 mW | 1.020 mW | 0.556 mW | 1.676 mW | met (judged at tt) |
| convert: codes against the model | at most 1.0 LSB rms | no model | | | pending |
| stage1_fit_mv (convert): stage 1 residue fitted to gain, DAC and offset | under 0.5 mV at tt | 0.091 mV | 0.178 mV | 0.060 mV | met at tt |
| aperture_ps (convert): sampling instant before stage 1's reset control falls | printed | 450 ps | 867 ps | 328 ps | |
| settling, slowest configuration | at most 0.1 % | 0.0165 % | 0.235 % | 0.0110 % | pending (slow misses; the row also needs the extracted layout) |
| gain_solve, worst of stages 1 to 3 | at most 0.3 % | 0.043 % | 0.061 % | 0.059 % | met |
| gain_solve_mismatch, worst of stages 1 to 3 in each of ten samples, each level read once | at most 0.3 % | 0.187 % (samples from 0.019 to 0.187) | | | met |
| memory (project row), worst configuration | at most 0.05 % | 0.0034 % | 0.0148 % | 0.0017 % | met |
| toggle (project row), A and B toggled against static | at most 0.05 % | 0.0084 % | 0.0235 % | 0.0184 % | met |
| toggle_cd (project row), R_CD toggled against static | at most 50 ppm | 80 ppm | 53 ppm | 81 ppm | pending (misses at every corner) |
| supply_ripple, input-referred | at most 0.78 mV | 0.113 mV | 0.146 mV | 0.124 mV | met; the row also needs the extracted layout |
| comparator_offset_high and _low, 3 sigma about the mean, 30 samples | within 60 mV | 29.8 and 30.3 mV | | | met |
| offset_systematic (project rows), no mismatch | within 20 mV | 0.73 mV | 0.73 mV | 1.03 mV | met |
| stability_differential and _common_mode, least phase margin | at least 60 and 45 deg | 69.4 and 102.2 deg | 67.7 and 99.1 deg | 70.3 and 104.7 deg | met |
| bias_startup | at most 5 us | 1.07 us | 0.75 us | 1.35 us | met |
| noise_estimate (stretch, no limit) | | 277 uV rms | 239 uV rms | 316 uV rms | estimate |
| sndr, logic and flow rows | | | | | pending (not built) |

Each converter figure is over one 16-sample chunk of a coherent 64-sample record (7 cycles, 2.19 MHz,
-0.5 dBFS), with stage 1 to 3 weights from the gains solved on transistors at that corner. `make
sweep-convert` converts the whole record and prints the SNDR of code[9:0].

CPU time of each bench in that run, from the operating system, against the budget in the architecture's
"Simulation budget" (CPU-minutes with the cores shared):

| Bench | Runs in CI now | CPU-minutes | Budget at the end |
|---|---|---|---|
| convert | three corners, each with delta, three static stage decks and one 16-sample chunk | 159 | 150 |
| gainsolve | three corners (212), and ten mismatch samples at tt (226, scratch runs) | 438 | 250 |
| psrr | three corners, quiet and rippled | 67 | 60 |
| settle | three corners | 23 | 20 |
| offset, stability, startup, noise, and the bias fault | as listed | 29 | 30 and 50 |
| Total | | 490 (72 minutes) in that run; about 716 with the ten samples | 630, at most 85 minutes on 8 cores |

The converter chunk took 1,264, 1,233 and 1,244 CPU-seconds at tt, slow and fast, 57, 56 and 57 a clock
period with its power-up counted. Settle at slow took 424 CPU-seconds over its 17 periods, 25 a period, in
`signoff sim` on commit 0208754 with one other run beside it. The gain bench of commit c33bfa4 took 216
CPU-minutes over its three corners in `signoff sim`. A mismatch sample of the gain bench runs three stage
decks of 17 periods each (eight warm-up, each configuration at each level once, one closing) and took 1,295
to 1,474 CPU-seconds at tt with other runs on the cores, 226 CPU-minutes for the ten; they were not in the
CI run above, whose total therefore lacks them. The single-read sequence reads the error of the solved gain
about 0.16 points higher than the whole bench on the same nominal circuit (+0.117 % against -0.043 % at
tt), because after eight warm-up periods the output common mode is still 12 to 22 mV below where the whole
bench reads. The three stages of a sample carry one and the same mismatch draw, so a sample checks one
draw, not three (both in Design failures, "Mismatch samples read once while the common mode settles"). No
whole CI run was made on those commits or on the documentation after them. Rows and budgets not met are
listed with their reasons in `signoff/pending`.

## Blocks

| Cell | Function |
|---|---|
| bias | constant-gm generator with start-up; ib1 to ib3 about 19 uA, ib4 to ib6 9 uA at typical; vcmi from a vdda/4 rppd divider |
| ladder | rppd string from refp to refn, taps 0.50 to 0.70 V, 14 to 38 pF of cap_cmim on each tap |
| clkgen | non-overlapping phi1, phi2 and early phi1e, phi2e from clk, kit standard cells |
| ota_cal, ota_plain | two-stage Miller OTA with PMOS input pair and switched-capacitor CMFB; 39 to 44 dB; 257 uA and 41 uA at typical; ota_cal senses and refreshes its common mode through 60 fF capacitors and 5 um transmission gates, and shorts its outputs and its first-stage outputs through bootstrapped switches while the stage samples |
| bootsw | bootstrapped NMOS switch, gate one supply above its input |
| mdac_cal | C1 = C2 = 4 Cu, C3 = C4 = 1 Cu per side (Cu = 50 fF, each unit its own instance), top-plate switches, bootstrapped bottom-plate switches, reference switches; unused top plates held at vcmi and unused bottom plates at refn (p half) or refp (n half) |
| mdac_plain | flip-around MDAC with C1 = C2 = 1 Cu and transmission gates |
| cmp | StrongARM latch with equal signal and threshold pairs, held by a latch stage |
| stage_logic, stage_logic_plain | decision decode, switch drivers, k and s taken on the stage's early sampling edge |
| decap | 4 pF of decoupling on each supply behind 10 ohm of rppd, one per stage |

The configurations of a calibrated stage are set by k and s:

| k | s | Name | Samples on | Feedback | DAC | Ideal gain |
|---|---|---|---|---|---|---|
| 0 | 1 | A | C1, C2 | C1 | C2 | 2 |
| 0 | 0 | B | C3, C4 | C3 | C4 | 2 |
| 1 | 0 | C | C2, C4 | C1 (reset to vcm while sampling) | C2, C4 to vcm | 1.25 |
| 1 | 1 | D | as C, with C3 on the summing node | C1 | C2 | 1.25 |

## Use

```
make sim       # whole converter at typical, one 16-sample chunk, prints its figures
make test      # unit tests, then signoff run on every configuration in signoff/
make crossed   # startup, offset, stability and settle at the crossed corners, outside CI
```

The crossed corners (ss hot at 1.32 V, ff cold at 1.08 V, and each process against the other extreme of
the passives) are held in signoff/crossed/crossed.toml, which CI does not run. Their last results are in
*Crossed corners*, under doc/.

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice
45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only `SIGNOFF PASS` on the last line of `signoff run` is signed
off. `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`, which holds every row not yet
met and every part not yet built.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block; stage_cal, stage_plain, flash and adc are the parents the benches include, and stage_load and stage_load_plain are the next stage's input network, which loads the stage under test in the stage benches |
| benches/ | ngspice decks and the Python command benches |
| radix/ | measurement code: deck generation, waveform reading, aperture fit, gain solve, digital correction, spectrum |
| signoff/ | adc.toml, the locked limits copy adc.limits.toml, pending, and crossed/crossed.toml for the crossed corners |
| tests/ | unit tests, tests/faults (planted faults), tests/cases and tests/fixtures |
| doc/ | design review table, design failures, crossed corners |

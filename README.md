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

The run is the CI run of `.ci/run` on a clean clone on 2026-12-20 (8 cores, signoff 1.6c). Where that run
reports only the worst corner, the other corners of stability, bias_startup, noise_estimate and the
systematic offset are from `signoff sim` runs of the same benches on the same day, whose worst values agree
with it. Every figure is on the schematic, because no block is drawn yet.

| Row (the specification's) | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| convert_typical: codes against an ideal quantizer, solved weights | at most 1.0 LSB rms | no value: the deck stopped | not run | not run | schematic | pending |
| analog_power | at most 1.2 mW | 0.95 mW over the chunks that ran, not judged | | | schematic | pending |
| convert: codes against the model | at most 1.0 LSB rms | no model | no model | no model | | pending |
| settling, slowest configuration | at most 0.1 % | 0.0145 % | 0.503 % | 0.0208 % | schematic | pending (needs the extracted layout; slow misses) |
| gain_solve, worst stage | at most 0.3 % | 1.71 % | no solution | 0.318 % | schematic | pending |
| gain_solve_mismatch | at most 0.3 % | not run | | | | pending |
| supply_ripple, input-referred | at most 0.78 mV | 0.114 mV | 0.184 mV | 0.120 mV | schematic | met on the schematic; the extracted figure waits for the layout |
| comparator_offset_high, 3 sigma about the mean (30 samples) | within 60 mV | 29.8 mV | | | schematic | met |
| comparator_offset_low, 3 sigma about the mean (30 samples) | within 60 mV | 30.3 mV | | | schematic | met |
| stability_differential, least phase margin | at least 60 deg | 69.9 deg | 68.2 deg | 70.8 deg | schematic | met |
| stability_common_mode, least phase margin | at least 45 deg | 102.2 deg | 99.1 deg | 104.6 deg | schematic | met |
| bias_startup | at most 5 us | 0.96 us | 0.40 us | 1.27 us | schematic | met |
| noise_estimate (an estimate from .noise plus kT/C) | none | 277 uV | 239 uV | 317 uV | schematic | stretch, printed |
| offset_systematic_high and _low (project rows, no mismatch) | within 20 mV | 0.73 mV | 0.73 mV | 1.03 mV | schematic | met |
| sndr, logic and flow rows | | | | | | pending (not built) |

The gain solve, the settling tail at slow, the converter deck that stops at a clock edge and the cost of
the converter run are described in doc/failures.rst. That CI run took 68 minutes on 8 cores (398
CPU-minutes) and ended SIGNOFF FAIL, because convert_typical and analog_power had no pending row yet. Both
rows were added to `signoff/pending` afterwards, and rows that had nothing failing were taken off it; the
whole run has not been repeated since. The whole-converter run costs 30 to 45 CPU-minutes
for each of its four 16-sample chunks at typical, so the slow-corner run is not under 20 minutes on one core
and is not run in CI (`make sweep-convert` runs it; it has not been run yet).

Rows marked pending are listed with their reasons in `signoff/pending`.

## Blocks

| Cell | Function |
|---|---|
| bias | constant-gm generator with start-up; ib1 to ib3 about 19 uA, ib4 to ib6 9 uA at typical; vcmi from a vdda/4 rppd divider |
| ladder | rppd string from refp to refn, taps 0.50 to 0.70 V, 14 to 38 pF of cap_cmim on each tap |
| clkgen | non-overlapping phi1, phi2 and early phi1e, phi2e from clk, kit standard cells |
| ota_cal, ota_plain | two-stage Miller OTA with PMOS input pair and switched-capacitor CMFB; 39 to 44 dB; 257 uA and 41 uA at typical; ota_cal shorts its outputs and its first-stage outputs through bootstrapped switches while the stage samples |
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
make sim     # whole converter at typical, prints its figures
make test    # unit tests, then signoff run on every configuration in signoff/
```

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice
45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only `SIGNOFF PASS` on the last line of `signoff run` is signed
off. `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`, which holds every row not yet
met and every part not yet built.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block; stage_cal, stage_plain, flash and adc are the parents the benches include |
| benches/ | ngspice decks and the Python command benches |
| radix/ | measurement code: deck generation, waveform reading, gain solve, digital correction, spectrum |
| signoff/ | adc.toml, the locked limits copy adc.limits.toml, and pending |
| tests/ | unit tests, tests/faults (planted faults), tests/cases and tests/fixtures |
| doc/ | design review table, design failures |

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

The figures below are from `.ci/run` on a clean clone of commit 3d1ab72 on 2026-12-23 (8 cores, empty
HOME, nothing else running), which exited 0 after 44.7 minutes: adc.toml ended SIGNOFF OPEN, with every
failing item listed in signoff/pending, and ota_cal.toml and mdac_cal.toml ended SIGNOFF PASS. Every
bench that holds ota_cal or mdac_cal simulates stage 1 to 3's copies extracted from the drawn core
(capacitance only); the other cells are simulated as schematics.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| convert_typical, convert_every_corner (project): codes against an ideal quantizer of the inputs where stage 1 samples them, one 16-sample chunk | at most 1.0 LSB rms | 0.612 | 0.661 | 0.661 | met |
| convert: codes against the model | at most 1.0 LSB rms | | | | pending, no model |
| analog_power | at most 1.2 mW | 1.057 mW | | | met (judged at tt) |
| reference_move_convert and reference_move_gain (project): vcm, t55, t65 from idle | at most 1 mV | 0.121 and 0.112 mV | 0.069 and 0.094 mV | 0.199 and 0.127 mV | met |
| settling and settling_every_configuration (project) | at most 0.1 % and 0.02 % | 0.0016 % | 0.0043 % | 0.0008 % | met |
| common_mode_move (project): over the last 8 ns of amplify | at most 0.2 mV | 0.032 mV | 0.131 mV | 0.040 mV | met |
| common_mode_centre (project): output common mode from vcm | within 10 mV | +2.1 mV | +2.6 mV | -4.3 mV | met |
| gain_solve, worst stage, solved with the drawn plates and delta_k of each corner | at most 0.3 % | 0.073 % | 0.071 % | 0.042 % | met |
| gain_solve_mismatch, worst stage in each of ten samples at tt, solved with the drawn plates and delta_k of the nominal tt models | at most 0.3 % | 0.132 to 0.312 % | | | missed (signoff/pending) |
| summing_node_capacitance (project), mdac_cal | at most 1.5 units | 1.219 units | 1.107 units | 1.356 units | met |
| toggle (project), A and B toggled | at most 0.05 % | 0.0054 % | 0.0084 % | 0.0034 % | met |
| toggle_cd (project), R_CD toggled | at most 50 ppm | 36.4 ppm | 28.2 ppm | 4.6 ppm | met |
| memory (project) | at most 0.05 % | 0.0055 % | 0.0029 % | 0.0014 % | met |
| supply_ripple, worst of nominal and the 3-sigma amplifier case | at most 0.78 mV | 0.150 mV | 0.246 mV | 0.152 mV | met |
| comparator_offset_high and _low, 3 sigma about the mean, 30 samples | within 60 mV | 29.8 and 30.3 mV | | | met |
| offset_systematic_high and _low (project) | within 20 mV | 0.73 mV | 0.73 mV | 1.03 mV | met |
| stability_differential and _common_mode | at least 60 and 45 deg | 66.2 and 102.8 deg | 65.9 and 96.5 deg | 67.5 and 103.9 deg | met |
| bias_startup | at most 5 us | 1.07 us | 0.75 us | 1.35 us | met |
| noise_estimate (stretch) | | 266 uV rms | 229 uV rms | 304 uV rms | estimate |
| sndr, logic and flow rows | | | | | pending, not built |

CPU time of each bench in that run, from the benches' own counts of their ngspice runs, beside the budget
of the architecture's "Simulation budget" (CPU-minutes with the cores shared):

| Bench | Runs | CPU-minutes | Budget at the end |
|---|---|---|---|
| convert | three corners, each with delta, three weight decks reading each level once and one 16-sample chunk | 73 | 110 |
| gainsolve | three corners (98) and ten mismatch samples at tt (118) | 217 | 200 (signoff/pending, gainsolve_cost) |
| psrr | three corners, nominal and 3-sigma case, quiet and rippled | 29 | 50 |
| settle | three corners | 10 | 20 |
| offset, stability, startup, noise, sumcap, both faults, unit tests | as listed | not counted by the benches | 30 |
| Total | | 329 for the four benches above, 342 CPU-minutes of the whole run, 44.7 minutes wall | 540, at most 85 minutes |

In the same run the converter chunk ran at 29.1 to 29.7 CPU-seconds a clock period (cpu_s_per_period of
convert). Rows and budgets not met are listed with their reasons in `signoff/pending`.

## Blocks

| Cell | Function |
|---|---|
| bias | constant-gm generator with start-up; ib1 to ib3 about 19 uA, ib4 to ib6 9 uA at typical; vcmi from a vdda/4 rppd divider |
| ladder | rppd string from refp to refn, taps 0.50 to 0.70 V, 14 to 38 pF of cap_cmim on each tap |
| clkgen | non-overlapping phi1, phi2 and early phi1e, phi2e from clk, kit standard cells |
| ota_cal, ota_plain | two-stage Miller OTA with PMOS input pair and switched-capacitor CMFB whose refresh capacitors charge from refp (p side) and refn (n side); 39 to 44 dB; ota_cal senses and refreshes its common mode through 60 fF capacitors and 5 um transmission gates, its output sources are 3.5 times the bias diode so that the outputs rest within 4 mV of vcm, and it shorts its outputs and its first-stage outputs through bootstrapped switches while the stage samples |
| bootsw | bootstrapped NMOS switch, gate one supply above its input |
| mdac_cal | C1 = C2 = 4 Cu, C3 = C4 = 1 Cu per side (Cu = 50 fF, each unit its own instance), top-plate switches, bootstrapped bottom-plate switches, reference switches; zero levels by shorting the two halves' plates and C1's reset from the amplifier's shorted outputs, so that nothing takes charge from vcm or a tap; unused top plates held at vcmi and unused bottom plates at refn (p half) or refp (n half) |
| mdac_plain | flip-around MDAC with C1 = C2 = 1 Cu and transmission gates; zero level by shorting the two halves' plates |
| cmp | StrongARM latch with equal signal and threshold pairs, held by a latch stage |
| stage_logic, stage_logic_plain | decision decode, switch drivers, k and s taken on the stage's early sampling edge |
| decap | 4 pF of decoupling on each supply behind 10 ohm of rppd, one per stage |

The configurations of a calibrated stage are set by k and s:

| k | s | Name | Samples on | Feedback | DAC | Ideal gain |
|---|---|---|---|---|---|---|
| 0 | 1 | A | C1, C2 | C1 | C2 | 2 |
| 0 | 0 | B | C3, C4 | C3 | C4 | 2 |
| 1 | 0 | C | C2, C4 | C1 (reset to the shorted outputs while sampling) | C2, C4 at zero | 1.25 |
| 1 | 1 | D | as C, with C3 on the summing node | C1 | C2 | 1.25 |

The gain solve does not use these unit counts. It takes each configuration's feedback capacitance, ideal
gain and summing-node capacitance as drawn, which the delta deck reads from the extracted mdac_cal at each
corner and gainsolve prints, and the calibration engine is to carry them as constants. With the unit counts
the solve is 0.71 to 0.90 % off on the drawn core (gainsolve in signoff sim at the three corners before the
solve took the plates, 2026-12-22; Design failures, "Capacitor ratios as drawn"). Which corner's set the
engine carries is not chosen: each gain_solve figure under Results solves a corner with that corner's own
readings, and a solve with one set at every corner has not been run.

## Drawn core

Stage 1's ota_cal and mdac_cal, which stages 2 and 3 share, are drawn by layout/core.tcl from the kit's
Magic device generators, with bootsw drawn once and placed inside both. Every bench simulates them
extracted with capacitance only, and the command benches join each drawn transistor's fingers into one
instance, as the schematic holds it. The other cells are simulated as schematics.

| Cell | Size | Floorplan |
|---|---|---|
| ota_cal | 89.0 x 65.8 um, 5,856 um2 | input pair as four six-finger units in ABBA order, loads in ABBA, output devices and sources in rows mirrored about the axis, the Miller, sense and refresh networks mirrored, both reset switches on the axis |
| mdac_cal | 202.2 x 146.9 um, 29,696 um2 | 20 units and 22 dummies in one array (below), halves mirrored about the axis, top plates joined plate to plate, top-plate switches above the array with C3's beside the summing node, each bottom plate on its own trunk, the 14 bootstrapped switches in one mirrored row below |
| bootsw | 14.0 x 12.0 um, 168 um2 | switch, follower and gate cascode under the 8 x 8 um boost capacitor, rails that join when cells abut |

```
 D  D  D  D  D  D      D   dummy, both plates on vss
 D C1 C2 C2 C1  D      C1  top12, bottom bot1
 D C2 C1 C1 C2  D      C2  top12, bottom bot2
 D C3 C4 C4 C3  D      C3  top3, bottom bot3
 D C1 C2 C2 C1  D      C4  top4, bottom bot4
 D C2 C1 C1 C2  D
 D  D  D  D  D  D      p half left, n half right
```

Each cell passes the kit's KLayout DRC deck, Magic's own rules (make layout fails on any error) and LVS
in Magic and netgen, in signoff/ota_cal.toml and signoff/mdac_cal.toml, whose rows hold the amplifier's
open-loop gain in its stage network (39.2 to 43.5 dB, limit 35 to 45) and mdac_cal's summing-node
capacitance beyond its capacitors (1.11 to 1.36 units, limit 1.5), extracted, in the clean-clone CI run
of commit 3d1ab72 (2026-12-23). The plots are doc/layout_ota_cal.png and doc/layout_mdac_cal.png.

## Use

```
make sim       # whole converter at typical, one 16-sample chunk, prints its figures
make layout    # draws bootsw, ota_cal and mdac_cal (layout/core.tcl) into build/layout, fails on Magic's rules
make plots     # doc/layout_ota_cal.png and doc/layout_mdac_cal.png from the drawn cells (layout/plot.py)
make test      # unit tests, then signoff run on every configuration in signoff/
make crossed   # startup, offset, stability and settle at the crossed corners, outside CI
make sweep-convert   # the whole coherent 64-sample record at every corner with the SNDR of code[9:0], outside CI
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
| layout/ | core.tcl, the Magic script that draws stage 1's core from the kit's generators; extblock.py, which adds EXTBlock over the rppd bodies of the GDS; plot.py, which draws the PNGs under doc/ |
| signoff/ | adc.toml, the locked limits copy adc.limits.toml, ota_cal.toml and mdac_cal.toml for the drawn cells, pending, and crossed/crossed.toml for the crossed corners |
| tests/ | unit tests, tests/faults (planted faults), tests/cases and tests/fixtures |
| doc/ | design review table, design failures, crossed corners, and the layout plots (generated by `make plots`) |

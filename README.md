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

Every figure below is on the schematic, because no block is drawn yet. Figures marked (CI) come from the
run of `.ci/run` on a clean clone of commit d4e8729 on 2026-12-21 (8 cores, empty HOME): 99 minutes of wall
time and 744 CPU-minutes (the shell's `time`). That run ended SIGNOFF FAIL: every converter chunk ran to its
end, but the convert bench then stopped on a parsing bug (it did not read ngspice's padded measure line of
the vdda current), so convert_typical and analog_power got no value. Commit a454a1b fixes the parser; the
figures marked (CI, post) are that run's own converter outputs read with the fixed code (scratch script,
2026-12-21). `signoff sim signoff/adc.toml convert --corner tt` on commit a454a1b (2026-12-21, 41
minutes on the machine alone) then printed the same figures and judged convert_typical (0.8004 LSB) and
analog_power (1.0528 mW) met on the schematic, with 110.5 CPU-seconds a period. No whole CI run was made
after the fix (a454a1b and the documentation commits after it).

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| convert_typical: codes against an ideal quantizer, solved weights | at most 1.0 LSB rms | 0.800 LSB rms over 64 samples (CI, post); SNDR 44.1 dB | 0.968 over 16 samples (CI, post; printed only) | 0.612 over 16 samples (CI, post; printed only) | met at tt (signoff sim of a454a1b) |
| analog_power | at most 1.2 mW | 1.053 mW (CI, post) | 0.585 mW (CI, post) | 1.708 mW (CI, post) | met at tt (signoff sim of a454a1b) |
| convert: codes against the model | at most 1.0 LSB rms | no model | | | pending |
| settling, slowest configuration | at most 0.1 % | 0.0168 % (CI) | 0.466 % (CI) | 0.0116 % (CI) | pending (slow misses; the row also needs the extracted layout) |
| gain_solve, worst of stages 1 to 3 | at most 0.3 % | 0.104 % (CI) | 0.098 % (CI) | 0.206 % (CI) | met |
| gain_solve_mismatch | at most 0.3 % | not run | | | pending |
| memory (project row), worst configuration | at most 0.05 % | 0.0024 % (CI) | 0.0148 % (CI) | 0.0012 % (CI) | met |
| toggle (project row), toggled S against static | at most 0.05 % | 0.043 % (CI) | 0.021 % (CI) | 0.087 % (CI) | pending (fast misses) |
| supply_ripple, input-referred | at most 0.78 mV | 0.105 mV (CI) | 0.140 mV (CI) | 0.118 mV (CI) | met; the row also needs the extracted layout |
| comparator_offset_high and _low, 3 sigma about the mean, 30 samples | within 60 mV | 29.8 and 30.3 mV (CI) | | | met |
| offset_systematic (project rows), no mismatch | within 20 mV | 0.73 mV (CI) | 0.73 mV (CI) | 1.03 mV (CI) | met |
| stability_differential and _common_mode, least phase margin | at least 60 and 45 deg | 69.4 and 102.2 deg (CI) | 67.7 and 99.1 deg (CI) | 70.3 and 104.7 deg (CI) | met |
| bias_startup | at most 5 us | 1.07 us (CI) | 0.75 us (CI) | 1.35 us (CI) | met |
| noise_estimate (stretch, no limit) | | 277 uV rms (CI) | 239 uV rms (CI) | 316 uV rms (CI) | estimate |
| sndr, logic and flow rows | | | | | pending (not built) |

CI time: 99 minutes on 8 cores against the 45 asked, with 744 CPU-minutes (run of d4e8729). CPU time of
each bench in that run, from the operating system: convert 12,868 s at tt (the whole record: four chunks of
2,640 to 2,698 s, the three stage benches and the delta run), 4,764 s at slow and 4,961 s at fast (one
chunk each); gainsolve 4,382, 4,220 and 4,490 s; psrr 1,973, 1,842 and 2,083 s; settle 499, 473 and 520 s
(tt, slow, fast). The plain decks (noise, offset, stability, startup) print no CPU time; together they are
the remaining 26 CPU-minutes or so. The converter took 121 CPU-seconds a clock period with its 2 us start
counted, at each corner.

The converter deck used to stop with "timestep too small" at an early clock edge. The cause was one
Newton iterate at a clock edge that overflowed to NaN: ngspice retries a rejected step from the last
iterate, so every retry failed down to the minimum step. The deck now limits its step to 0.1 ns, and a
16-sample chunk ran to its end at tt, slow and fast (scratch runs of 2026-12-20, about 2,400 CPU-seconds
each at reltol 1e-3; the same chunks at 1e-4 gave the same decisions in every stage). The circuit is
unchanged and the cure is not proven: the iterates still overshoot at the edges and recover.
The experiments are in the design failures notes, "Time step collapse at the clock edges"; `make
clock-stop` runs the reduced deck of the clock generator alone, which still stops with 2 ns steps.
Because a chunk costs about 40 CPU-minutes, CI converts the whole 64-sample record at tt, where
convert_typical and analog_power are judged, and one 16-sample chunk at slow and fast, where
ideal_rms_lsb is printed over those 16 samples only. The 30 CPU-seconds a period asked at slow is not
met (about 110 with the start counted). `make sweep-convert` converts the whole record at slow and fast,
outside CI.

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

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

RESULTS_TABLE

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

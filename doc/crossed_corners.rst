Crossed corners
===============

The locked corners pair each process extreme with the supply and temperature that slow it or speed it
further. Slow is ss at 1.08 V and -40 C with worst-case passives, and fast is ff at 1.32 V and 85 C with
best-case passives. The specification's range of 1.08 to 1.32 V and -40 to 85 C also allows the crossings
below, where a block can fail even though both locked extremes pass. Each crossing was run once, outside
CI, on the schematic, with the shortest bench that holds each block. The locked corners are not changed.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 14 40

   * - Crossing
     - Transistors
     - vdd and vddd
     - Temperature
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.32 V
     - 85 C
     - wcs
   * - ff_cold
     - ff
     - 1.08 V
     - -40 C
     - bcs
   * - ff_wcs
     - ff
     - 1.2 V
     - 27 C
     - wcs
   * - ss_bcs
     - ss
     - 1.2 V
     - 27 C
     - bcs

The design contains no bipolar device, so the hbt corner, which is set with the passives, has nothing to
act on.

Configuration
-------------
The crossings are held in ``signoff/crossed/crossed.toml``, which includes ``signoff/adc.toml`` and adds
the four corners. It lies in a subfolder, so the Makefile's ``signoff`` target, which runs every
``signoff/*.toml`` except the limits files, never reads it, and CI runs exactly what it ran before. The
configuration is only used with ``signoff sim``. ``signoff validate`` reads it as valid and ``signoff lock``
passes with it in place.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Target
     - Runs
   * - ``make crossed``
     - startup, offset (no mismatch), stability and settle at the four crossings, two simulations at a time
   * - ``make crossed-psrr``
     - psrr at the four crossings, one crossing at a time (each runs its quiet and rippled decks together)
   * - ``make crossed-convert``
     - convert (one 16-sample chunk) at the four crossings, two crossings side by side, each running its
       delta deck, three stage decks and the chunk one after another

The convert bench normally runs its three stage decks and the chunk together. ``RADIX_WORKERS`` caps the
simulations it runs side by side, so that the crossings can run beside other work on the shared cores.

Results
-------
Every run is of commit 8360a12, whose cells are those of 1c5bec2, and was made on 2026-12-21. The
limits are the specification's, except the systematic offset rows, which are the project's own. The
specification judges convert_typical and analog_power at tt alone, so at a crossing they are only
compared. The commands were:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Benches
     - Command
   * - startup, offset, stability, settle
     - ``make crossed``
   * - convert at ss_hot and ff_cold
     - ``RADIX_WORKERS=1 signoff sim signoff/crossed/crossed.toml convert --corner ss_hot,ff_cold -j 1
       --out build/crossed-convert-a``
   * - convert at ff_wcs and ss_bcs
     - the same with ``--corner ff_wcs,ss_bcs --out build/crossed-convert-b``, beside the first
   * - psrr
     - ``make crossed-psrr``

The two convert commands together ran what ``make crossed-convert`` runs, split so that the second could
start once a diagnostic deck had finished. psrr ran after the converter.

.. list-table::
   :header-rows: 1
   :widths: 10 12 38 20 20

   * - Crossing
     - Bench
     - Figures
     - Limit
     - Result
   * - ss_hot
     - startup
     - 1.42 us after the 10 ns ramp, 0 us after the 100 us ramp, ib1 20.3 uA
     - bias_startup, at most 5 us
     - met
   * - ff_cold
     - startup
     - 0.62 us and 0 us, ib1 16.4 uA
     - bias_startup, at most 5 us
     - met
   * - ff_wcs
     - startup
     - 1.17 us and 0 us, ib1 16.9 uA
     - bias_startup, at most 5 us
     - met
   * - ss_bcs
     - startup
     - 1.00 us and 0 us, ib1 21.1 uA
     - bias_startup, at most 5 us
     - met
   * - ss_hot
     - offset
     - +0.44 mV high, -0.44 mV low
     - offset_systematic (project), within 20 mV
     - met
   * - ff_cold
     - offset
     - +1.03 mV and -1.03 mV
     - offset_systematic (project), within 20 mV
     - met
   * - ff_wcs
     - offset
     - +1.03 mV and -1.03 mV
     - offset_systematic (project), within 20 mV
     - met
   * - ss_bcs
     - offset
     - +0.44 mV and -0.44 mV
     - offset_systematic (project), within 20 mV
     - met
   * - ss_hot
     - stability
     - 69.6 deg differential, 103.2 deg common mode
     - at least 60 and 45 deg
     - met
   * - ff_cold
     - stability
     - 68.5 and 101.0 deg
     - at least 60 and 45 deg
     - met
   * - ff_wcs
     - stability
     - 71.0 and 103.7 deg
     - at least 60 and 45 deg
     - met
   * - ss_bcs
     - stability
     - 68.0 and 99.0 deg
     - at least 60 and 45 deg
     - met
   * - ss_hot
     - settle
     - 0.0088 % (A 0.0088, B 0.0028, C 0.0083, D 0.0069)
     - settling, at most 0.1 %
     - met
   * - ff_cold
     - settle
     - 0.160 % (A 0.160, B 0.0007, C 0.0118, D 0.0215)
     - settling, at most 0.1 %
     - missed, a read error of the bench (see below)
   * - ff_wcs
     - settle
     - 0.0088 % (A 0.0088, B 0.0037, C 0.0076, D 0.0041)
     - settling, at most 0.1 %
     - met
   * - ss_bcs
     - settle
     - 0.0137 % (A 0.0036, B 0.0008, C 0.0094, D 0.0137)
     - settling, at most 0.1 %
     - met

   * - ss_hot
     - psrr
     - 0.114 mV input-referred
     - supply_ripple, at most 0.78 mV
     - met
   * - ff_cold
     - psrr
     - 0.112 mV
     - supply_ripple, at most 0.78 mV
     - met
   * - ff_wcs
     - psrr
     - 0.117 mV
     - supply_ripple, at most 0.78 mV
     - met
   * - ss_bcs
     - psrr
     - 0.106 mV
     - supply_ripple, at most 0.78 mV
     - met
   * - ss_hot
     - convert
     - 0.559 LSB rms against an ideal quantizer, 1.196 mW, stage 1 fit 0.073 mV
     - 1.0 LSB and 1.2 mW at tt
     - within both
   * - ff_cold
     - convert
     - 0.612 LSB, 0.808 mW, stage 1 fit 0.087 mV
     - 1.0 LSB and 1.2 mW at tt
     - within both
   * - ff_wcs
     - convert
     - 0.612 LSB, 0.978 mW, stage 1 fit 0.068 mV
     - 1.0 LSB and 1.2 mW at tt
     - within both
   * - ss_bcs
     - convert
     - 0.612 LSB, 1.076 mW, stage 1 fit 0.119 mV
     - 1.0 LSB and 1.2 mW at tt
     - within both

The offset figures are the successive-approximation search's resolution steps, so the same values recur.
The phase margins lie within the spread of the locked corners (67.7 to 70.3 deg differential), as do the
start-up times (0.75 to 1.35 us).

The convert bench's stage decks also print each stage's solved gain beside its directly measured one.
Their difference is 0.126 % at ss_hot and 0.104 % at ff_wcs, worst of stages 1 to 3, against 0.011 % at
ff_cold and 0.004 % at ss_bcs. The two larger values are at the crossings with worst-case passives. The
gain_solve row takes its figure from the gainsolve bench, which was not run here. Its limit is 0.3 %, and
that bench read 0.043 to 0.061 % at the locked corners. At ss_hot the converter draws
1.196 mW, just under the 1.2 mW that the specification sets at tt.

Settling at ff_cold
-------------------
The settle figure at ff_cold comes from the first judged sample, configuration A at +0.35 V. Its three reads,
8 ns, 4 ns and 0.05 ns before phi2e falls, were 0.291133, 0.291118 and 0.291105 V. Two nearly equal steps
make the three-point extrapolation of the final value divide by their small difference, and it returned
0.290640 V, 465 uV below the last read. The other judged sample of A, at -0.35 V, read 0.0001 %.

The deck was rerun with a 0.2 ns step limit in place of the bench's 10 ns, with sample 8's amplify phase
held 290 ns past its end, and with the summing nodes, the amplifier's tail, first-stage and common-mode
feedback nodes, vdda, vcm and vcmi saved. On this grid the same three reads were 0.2911072, 0.2911064 and
0.2911064 V, flat to 0.1 uV over the last 6 ns, and the extrapolated error was 0.0000 %. In the 290 ns of
held amplify phase the residue moved 5.8 uV (0.002 %), following the output common mode, which was still
rising from 0.5869 V to 0.5874 V. Samples 0 to 8, all in A, read at most 0.0042 % on the fine grid. The amplifier
rings once after the step (0.2938 V at 18 ns before the read, 0.2910 V at 14 ns) and is settled 8 ns before
the read.

In the bench's run, ngspice took steps of 2.6, 4.8 and 3.3 ns across the last 11 ns of the amplify phase,
and the reads are interpolated on them. That run's waveform lies 26 uV above the fine one 8 ns before the
read and 12 uV above it at 4 ns, about reltol times the residue (29 uV at 1e-4), so the steps that the
extrapolation saw (-15 and -13 uV) are almost wholly this error. The stage settles at ff_cold, and the figure is an error of the
read. The proposed fix is in the bench, not in the cells. The settle deck should limit the time step near the
end of each amplify phase (0.2 ns or less over the last 10 ns), so that its three reads are computed
points. The whole deck, rerun unchanged but for a 0.2 ns step limit, read 0.0128 % worst (A at -0.35 V)
and took 577 user CPU-seconds against 471 at 10 ns. A limit over the read windows alone would cost less.
The gainsolve, psrr and convert stage decks use the same 10 ns limit and read residues the same way, so
their figures may carry errors of this size too. That was not checked here.

Rerun on the repaired common-mode loop
--------------------------------------
The stage benches were run again at the four crossings after ota_cal's common-mode loop was repaired and
the ladder taps were held through the power-up (``signoff sim signoff/crossed/crossed.toml settle
stability --corner ss_hot,ff_cold,ff_wcs,ss_bcs --samples 0 -j 4`` on commit ffe8a31, 2026-12-21). The
settle bench now also ends on a closing sample.

.. list-table::
   :header-rows: 1
   :widths: 12 44 22 22

   * - Crossing
     - settle, worst per configuration, and the common mode's move
     - stability, differential and common mode
     - Result
   * - ss_hot
     - 0.0136 % (A 0.0136, B 0.0050, C 0.0115, D 0.0024), 0.074 mV
     - 68.1 and 104.5 deg
     - met
   * - ff_cold
     - 0.0215 % (A 0.0075, B 0.0003, C 0.0212, D 0.0215), 0.063 mV
     - 67.1 and 102.3 deg
     - met, but C and D miss the project's 2e-4
   * - ff_wcs
     - 0.0155 % (A 0.0155, B 0.0045, C 0.0100, D 0.0007), 0.044 mV
     - 69.4 and 104.5 deg
     - met
   * - ss_bcs
     - 0.0763 % (A 0.0053, B 0.0015, C 0.0763, D 0.0161), 0.046 mV
     - 66.5 and 102.1 deg
     - met, but C misses the project's 2e-4

The specification's settling and stability rows and the project's common-mode move hold at every
crossing. The project's every-configuration settling row (settling_every_configuration, 2e-4) misses at
ff_cold and ss_bcs, as it does at the locked tt and slow corners (signoff/pending). The read error found at
ff_cold above no longer shows (A reads 0.0075 %), but the bench still reads its tails from a 10 ns step
limit.

Rerun with the reads on computed points
---------------------------------------
The settle deck now makes ngspice compute a point at each of its reads, and holds cmfb at its refresh
level through the power-up (Design failures, "Settle reads between distant time points" and "Common mode
at the start of every stage deck"). Settle was run again at the four crossings (``signoff sim
signoff/crossed/crossed.toml settle --corner ff_cold,ss_bcs,ss_hot,ff_wcs --samples 0 -j 2``, commit
cd0255b, 2026-12-21).

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Crossing
     - settle, worst per configuration
     - common mode's move, worst configuration
   * - ss_hot
     - 0.0193 % (A 0.0042, B 0.0010, C 0.0193, D 0.0162)
     - 0.047 mV (B)
   * - ff_cold
     - 0.0016 % (A 0.0011, B 0.0009, C 0.0016, D 0.0012)
     - 0.070 mV (B)
   * - ff_wcs
     - 0.0207 % (A 0.0076, B 0.0013, C 0.0207, D 0.0198)
     - 0.054 mV (B)
   * - ss_bcs
     - 0.0018 % (A 0.0006, B 0.0006, C 0.0018, D 0.0018)
     - 0.051 mV (B)

The misses at ff_cold and ss_bcs above were errors of the reads. Every configuration now settles to 2e-4
at three crossings, and ff_wcs misses by 0.0007 points in C at +0.15 V. There the residue rings at about
70 MHz after the step: 195 uV above its last read 8 ns before it, 42.5 uV below it 4 ns before, and 1.4 uV
below it 0.1 ns before. The two steps have opposite signs, so the bench bounds the error by the last step
(42.5 uV) instead of extrapolating. The last two swings, 472 uV 11 ns before the read and 42.5 uV, shrink
by a factor of 11, which puts the next at about 4 uV. The row
stays listed (signoff/pending, crossed_settling) because the bench's rule is kept as it is.

Not run
-------
The noise and gainsolve benches were not run at the crossings, so the gain_solve, memory, toggle and
toggle_cd rows and the noise estimate have no figure there. The comparator's mismatch rows (30 samples)
were left out with ``--samples 0``, and psrr ran on the nominal netlist only. No crossing was run on an
extracted netlist, as no block is drawn yet. The convert row and the sndr rows have no model to compare
with. The converter converted one 16-sample chunk at each crossing, not the whole record. Stability was not rerun
after the cmfb preset, which is a bench change that the stability deck does not use.

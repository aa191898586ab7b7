Crossed corners
===============

The locked corners pair each process extreme with the supply and temperature that slow it or speed it
further: slow is ss at 1.08 V and -40 C with worst-case passives, and fast is ff at 1.32 V and 85 C with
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
All runs are of commit 8360a12 (cells as at 1c5bec2), made on 2026-12-21. The short benches ran as
``make crossed``. The limits are the specification's, except the systematic offset rows, which are the
project's own. The rows of convert other than those shown, and analog_power, are judged at tt alone in
sign-off, so at a crossing they are only compared.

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

The offset figures are the successive-approximation search's resolution steps, so the same values recur.
The phase margins lie within the spread of the locked corners (67.7 to 70.3 deg differential), as do the
start-up times (0.75 to 1.35 us).

Settling at ff_cold
-------------------
The settle figure at ff_cold comes from the first read sample, configuration A at +0.35 V. Its three reads,
8 ns, 4 ns and 0.05 ns before phi2e falls, were 0.291133, 0.291118 and 0.291105 V. Two nearly equal steps
make the three-point extrapolation of the final value divide by their small difference, and it returned
0.290640 V, 465 uV below the last read. The other judged sample of A, at -0.35 V, read 0.0001 %.

The deck was rerun with a 0.2 ns step limit in place of the bench's 10 ns, with sample 8's amplify phase
held 290 ns past its end, and with the summing nodes, the amplifier's tail, first-stage and common-mode
feedback nodes, vdda, vcm and vcmi saved. On this grid the same three reads were 0.2911072, 0.2911064 and
0.2911064 V, flat to 0.1 uV over the last 6 ns, and the extrapolated error was 0.0000 %. In the 290 ns of
held amplify phase the residue moved 5.8 uV (0.002 %), following the output common mode, which was still
rising from 0.5869 V to 0.5874 V. Samples 0 to 8 of A read at most 0.0042 % on the fine grid. The amplifier
rings once after the step (0.2938 V at 18 ns before the read, 0.2910 V at 14 ns) and is settled 8 ns before
the read.

In the bench's run, ngspice took steps of 2.6, 4.8 and 3.3 ns across the last 11 ns of the amplify phase,
so each read is interpolated on a step whose own truncation error is about reltol times the residue (29 uV
at 1e-4), which is the size of the steps that the extrapolation saw. The stage settles at ff_cold, and the
figure is an error of the read. The bench should limit the time step near the end of each amplify phase
(0.2 ns or less over the last 10 ns) so that its three reads are computed points. The rerun at a 0.2 ns
limit over the whole deck took 298 user CPU-seconds for 0.85 us against 471 for the bench's 0.955 us at 10 ns,
though the two ran with different loads beside them. The same read error may add to the figures of the
other benches that read residues from this deck (gainsolve and psrr), which was not checked here.

Not run
-------
The psrr bench and the noise and gainsolve benches were not run at the crossings. The comparator's
mismatch rows (30 samples) were left out with ``--samples 0``. No crossing was run on an extracted netlist,
as no block is drawn yet. The model rows (convert's code_rms_lsb and sndr) have no model to run.

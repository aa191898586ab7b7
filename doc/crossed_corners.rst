Crossed corners
===============

The locked corners pair each process extreme with the supply and temperature that push it further, and
they stay as they are. The crossings cover the rest of the specification's range, where a block can fail
although both locked extremes pass: ss hot at 1.32 V and 85 C with worst-case passives (ss_hot), ff cold
at 1.08 V and -40 C with best-case passives (ff_cold), and each process against the other extreme of the
passives at 1.2 V and 27 C (ff_wcs and ss_bcs). They run outside CI, on the schematic, from
``signoff/crossed/crossed.toml`` with ``make crossed`` (startup, offset, stability and settle), ``make
crossed-psrr`` and ``make crossed-convert`` (one 16-sample chunk).

Results
-------
The limits are the specification's, except the systematic offset and the common-mode move, which are the
project's own. The converter's figures are judged at tt alone, so at a crossing they are only compared.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Bench (limit)
     - ss_hot
     - ff_cold
     - ff_wcs
     - ss_bcs
   * - startup, after the 10 ns ramp (at most 5 us)
     - 1.42 us, met
     - 0.62 us, met
     - 1.17 us, met
     - 1.00 us, met
   * - offset, systematic (within 20 mV)
     - +/-0.44 mV, met
     - +/-1.03 mV, met
     - +/-1.03 mV, met
     - +/-0.44 mV, met
   * - stability, differential and common mode (at least 60 and 45 deg)
     - 68.1 and 104.6 deg, met
     - 67.2 and 102.4 deg, met
     - 69.5 and 104.6 deg, met
     - 66.6 and 102.4 deg, met
   * - settle, worst error and common-mode move (at most 0.1 % and 0.2 mV)
     - 0.0183 % and 0.065 mV, met
     - 0.0015 % and 0.081 mV, met
     - 0.0232 % and 0.041 mV, met (C and D miss 2e-4)
     - 0.0010 % and 0.052 mV, met
   * - settle, output common mode from vcm (within 10 mV)
     - +5.6 mV, met
     - -1.0 mV, met
     - -2.7 mV, met
     - +5.3 mV, met
   * - psrr, input-referred (at most 0.78 mV)
     - 0.114 mV, met
     - 0.112 mV, met
     - 0.117 mV, met
     - 0.106 mV, met
   * - convert, against an ideal quantizer and power (1.0 LSB and 1.2 mW at tt)
     - 0.559 LSB and 1.196 mW, within
     - 0.612 LSB and 0.808 mW, within
     - 0.612 LSB and 0.978 mW, within
     - 0.612 LSB and 1.076 mW, within

Startup, offset, stability and settle ran on the cells of commit 59ca23c (``make crossed``, 2026-12-22),
psrr and convert on the earlier cells of commit 8360a12 (2026-12-21), before the references were held
still and the output common mode centred. They were not rerun on the present cells.

ff_wcs misses the project's 2e-4 for every configuration in C and D at +0.15 V (0.0232 and 0.0212 %).
The bench bounds a tail that still rings by its last step, and on the earlier cells the residue rang at
about 70 MHz there. This is listed in signoff/pending as crossed_settling. Earlier misses at ff_cold and ss_bcs were read errors of the
bench, which now reads on computed points (Design failures, "Settle reads between distant time points").
At ss_hot the earlier converter drew 1.196 mW, just under the 1.2 mW that the specification sets at tt.
The noise and gainsolve benches and the comparator's mismatch samples were not run at the crossings.

Design review
=============

The plan was reviewed before any circuit work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it by hand and with small behavioural models,
ran no circuit simulation, and reported only faults they could show. A second review of the plan added the
cases numbered S1 to S5. Every case is listed with the change it caused and the test or run that covers it.
Where that test comes with a part not built yet, the row says so, and the part is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With nominal radix-2 weights and 40 dB amplifiers (A = 100, x = 1 to 2) the codes differ from an ideal
       quantizer by 1.0 to 1.35 LSB rms at typical, 1.9 LSB at 35 dB.
     - breaks convert_typical
     - The typical row uses stage 1 to 3 weights from the gains solved on transistors at that corner, and
       the nominal-weight figure is printed beside it.
     - convert bench: ``ideal_rms_lsb`` and ``nominal_rms_lsb``
   * - R2
     - Gains near 1.95 leave about 228 levels. Rounding the corrected sum to eight bits quantizes twice and
       costs 1 to 2 dB of SNDR.
     - breaks sndr
     - The correction keeps two fractional bits (code[9:0]) and rounds once.
     - ``radix.pipeline.output_word`` and its tests; the bit-exact check against the RTL comes with the
       calibration engine (pending)
   * - R3
     - A quarter-width reference pair on refp/refn is steered at ss, -40 C: threshold 114 to 169 mV
       against 100 mV.
     - breaks comparator_offset_high and _low
     - Thresholds come from rppd ladder taps, and the comparator's threshold pair equals its signal pair.
     - offset rows (30 samples) and the project rows offset_systematic_high and _low (every corner, 20 mV)
   * - R4
     - Summing-node switch parasitics differ between configurations, and C3's switch joins in D: 5 fF moves
       the solved gain by -0.2 to -0.36 %.
     - breaks gain_solve
     - The solve carries a fixed parasitic delta_k per configuration, taken from the netlist by an AC run of
       mdac_cal at the corner, which is the extracted layout since the core was drawn.
     - gainsolve bench, which prints the delta_k it used; sumcap holds the summing node to 1.5 units in
       every configuration (summing_node_capacitance)
   * - R5
     - If B only just settles to 0.1 %, C and D settle to 2.5e-4 and 5.4e-4 and bias R_CD.
     - breaks gain_solve at slow
     - Every configuration is to settle to 2e-4 in the 23 ns window, held at every corner as the project
       row settling_every_configuration.
     - settle bench, printing every configuration's error (0.0086 %, 0.0052 % and 0.0039 % at tt, slow
       and fast in ``signoff sim`` of commit cd0255b, met)
   * - R6
     - k and s launched from one clock edge change inside a sample of one parity.
     - breaks sndr in silicon
     - stage_logic takes k and s into flip-flops on the rising edge of its own early sampling phase.
     - gainsolve run that toggles S every sample (``toggle_pct``); logic bench assertions come with the
       calibration engine (pending)
   * - R7
     - Output offset differs between configurations, so sums of back-end codes are biased.
     - breaks sndr
     - Accumulate abs(code - m_k) with a running mean per configuration.
     - comes with the calibration engine and the model (pending)
   * - R8
     - With gain 1.25 in C and D the back-end step is 1.6 LSB input-referred, SNDR 44.8 dB while K = 1.
     - breaks sndr if K = 1 recurs
     - K = 1 runs once per stage at start-up.
     - comes with the model bench (pending)
   * - R9
     - cap_cmim with m = 4 shares one mismatch draw.
     - breaks gain_solve_mismatch
     - Every unit capacitor is its own instance.
     - ``tests/test_cells.py`` fails on an m on any cap_cmim in cells/; gain_solve_mismatch
   * - R10
     - 200 uA per calibrated amplifier cannot give 120 MHz crossover with 60 deg at slow.
     - costs margin
     - 260 uA in stages 1 and 2.
     - stability, settling and analog_power rows
   * - R11
     - Estimator targets of 3e-4 and 7e-4 cost 0.27 % per stage.
     - costs margin
     - Targets 2.2e-4 (R_CD) and 5e-4 (R_AB).
     - comes with the model bench (pending)
   * - R12
     - Long offset ramps and gain runs put CI at 31 to 50 minutes.
     - costs margin
     - Offset by successive approximation; one period per configuration and level after warm-up.
     - CI wall time recorded with the results table
   * - R13
     - 23 ns phases with 1 ns non-overlap add to 48 ns, not 50.
     - cosmetic
     - 24 ns phases.
     - clkgen in every stage bench
   * - S1
     - After start-up A and B alternate every sample. A 2.5 MHz tone (fs/8) gives A and B different input
       sets, and the engine reads R_AB = 1.47 where it is 1.01. A noise-like input needs far longer
       accumulation than 2^20 samples shared by 12 configurations.
     - breaks calibration on real signals
     - The engine is to toggle S in blocks of pseudo-random length and to accumulate until a noise-like
       input meets 2.2e-4 on R_CD.
     - comes with the calibration engine: logic bench with a 2.5 MHz tone and a noise-like input (pending)
   * - S2
     - OTA offset reaches the residue as (8 + x)/4 in A and 2 + x in B, so alternating A and B turns a 4 mV
       offset into an fs/2 tone of about 1.5 mV.
     - breaks sndr
     - The output correction is to subtract each configuration's offset, from the differences of m_k, and
       the model is to carry a 3-sigma OTA offset from a mismatch run.
     - comes with the calibration engine and the model (pending)
   * - S3
     - k and s launched on the clock edge that starts phi1 race the latches of stages 1 and 3.
     - breaks calibration
     - k and s are taken on the rising edge of each stage's early sampling phase, and the engine is to
       launch them on the edge that starts that stage's amplify phase, half a period ahead. The benches
       launch them that way.
     - gainsolve toggled run; the constrained path comes with the engine's flow (pending)
   * - S4
     - With a quiet input the accumulators hold zero or a few counts, and the engine loads a meaningless
       gain.
     - breaks calibration
     - The engine is to load a solution only if every accumulator passes a set minimum and the result is
       plausible, and to keep the last weights otherwise.
     - comes with the calibration engine: a silent-input case in the logic bench (pending)
   * - S5
     - With zero input both halves are alike, so ripple moves them together and the supply bench passes by
       symmetry.
     - hides supply_ripple failures
     - The psrr bench runs near-full-scale residues of both signs, 20 samples walking through every
       ripple phase. The 3-sigma amplifier mismatch case is not run yet.
     - psrr bench; the mismatch case is listed as psrr_mismatch in signoff/pending

Review of the first converter
-----------------------------

The first converter on the schematic was reviewed against its own waveforms at tt: the stage 1 gain deck
was rerun with the summing nodes, plates and outputs saved, and its netlists were read against them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The stage has memory. Its outputs were still 2 to 7 mV apart when the summing node opened, and the
       residue carried 1.3e-3 (A) to 3.5e-3 (B) of the previous residue. Read through the gain bench's
       order, this took R_CD to 1.00057 against about 1.0023 and the solved gain 1.3 to 1.7 % off.
     - breaks gain_solve and the calibration
     - ota_cal shorts both its outputs and its first-stage outputs while the stage samples. The gain
       bench reads each configuration after a repeat of the same configuration and level.
     - gainsolve prints ``memory_pct`` and ``toggle_pct``; project rows memory and toggle, at most
       0.05 % at every corner
   * - L2
     - Unused plates float. Leaving B, C3's top plate was cut off before its bottom plate was parked and
       fell to 0.048 V, and C1 and C2 floated through the whole of B.
     - breaks calibration at fast
     - Every unused top plate is held at vcmi, and every unused bottom plate at refn (p half) or refp
       (n half), so that parking moves no common-mode charge into vcmi.
     - gainsolve at every corner, whose toggled run alternates A and B with residues near full scale
   * - L3
     - reltol 1e-3 moved G_B by 0.2 % and R_CD from 1.00057 to 1.00112.
     - masks gain_solve
     - Gain benches stay at reltol 1e-4.
     - Design failures, "Simulator tolerance and the gain figures" (a run at 1e-5 agrees within 1e-5 on
       R_CD)
   * - L4
     - The converter deck stopped with "timestep too small" at the supply node at a clock edge.
     - blocks convert_typical
     - The deck limits its step to 0.2 ns from the first clock on (0.1 ns while its power-up was under
       the limit), and a chunk that still stops runs once more at 0.1 ns. The stop was one Newton
       iterate at a clock edge that overflowed to NaN, after which every retry started from it; with 5
       to 15 ps steps the iterates at each rising edge still overshoot to -4 V in clkgen and -15 V in the
       comparators and recover. The circuit is unchanged and the cure is not proven.
       Design failures, "Time step collapse at the clock edges" and "Converter step limit of 0.2 ns".
     - convert at tt, slow and fast (one 16-sample chunk each) in CI
   * - L5
     - The converter cost about 55 CPU-seconds a clock period at tt, so three corners did not fit CI.
     - blocks every-corner rows
     - KLU in every transient deck, reltol 1e-3 in the converter deck alone, power-up as a transient
       operating point outside the step limit, and a 0.2 ns limit. Not met: about 50 CPU-seconds a
       period at slow against 30 (signoff/pending, converter_cost).
     - convert prints ``cpu_s_per_period`` (CPU time of its chunks, from the operating system) and
       each Python bench prints its simulations' CPU seconds; Design failures, "Simulation cost of the
       whole converter"

Review of the repaired converter
--------------------------------

The repaired schematic was reviewed against two reruns on it: settle at slow, and one 16-sample converter
chunk at tt with every stage's residue, the phases and both supplies saved. A second reading of the
repairs added N6 to N10.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The convert bench read each input at the 50 % point of phi1e's fall, but stage 1 samples about
       0.4 ns earlier at tt and 0.7 ns at slow. Against those inputs stage 1's residue fitted to 2.46 mV
       rms, so ideal_rms_lsb mostly measured the bench's timing.
     - masks convert_typical
     - Each input is read at the pins at the fall of stage 1's summing-node reset control less one
       aperture delay per record, fitted by least squares to stage 1's residue, and the ideal quantizer
       takes those values.
     - convert at every corner prints ``aperture_ps`` and ``stage1_fit_mv`` beside ``ideal_rms_lsb``;
       ``radix.aperture`` and its tests (known delay of either sign, a wrong instant, garbled input, a
       missing node)
   * - N2
     - sndr_db was computed on code[9:2], which quantizes the record twice.
     - misreads sndr
     - Spectra are computed on code[9:0]. Only the whole 64-sample record is coherent, so the figure is
       printed where the whole record is converted.
     - ``make sweep-convert``; the model bench (pending)
   * - N3
     - At slow the output common mode of ota_cal is still rising at the end of amplify, and each residue
       drifts with it (settle reads 0.466 % in D).
     - breaks settling at slow; biases R_CD at slow
     - Two causes were found. The benches started with the ladder taps 90 mV low, and vcm crept up through
       every deck, so the taps are now held through the power-up. The refresh switches were 280 kohm at
       mid-rail at slow, so they are 5 um transmission gates with equal halves, and the sense and refresh
       capacitors are 60 fF (Design failures, "Ladder taps at power-up" and "Refresh switches of the
       common-mode loop"). The settle deck's earlier reads had been interpolated between points up to
       3.6 ns apart, which made most of the 0.11 % left at slow, so every read is now a computed point,
       and cmfb is held at its refresh level through the power-up (Design failures, "Settle reads
       between distant time points" and "Common mode at the start of every stage deck").
     - settle at every corner prints ``cm_move_mv`` and every configuration's error; stability prints
       the common-mode loop's margin. Settling reads 0.0086, 0.0052 and 0.0039 % at tt, slow and fast
       (``signoff sim`` of commit cd0255b), met
   * - N4
     - The toggled-S run started after a D sample, so A's toggled gain mixed a D-to-A change into
       toggle_pct.
     - misreads toggle
     - Each toggled run is led by two alternating samples, so every read follows the other member of its
       pair. The static blocks are read after the memory blocks, where the output common mode has come
       close to its final level (Design failures, "Static gains read while the common mode settles").
     - gainsolve ``toggle_pct``; project row toggle at every corner (0.0084, 0.0235 and 0.0184 % at tt,
       slow and fast in ``signoff sim`` of commit c33bfa4)
   * - N5
     - CI took 99 minutes and 744 CPU-minutes with the converter at tt only; a chunk spent 20,017 of its
       33,200 points in its 2 us start under the 0.1 ns step limit.
     - blocks every-corner rows and the mismatch run
     - Power-up runs as ngspice's transient operating point, so the step limit applies from the first
       clock. Stage decks load the stage under test with the next stage's input network alone.
     - each bench prints its CPU seconds; CI wall and CPU time with the results in the README
   * - N6
     - The budget gave the model and the faults no CPU time at three corners.
     - breaks the budget
     - The budget table holds the model at three corners and four faults.
     - CPU minutes per bench beside the budget table in the README; the model is pending
   * - N7
     - The start lever was smaller than claimed, because cost per point differs between decks.
     - costs margin
     - Measured with the power-up moved out of the step limit.
     - convert prints ``cpu_s_per_period`` at every corner
   * - N8
     - Inputs read from the sampled plates would hide the sampling switch's distortion.
     - hides an error that breaks sndr
     - Inputs are read at the pins. The model's sampling term comes with the model.
     - convert (``aperture_ps``, ``stage1_fit_mv``); the model bench (pending)
   * - N9
     - A 2 mV common-mode move over the second half of amplify uses the whole 2e-4 settling allowance.
     - breaks 2e-4 settling at slow
     - Budget of 0.2 mV over the last 8 ns of amplify, held at every corner as the project row
       common_mode_move.
     - settle ``cm_move_mv``: 0.067, 0.199 and 0.051 mV at tt, slow and fast (``signoff sim`` of commit
       cd0255b), met at slow with 1 % to spare; larger sense and refresh capacitors (80 and 100 fF) slowed
       the loop and raised it to 0.24 and 0.34 mV
   * - N10
     - No run alternated C with D as the engine does at K = 1, and the solved gain moves 8.2 times
       R_CD's error.
     - breaks the calibration while gain_solve passes
     - gainsolve runs C and D alternating, led by two alternating samples, and compares R_CD with its
       static value.
     - gainsolve ``toggle_cd_ppm``; project row toggle_cd (at most 50 ppm) at every corner, met once
       the references held still (23.7, 34.1 and 31.8 ppm at tt, slow and fast in ``signoff sim`` on
       commit 59ca23c; V1)

Review of the corners work
--------------------------

The schematic after the common-mode repair was reviewed against reruns of stage 3 at fast and tt and
stage 1 at slow with vcm, vcmi, the taps and cmfb saved, one converter chunk at tt, and the settle and gain
decks at three values of trtol. A second reading of those findings added W1 to W4.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Bootstrapped switches closing on vcm took about 27 fC each from its 10 kohm tap, so at K = 1 vcm
       fell 15 mV over 15 periods at fast, the taps followed, and toggle_cd read 67.5 ppm.
     - breaks toggle_cd; biases every gain read
     - The zero levels short the two halves' plates, C1 is reset from the amplifier's shorted outputs by
       bootstrapped switches, and the refresh capacitors charge from refp and refn, so nothing closes on
       vcm or a tap (Design failures, "Charge taken from vcm and the taps" and "Plate pairs shorted
       across the halves").
     - gainsolve and convert print ``reference_move_mv``, held to 1 mV at every corner by the project
       rows reference_move_gain and reference_move_convert; toggle_cd at every corner
   * - V2
     - The output common mode settled 17 to 22 mV above vcm at every corner.
     - costs swing at slow
     - The output sources are 3.5 times the bias diode in place of 4.5 (Design failures, "Output common
       mode above vcm").
     - settle prints ``cm_offset_mv``, held within 10 mV by the project row common_mode_centre
   * - V3
     - Three warm-up samples left the output common mode moving by several millivolts through the reads.
     - biases the mismatch samples
     - Every stage deck warms up for ten samples, the first eight at reltol 1e-3 (Design failures,
       "Common mode at the start of every stage deck").
     - settle, gainsolve and psrr print the output common mode at their first and last reads
   * - V4
     - A stage deck spends most of its points near the phase edges, and trtol 14 or 30 moved R_CD by 8
       to 14 ppm on the corners' gain deck.
     - costs CI time
     - Each deck keeps trtol 7 unless a check run at 7 on the same sequence shows that no printed figure
       moves by more than a tenth of its budget (Design failures, "trtol of each deck").
     - the check runs in Design failures; CPU minutes per bench in the README
   * - V5
     - The failure notes and the crossed-corners note read as logs.
     - costs the reader
     - Each failure note gives what failed, why and the fix in at most eight lines, and the crossed
       corners fit one table.
     - read at review
   * - V6
     - The converter is limited by its own quantization: an ideal pipeline with the measured gains gives
       47.1 dB on the same 64 inputs against 46.21 dB on transistors.
     - leaves the stretch row out of reach
     - Stages 4 to 6 are to take fixed weights equal to their designed gain, and the model is to print an
       ideal pipeline's SNDR beside its own.
     - the model bench (signoff/pending, model)
   * - W1
     - With the output common mode 10 mV from vcm, plates moved between output-level nodes and vcm carried
       about 15 fC a period into vcm.
     - breaks V1
     - No plate moves to vcm: the refresh capacitors charge from refp and refn and the zero levels short
       the halves.
     - ``reference_move_mv`` at every corner
   * - W2
     - The ladder's slowest mode is 0.86 us, so a deck whose clocked levels differ from its idle ones
       waits about 23 periods.
     - biases every gain read
     - The clocked levels equal the idle ones, so the tap preset starts every deck where it stays.
     - ``reference_move_mv`` against the idle levels at every read
   * - W3
     - 630 CPU-minutes need 7.4 busy cores in 85 minutes, and the landing CI kept 6.4 busy.
     - CI cut off at 120 minutes
     - The end budget is 540 CPU-minutes, and the trtol checks compare every printed gain figure.
     - CPU minutes per bench beside the budget table in the README
   * - W4
     - A ladder stiff enough for 1 mV under the old load would drop the bench reference by 1.2 %.
     - breaks convert_every_corner
     - The ladder is unchanged, because nothing takes charge from it.
     - convert at every corner

Review of the drawn core
------------------------

The drawn ota_cal and mdac_cal were reviewed against their extracted netlists (the wiring capacitance of
each net) and against settle, stability and sumcap runs on them at every corner, with the tails of the
settle reads and the plates saved.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The first mdac_cal raised the summing node's capacitance beyond its capacitors from 0.50 to up to
       1.36 units and coupled its bottom plates to each other and to refn (12.9 and 8.4 fF), and the
       first ota_cal put 51 to 58 fF on firstp, outp and cmfb.
     - costs crossover and settling margin
     - Both floorplans were redrawn (Design failures, "Parasitics of the first drawn core"). The summing
       node is held to 1.5 units, where the loop crossover in A at slow would fall to 120 MHz.
     - summing_node_capacitance in mdac_cal's configuration and in adc.toml, open_loop_gain in
       ota_cal's, stability on the extracted amplifier
   * - X2
     - Magic writes every finger as a device, which the kit's model reads with each finger's own end
       effects (12 % more gate capacitance on two 2 um fingers).
     - biases every extracted figure and costs 20 % more CPU time
     - The command benches join the parallel fingers of drawn devices into one instance of ng fingers
       (Design failures, "Fingers of the extracted devices").
     - ``radix.fingers`` and its tests; settle, psrr, gainsolve, convert and sumcap on the joined netlist
   * - X3
     - Settle's reads 8, 4 and 0 ns before the end met the overshoot's peak in D at slow and bounded a
       tail that had settled to a few uV at 0.033 %.
     - hides the settling margin
     - The reads fall 4, 2 and 0 ns before the end (Design failures, "Tail reads of the settle bench").
     - settle bench at every corner
   * - X4
     - The solve took the capacitor ratios as exact. On the drawn array the top plates couple to other
       units' bottom plates (C1's 3.26 and 2.57 fF to bot1 and bot2, C3's 0.44 fF to bot2), and the
       solved gain came out 0.71 to 0.90 % high.
     - breaks gain_solve
     - The delta deck reads each plate's capacitance to the summing node in every configuration, and the
       solve takes each configuration's feedback capacitance and ideal gain from them (solve.Drawn), as
       the engine is to take them as constants of the extracted layout beside delta_k (Design failures,
       "Capacitor ratios as drawn").
     - gainsolve and sumcap print the plates; gain_solve at every corner
   * - X5
     - Drawn, C1's and C2's plates couple to C3's and C4's top plates, and at slow their 1 um park and
       hold switches left 3 to 6 mV of the previous sample on them at the end of sampling, so B read
       0.024 to 0.030 % of the previous residue and the toggled gains moved 0.0505 %.
     - breaks toggle at slow
     - The park and hold switches of C1 and C2 are 4 um on both halves (Design failures, "Parked plates
       at slow").
     - memory and toggle rows at every corner

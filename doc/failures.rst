Design failures
===============

Each design failure of the converter is given in the order it was met, with its cause and fix. Every
figure is on the schematic and comes from scratch ngspice runs of the cells named, made on 2026-12-19 and
2026-12-20, unless the entry names its run or the drawn core.

Signal switches at 1.08 V
-------------------------
A transmission gate of 1 um NMOS and 2 um PMOS measured 3 kohm at 0.4 V and 0.8 V but 115 kohm at 0.55 V
at ss, 1.08 V and -40 C, because neither device has gate drive at mid-rail. Stage 1's input switch would
need over 200 um to keep its resistance variation under the 350 ohm that 55 dB at 2 MHz allows, and the
feedback switch would put a pole inside the amplifier loop. Every bottom-plate switch of the calibrated
stages that carries the signal, the output or vcm is therefore a bootstrapped NMOS (cell bootsw), whose
gate rides one supply above its input. It settles 400 fF from 0.2 V to 0.4 V with a 78 ps time constant
at slow. The plain stages keep transmission gates, because five bits of settling leave room for their
resistance.

Operating point with bootstrapped switches
------------------------------------------
A DC operating point cannot charge a bootstrap capacitor, so ngspice's gmin and source stepping failed on
every stage deck and fell back to a transient operating point with undefined latches. The benches now
ramp vdda and vddd from zero in 10 ns, as at power-up, and start the clock once the bias has settled.

Feedback switch never boosted in C and D
----------------------------------------
The first stage logic held C1's feedback switch closed through both phases in C and D, so that the output
short would reset C1 while the stage sampled. A bootstrapped switch recharges its boost capacitor only
while open, so this one was never boosted after power-up. Its gate sat at 0.85 to 1.1 V with the output
at 0.4 to 0.7 V, stage 1 read gains of 1.104 in C and 1.147 in D against about 1.22, and the solve
returned a negative 1/A. C1 now feeds back only in the amplify phase and is reset by a bootstrapped
switch of its own while C and D sample, so that every bootstrapped switch opens once a period.

Time step bounded by the print step
-----------------------------------
``.tran 0.1n`` bounds ngspice's internal step at 0.1 ns, which gave 11,000 points a microsecond even
while nothing moved. The decks now print at 1 ns with a 2 ns maximum step, and the step control places
points at the switching edges.

Bias generator
--------------
The first core mirrored its outputs straight off the weak-inversion diode. Drain-induced barrier lowering
and a 2.2:1 process spread put the fast corner at 28.8 uA, outside the bench's window. A cascode now
gives both core devices the same drain voltage, the outputs use a separate cascoded mirror, and the
resistor length sets the centre at 18.8 uA. The start-up sense device had a higher threshold than the
core unit, so the start-up never switched off at slow and the current rose 30 % at 1.32 V. It is now a
core unit, and the pull-up passes under 0.2 uA. A vcmi derived from the master current spread over 0.22
to 0.39 V, so vcmi is a vdda/4 rppd divider (0.27 to 0.33 V over the corners).

Amplifiers
----------
Bench resistors of 1 Gohm to a fixed level left the amplifier open at DC, and every operating-point
method failed. The stability bench closes the summing nodes to the outputs through 100 Mohm. The first
ota_cal drew 323 uA because its short output device ran 17 % above its width ratio at the higher drain
voltage, and it reached 45 dB at slow. The ratio is now 2.1 and the first-stage resistor 29 kohm (39.3 to
43.5 dB). Configuration A first crossed at 115 MHz, so the Miller capacitor went from 294 fF to 200 fF
and the tail from 60 uA to 66 uA, for 142 MHz.

Comparator
----------
A NAND latch on the StrongARM's latch nodes loaded them by the held state, and the comparator stopped
following 1 mV. The latch nodes now see only two inverters. A NOR latch behind them took 0.93 ns at slow,
so push-pull drivers with a weak keeper replaced it. The pair-drain precharge is kept, because without it
the last decision leaked into the next. The first ladder, 2.4 pF a tap, dipped t65 by 8.6 mV at the
decision, so the taps now carry 14 to 38 pF.

Time step collapse at the clock edges
-------------------------------------
The converter deck stopped with "timestep too small" at supa1 or supd1 at an early rising clock edge
(2.05 to 2.95 us in the CI run of commit ddea9ec). At each rising edge one Newton iterate drove clkgen's
nodes to -4 V and comparator nodes to -15 V, and ngspice retries a rejected step from the last iterate,
so one that overflowed to NaN spoilt every retry. A 2 ns step across a whole clock edge failed in the
reduced deck (tests/cases/clock_supply_stop.sp, ``make clock-stop``). The converter deck now limits its
step to 0.2 ns ("Converter step limit of 0.2 ns") and runs at reltol 1e-3, at 2,402 to 2,421 CPU-seconds
a chunk at 0.1 ns against 3,681 to 3,784 at 1e-4, with the same decisions at tt, slow and fast, inputs
within 12 uV and vdda current within 2e-5. The overshoot remains, so the cure is not proven.

Simulation cost of the whole converter
--------------------------------------
The plan counted about 1,100 devices at 4 us a device and Newton iteration, but the converter has about
2,100 (stage_logic 594 over three stages, mdac_cal 546, the fifteen comparators 435 and clkgen 58), and
loading the device models takes about 90 % of the time. The first converter took about 73 CPU-seconds a
clock period at tt against the 30 asked at slow. KLU is set in every transient deck, and the record runs
as four parallel 16-sample chunks, each with its own start-up. trtol=20 cut a stage deck's cost by 33 %
but moved R_CD by 4.5e-5 and the solved gain by 0.04 %, so the gain decks keep the default. The converter
still takes about 50 CPU-seconds a period at slow, so CI converts the whole record at tt and one chunk at
slow and fast (signoff/pending, converter_cost and ci_time).

Converter bench read no supply current
--------------------------------------
In the clean-clone CI run of d4e8729 (2026-12-21) every converter chunk ran to its end, and then the
convert bench stopped with "supply_current: 0 values printed". Its parser looked for "name =" with one
space, while ngspice pads a measure's name ("supply_current = -8.77e-04 from= ... to= ..."), and no deck
had reached the measure before. parse_prints now takes any spacing and the first value after "=", with
tests of the padded line, a longer name that starts the same, and empty, garbled and doubled prints. That
run's outputs, read with the fixed code, give 0.800 LSB rms at tt and 1.053 mW.

Stage memory from an incomplete amplifier reset
-----------------------------------------------
The solve returned gains 1.3 to 1.7 % above the direct ones at typical, because stages 1 to 3 read G_C
and G_D only 0.054 % apart where C3's 1.07 Cu should cost about 0.25 % (R_CD 1.0006, CI run of
2026-12-20). Tightening reltol to 1e-5 moved R_CD by 1.3e-5 only. ota_cal's only reset was a 2/4 um
transmission gate across its outputs, too weak at mid-rail to hold the second stage, so the residue
carried 1.3e-3 (A) to 3.5e-3 (B) of the previous one into a gain read that followed another
configuration. ota_cal now shorts its outputs and first-stage outputs through bootstrapped switches for
the whole sampling phase, and the gain bench reads each configuration after a repeat of itself. The
memory is 0.0025 % at tt and 0.011 % at slow (B), and stage 1 solves 0.11 % below the direct gain.

Floating capacitor plates
-------------------------
Leaving B, C3's top plate was cut off from the summing node one gate delay before its bottom plate was
parked at refn, so it fell by 0.9 of B's last residue (0.048 V through C), and C1 and C2 floated through
the whole of B. mdac_cal now holds every unused top plate at vcmi and every unused bottom plate at a
reference, through minimum switches driven by stage_logic (C1 and C2 in B, C3 outside B and D, C4 in A).
The plates then sit within 0.275 to 0.322 V (tops) and 0.40 to 0.80 V (bottoms) between edges.

Parked plates pump vcmi
-----------------------
With every parked bottom plate at refn, the gains of A and B with S toggled every sample lay 0.040 % (tt)
and 0.068 % (fast) from their static values, against the 0.05 % that R_AB's budget allows. A parked pair
of bottom plates moved from the output common mode (0.6 V) to refn, and the top plates, held at vcmi,
passed that charge to vcmi's 12 kohm divider, so the summing-node common mode in B sat 9 mV lower after
an A sample. Parking at vcm moves the ladder's vcm instead, which is the amplifier's common-mode
reference. The p half now parks at refn and the n half at refp, so a parked pair keeps its common mode at
0.6 V, and the toggled gains lie 0.010 % (tt) and 0.035 % (fast) from static.

Simulator tolerance and the gain figures
----------------------------------------
A stage deck at reltol 1e-3 ran 2.6 times faster than at 1e-4 but moved G_B by 0.2 % and R_CD from
1.00057 to 1.00112, so the gain decks stay at 1e-4. The stage 1 gain deck at tt rerun at reltol 1e-5 with
KLU on the same cells moved G_A by 4e-5 of itself, R_CD by 1e-5 (1.002532 against 1.002542), the solved
gain's error by 0.001 % (-0.111 % against -0.112 %) and the toggled gain of B by 0.001 %.

Settling judged against a run with a longer clock
-------------------------------------------------
The settle bench first took each residue's final value from a second run with a five times longer period.
At typical that run differed by up to 0.57 % in B although the normal run was flat to 10 uV over its last
8 ns, because the long run also changes the common-mode refresh and the bootstrap droop. The bench now
reads each residue's tail at the end of amplify and 4 ns and 8 ns before it, and extrapolates the final
value from the geometric tail, or bounds it by the last step where the tail is not geometric.

Inputs read at the clock edge
-----------------------------
The convert bench read each input at the 50 % point of phi1e's fall, but stage 1 samples before it,
because the bottom plates lag the pins through their switches and the summing-node switch opens on its
own reset control, two gates after phi1e. The bench now reads the input at the pins at each fall of stage
1's reset control (xadc.x1.rst) less one aperture delay, fitted by least squares so that gain, DAC level
and offset best explain stage 1's residue. Scratch converter chunks of 2026-12-21 (16 samples, 0.2 ns
step limit) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Reset control after phi1e
     - Fitted aperture
     - Stage 1 fit at the sampling instant
     - Stage 1 fit at the phi1e fall
   * - tt
     - 71 ps
     - 450 ps
     - 0.091 mV rms
     - 2.56 mV rms
   * - slow
     - 111 ps
     - 867 ps
     - 0.178 mV rms
     - 5.15 mV rms
   * - fast
     - 52 ps
     - 328 ps
     - 0.060 mV rms
     - 1.82 mV rms

Power-up under the step limit
-----------------------------
A ``.tran`` step limit holds from time zero, so the converter's 2 us power-up ran at 0.1 ns steps and
took about 20,000 of a chunk's 33,000 points. Every transient deck now powers up as ngspice's transient
operating point (``optran``, supplies ramped in 10 ns and held for 2 us at steps of up to 2 ns), and its
clock starts 0.1 us into the transient that follows. The supplies are steady sources, because that
transient starts at time zero again. At steps of up to 10 ns the operating point failed at tt in every
stage deck (clean-clone CI run of commit 739b20a), and at 2 ns all 27 decks of that run passed it
(scratch reruns). A 16-sample chunk then took 1,411, 1,427 and 1,470 CPU-seconds at tt, slow and fast,
against 2,414 at slow before (scratch runs of 2026-12-21).

Converter step limit of 0.2 ns
------------------------------
With the power-up out of the step limit, the converter chunk at 0.2 ns gave the same decision bits in
every stage as at 0.1 ns at tt, slow and fast, sampling edges within 2.5 ps and stage 1 residues within
45 uV (scratch runs of 2026-12-21). It took 1,244, 1,091 and 1,252 CPU-seconds against 1,411, 1,427 and
1,470, so the converter deck now runs at 0.2 ns. A 0.5 ns limit stopped the fast chunk with "timestep too
small" at 0.60 us. A chunk that stops at 0.2 ns is therefore run once more at 0.1 ns, and the bench
prints that it was.

Static gains read while the common mode settles
-----------------------------------------------
The gain follows the amplifier's output operating point (design review N3), so a gain read while the
output common mode settles is biased. In the clean-clone CI run of commit 22dfb76 stage 1's common mode
at tt read 574 to 592 mV through the static blocks and 601 to 605 mV through the toggled runs, and
toggle_pct read 0.071 % at tt and 0.093 % at slow. The gain bench now runs its memory blocks between the
warm-up and the static blocks, so that the static and toggled reads both fall late in the deck, and
toggle_pct read 0.0084, 0.0235 and 0.0184 % at tt, slow and fast (``signoff sim`` on commit c33bfa4). The
last sample of a deck read 4.3 uV off on D at tt, because no next input or S edge fell in its amplify
phase, so every gain sequence ends on one more sample that is not read.

Plates of the light stage load at power-up
------------------------------------------
The stage decks load the stage under test with the next stage's input network alone (stage_load, and
stage_load_plain for stage 3). In its first version the load's plates floated until the first sampling
phase and came out of the supply ramp at 0.25 V and about 1.05 V, because the PMOS switches to refp
conduct while vddd is still low. The first sample then pulled vcmi from 0.270 to 0.235 V, and vcmi took
about ten periods to recover. The plates are now parked at refn and refp until the first sampling phase.
Settle at slow took 281 CPU-seconds against 450 with a whole next stage as the load, with residues within
0.03 mV (runs of 2026-12-21). Bare devices in place of the load's four held-off bootstrapped switches
saved only 2 %, so they were not kept (signoff/pending, stage_cost).

R_CD moves when C and D alternate
---------------------------------
With the static blocks read late in the deck, ``signoff sim`` of the gain bench on commit c33bfa4
(2026-12-21) read toggle_cd 80, 53 and 81 ppm against 50 at tt, slow and fast, and the clean-clone CI
run of commit c9e82eb still read 67.5 ppm at fast. Two causes were found, each moving the gains with the
configuration mix: vcm and the taps drooped under the switches that closed on them ("Charge taken from
vcm and the taps"), and the summing node's common mode followed C1's reset level ("Plate pairs shorted
across the halves"). With both mended the gain bench read 23.7, 34.1 and 31.8 ppm at tt, slow and fast
(``signoff sim`` on commit 59ca23c, 2026-12-22).

Ladder taps at power-up
-----------------------
The transient operating point ends after 2 us, but the ladder's slowest mode is about 1.25 us (125 pF of
tap decoupling across its 40 kohm string). Every deck therefore began with its taps about 15 % low (vcm
0.504 V, t55 0.465 V and t65 0.565 V at slow, in a settle deck of 2026-12-21), and vcm rose 54 mV over
the deck's 17 periods. The amplifier's output common mode follows vcm through its refresh capacitors, so
this was most of the drift that design review N3 describes, and the comparator thresholds were tens of
millivolts off in the first samples. The benches now hold the five taps at their dc values with switches
that open 90 ns before the first clock.

Refresh switches of the common-mode loop
----------------------------------------
With the taps settled, stage 1's output common mode at slow still moved 3 to 4 mV over the last 8 ns of
amplify. The refresh switches were minimum transmission gates, 280 kohm at mid-rail at slow against
28 kohm for 5 um gates, and the refresh top plate was 50 mV short of vcm at the end of sampling. The
switches are now 5 um gates with equal halves, because PMOS halves twice as wide fed enough charge into
cmfb to step the common mode 30 mV, and the sense and refresh capacitors are 60 fF. The move then read
0.054, 0.229 and 0.044 mV at tt, slow and fast (``signoff sim`` of settle on commit 51fd521). In scratch
settle decks at slow with the reads on computed points, 60 fF moved 0.199 mV against the 0.2 mV of design
review N9, and 80 and 100 fF moved 0.239 and 0.337 mV, so 60 fF was kept.

Last sample of the settle deck
------------------------------
Settle at fast read 0.761 % on its last sample (D at -0.15 V), whose tail fell a steady 8.5 uV/ns over
the last 8 ns, which the three-point extrapolation took for a slow pole. No next input or configuration
was launched in that sample's amplify phase. With one more sample after it, as in the gain bench, the
same read is 0.0005 % and the worst at fast is 0.0126 % (``signoff sim`` of settle at fast, 2026-12-21).

Mismatch samples read once while the common mode settles
--------------------------------------------------------
A mismatch sample of the gain bench reads each configuration at each level once after the warm-up
(stagebench.ONCE), while the common mode still rises. At tt stage 1's output common mode read 569 to
588 mV over those reads, against 596 to 603 mV through the whole bench's static blocks. On the nominal
circuit (scratch run of commit 3030666 at tt, 2026-12-21) the single reads solved +0.117 % against
-0.043 % for the whole bench, 0.13 of the 0.16 points through R_CD, which read 157 ppm low because C is
read before D while the gain still rises. Over ten samples the worst stage read 0.019 to 0.187 % against
0.3 %, so the row was met with this bias inside it. With the references held still and ten warm-up
samples the ten samples read 0.093 to 0.165 % in the clean-clone CI run of commit 5ca6ef6 (2026-12-22).

Stability deck at slow
----------------------
In the clean-clone CI run of commit 99581cc the stability deck at slow failed gmin and source stepping on
the repaired cell and then ran in ngspice's transient operating point for over 15 minutes without an end,
while tt and fast passed. With a 10 Gohm shunt on every node, as the transient decks have, the same deck
converged in under a minute (67.4 and 97.2 deg), and tt and fast moved by under 0.1 deg.

Settle reads between distant time points
----------------------------------------
The settle bench extrapolates each residue's final value from reads 8 ns, 4 ns and 0.05 ns before the
next stage samples. Under the 10 ns step limit ngspice crossed the last 12 ns of amplify in steps of 1.7
to 3.6 ns at slow, so the earlier reads were interpolated, and a tail that still curved read up to 100 uV
off. The extrapolation turned that into most of the 0.110 % that slow read in D (0.0215 and 0.0763 % at
the ff_cold and ss_bcs crossings). The settle deck now carries a source with a corner at every read time
(stagedeck.read_marks), so every read is a computed point, and ``signoff sim`` of settle at slow on
2026-12-21 read 0.0055 % and a 0.193 mV move against 0.110 % and 0.229 mV. The gain and supply decks read
25 ps after a phase edge, between points 10 ps before and 20 ps after, and are unchanged.

Common mode at the start of every stage deck
--------------------------------------------
cmfb floats through the power-up, so each stage deck began with the amplifier's output common mode 60 to
150 mV below its level, and the refresh closes about half the gap each period. Holding cmfb at the bias
diode's voltage through the power-up left 10 to 50 mV at the first sample, 655 mV against 602.5 mV at
slow. Holding it at its settled level into the first sampling phase, a bench servo on the hold current,
and the summing nodes preset to vcmi each left 7 to 110 mV. The stage decks therefore warm up for ten
samples, the first eight at reltol 1e-3. The gain bench's common mode then still moves 0.7 to 1.3 mV over
its reads, partly with configuration and residue (signoff/pending, common_mode_reads).

Stages of a mismatch sample on one draw
---------------------------------------
A mismatch sample ran three stage decks that held the same instances under one seed, so stages 1 to 3
carried one draw (their R_AB moved alike, +0.00185, +0.00186 and +0.00183 in sample 1). A first single
deck gave each stage its own draw (stages 1 and 2 solved 1.05e-3 apart, against 7e-6 on the nominal
circuit) but shared the supplies, bias, ladder and phases. Stage 1 then read an error of -0.168 % where
its own deck read -0.027 %, because vcm sank 6.3 mV over the C and D reads with three stages on one
ladder (``signoff sim`` of gainsolve, 2026-12-21), a state the converter never reaches. Each stage's
whole one-stage deck now sits in a subcircuit of its own (stagedeck.stages_deck), so the stages share
only the seed.

Charge taken from vcm and the taps
----------------------------------
A bootstrapped switch takes its boost charge, about 27 fC, from its input each time it closes, and the
ladder's vcm tap has 10 kohm behind it. The zero levels and C1's reset closed such switches on vcm, so at
K = 1 vcm fell from 600.2 to 585.5 mV over 15 periods at fast and the taps with it (design review V1).
The zero levels now short the two halves' plates, C1 is reset from the amplifier's shorted outputs, and
the refresh capacitors charge from refp and refn, so no switch closes on vcm or a tap. The gain bench
read vcm, t55 and t65 at most 0.111, 0.094 and 0.127 mV from their idle levels at tt, slow and fast
(``signoff sim`` on commit 59ca23c, 2026-12-22). Each calibrated MDAC holds 194 devices in place of 230,
with four bootstrapped switches fewer.

Plate pairs shorted across the halves
-------------------------------------
A short across the halves sets the pair's difference but not its common mode, which the switches'
injection sets. C1's pair, shorted while C and D sample, sat at 611, 567, 555 and 550 mV over four
samples after B at fast, the summing node's common mode moved 23 mV with it, and toggle_cd read 124 ppm
(scratch decks of 2026-12-22). 10 um transmission gates to the outputs left 20 uV of C1's difference at
slow, a 4.6 ns tail, and toggle_cd read 155 ppm there. C1 is now reset by bootstrapped switches from the
amplifier's outputs, whose boost charge the outputs supply (6.6 ppm at slow). The zero pairs of C2 and
C4 sit up to 88 mV low from their input switches' injection but the same in every sample.

Output common mode above vcm
----------------------------
The output common mode settled at 618, 626 and 625 mV at slow, tt and fast, with cmfb 12.8, 8.7 and
5.4 mV above the bias diode (design review V2). The loop holds the outputs' distance from cmfb, so any
current imbalance at cmfb equal to the diode moves the outputs one for one. With the output sources 3.5
times the diode in place of 4.5 the common mode reads 2.0, 1.9 and -3.9 mV from vcm (``signoff sim`` of
settle, 2026-12-22). Refresh capacitors of 120 and 180 fF, tried for a faster loop, moved the common mode
by 0.58 and 1.5 mV over the last 8 ns of amplify at slow, so 60 fF was kept.

trtol of each deck
------------------
A looser trtol cuts a stage deck's time points. Against trtol 7 on the same sequence, with a tenth of
each printed figure's budget as the bound, settle at fast moved error_pct from 0.0077 to 0.0027 and
0.0023 % at trtol 14 and 30 (bound 0.002 points) and cm_move from 0.047 to 0.066 and 0.090 mV (bound
0.02 mV). A gain mismatch sample at tt (seed 1) at trtol 30 moved the stages' solved errors from +0.161,
+0.115 and +0.086 % to +0.226, +0.246 and +0.131 % (bound 0.03 points), and convert's weight decks read
that sequence. Every deck keeps trtol 7 (scratch decks of commit 59ca23c, 2026-12-22), as the corners'
gain deck did after design review V4. The converter chunk and the supply decks were not run at another
trtol.

Parasitics of the first drawn core
----------------------------------
Extracted, the first cut of mdac_cal carried 20.7 fF on C1 and C2's top plates (9.1 fF of it to vss from
a TopMetal1 spine) and 10.1 fF on the summing node, so the summing node's capacitance beyond its nominal
capacitors rose from 0.50 to 1.11 to 1.36 units. Its bottom plates ran in parallel Metal4 trunks under
the array with 57 to 61 fF each, 12.9 fF from bot1p to bot2p and 8.4 fF to refn. The first ota_cal
carried 51.5, 51.7 and 58.2 fF on firstp, outp and cmfb, and the loop crossover in A fell from 136 to
126 MHz at tt. The top plates now join plate to plate, each bottom plate has its own trunk 3.2 um from
the next, and the amplifier's drains sit on inner strips with cmfb on a short trunk: 1.04 to 1.27 units,
21.5, 30.2 and 25.8 fF, and 133.8 MHz (signoff sim on the drawn core, 2026-12-22).

Fingers of the extracted devices
--------------------------------
Magic writes each finger of a drawn transistor as a device of its own, and the kit's model gives every
one its own end effects: two 2 um fingers carry 12 % more gate capacitance than one w = 4u, ng = 2
device with the same drain current (scratch deck at tt). With the fingers as drawn, settle at slow
bounded D at 0.066 % and cost 261 CPU-seconds against 217 with them joined. The command benches now join
the parallel fingers of every drawn device (pre_layout=0) into one instance of ng fingers, as the
schematic and the kit's model hold a multi-finger device (radix.fingers). The plain decks simulate the
netlist as signoff writes it.

Operating point of the stability deck
-------------------------------------
With the extracted amplifier at slow, ac failed to find its operating point after op had found one by
source stepping (a singular matrix, then timestep too small in the transient operating point). A reset
between op and ac makes ac start from scratch as op did, and the deck reads 65.9 deg in A at slow.

Tail reads of the settle bench
------------------------------
The settle bench read each tail 8, 4 and 0 ns before the end of amplify and bounds a tail that is not
geometric by its last step. On the drawn core at slow the overshoot peaks near -8 ns in D, so the reads
(-93, -37 and 0 uV from the last) bounded D at 0.033 %, while the computed points at -4.05, -3.00, -1.61
and -0.08 ns read -36.5, -17.3, -4.3 and +0.3 uV. The reads now fall 4, 2 and 0 ns before the end. D
reads 0.0006 % at slow and A 0.0042 %, the worst (signoff sim of settle on the drawn core, 2026-12-22).

Capacitor ratios as drawn
-------------------------
On the drawn core the gain bench solved stage 1's gain 0.82 % above its measured gain at tt (0.71 to
0.90 % over the corners), with A read as 167 where the amplifier has 112. Each top plate couples to other
units' bottom plates: C1's top plate 3.26 fF to bot1 and 2.57 fF to bot2, C3's 0.20 and 0.44 fF to bot1
and bot2, which join the signal path in D but not in C. The solve took the capacitor ratios as exact, and
the 0.44 fF alone moves the solved gain by 1.3 %. The delta deck now also drives each plate alone and
reads its capacitance to the summing node in every configuration, and the solve takes each
configuration's feedback capacitance and ideal gain from these, as it takes delta_k. On the same gains the
errors are 0.035, 0.062 and 0.022 % for stages 1 to 3 at tt (gainsolve in signoff sim, 2026-12-22).

Parked plates at slow
---------------------
On the drawn core at slow, B read 0.024 to 0.030 % of the previous residue (memory), and the A and B gains
with S toggled moved 0.0505 % in stage 3, against 0.003 % and 0.002 % on the schematic. Read between the
two B samples of the memory block, after residues of +0.38 and -0.38 V, C1's and C2's bottom plates still
differed by 6.5 and 5.4 mV and their top plate by 3.2 mV at the end of sampling, settling through the
1 um park and hold switches with about 4.5 ns (C1 and 36 fF of wiring against 20 kohm). Drawn, those
plates couple to C3's and C4's top plates by 0.2 to 1.8 fF, so the rest of their settling reached B's
summing node in amplify. The park and hold switches of C1 and C2 are now 4 um on both halves, 1 to 2 ns,
which added 0.08 units to the summing node in A. An 8 um pmos on the n half against the 4 um nmos left the
zero pair's halves with unequal junctions, and toggle_cd read 83 ppm at tt where equal widths read 36 ppm
(gainsolve and scratch decks on the drawn core, 2026-12-22).

Gain solve in the mismatch samples of the drawn core
----------------------------------------------------
In the clean-clone CI of commit 3f7b0a0 the ten samples read 0.063 to 0.334 %, three over the
specification's 0.3 %: each sample read the plates and delta_k on its own random draw, which the solve
took as the drawn ratios. The delta deck now reads them on the nominal models (stagebench.nominal_header),
and the clean-clone CI of commit 3d1ab72 (2026-12-23) read 0.132 to 0.312 %, stage 2 of sample 7 over. All
30 errors are positive, mean +0.140 % against +0.051 % over the stages at tt. From the printed ratios:
stages 1 and 2 of every sample read R_CD 1.001383 to 1.001592 against 1.001600 and 1.001631 at tt, so the
solve finds A at 115 to 127 where tt finds 113 to 115; stage 3 reads 1.001645 to 1.001708 and A 109 to
112, as at tt. The cause is not found and no fix is made: no inner node of a sample has been saved or read
(signoff/pending).

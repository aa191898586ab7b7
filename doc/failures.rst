Design failures
===============

Each entry gives what failed, why, and what was changed. Entries are in the order they were met. All
figures here are on the schematic. They come from scratch ngspice runs of the cells named, made while the
block was designed on 2026-12-19 and 2026-12-20, unless the CI run of 2026-12-20 is named.

Signal switches at 1.08 V
-------------------------
A transmission gate of 1 um NMOS and 2 um PMOS measured 3 kohm at 0.4 V and 0.8 V but 115 kohm at 0.55 V
at ss, 1.08 V, -40 C, because neither device has gate drive at mid-rail. Stage 1's input switch would need
over 200 um to keep its resistance variation under the 350 ohm that 55 dB at 2 MHz allows, and the feedback
switch would put a pole inside the amplifier loop. Every bottom-plate switch of the calibrated stages that
carries the signal, the output or vcm is now a bootstrapped NMOS (cell bootsw), whose gate rides one supply
above its input. It settles 400 fF from 0.2 V to 0.4 V with a 78 ps time constant at slow. The plain stages
keep transmission gates, because five bits of settling leave room for their resistance.

Operating point with bootstrapped switches
------------------------------------------
A DC operating point cannot charge a bootstrap capacitor, so ngspice's gmin and source stepping failed on
every stage deck and fell back to a transient operating point with undefined latches. The benches now ramp
vdda and vddd from zero in 10 ns, as at power-up, and start the clock 2 us later, once the bias has settled.

Feedback switch never boosted in C and D
----------------------------------------
The first stage logic held C1's feedback switch closed through both phases in C and D, so that the output
short would reset C1 while the stage sampled. A bootstrapped switch recharges its boost capacitor only
while open, so this one was never boosted after power-up: its gate sat at 0.85 to 1.1 V with the output at
0.4 to 0.7 V, and stage 1 read gains of 1.104 in C and 1.147 in D against about 1.22. The solve returned a
negative 1/A. C1 now feeds back only in the amplify phase and is reset to vcm by its own bootstrapped switch
while C and D sample, so that every bootstrapped switch opens once a period.

Time step bounded by the print step
-----------------------------------
``.tran 0.1n`` bounds ngspice's internal step at 0.1 ns, which gave 11,000 points a microsecond even while
nothing moved. The decks now print at 1 ns with a 2 ns maximum step, and the step control places points
at the switching edges.

Bias generator
--------------
The first core mirrored its outputs straight off the weak-inversion diode. Drain-induced barrier lowering
and a 2.2:1 process spread put the fast corner at 28.8 uA, outside the bench's window. A cascode now gives
both core devices the same drain voltage, the outputs use a separate cascoded mirror, and the resistor
length sets the centre at 18.8 uA. The start-up sense device first had a higher threshold than the core
unit, so the start-up never switched off at slow and the current rose 30 % at 1.32 V. It is now a core
unit, and the pull-up passes under 0.2 uA. A vcmi derived from the master current spread over 0.22 to
0.39 V, so vcmi is a vdda/4 rppd divider (0.27 to 0.33 V over the corners).

Amplifiers
----------
Bench resistors of 1 Gohm to a fixed level left the amplifier open at DC, and every operating-point method
failed. The stability bench now closes the summing nodes to the outputs through 100 Mohm. The first
ota_cal drew 323 uA because its short output device ran 17 % above its width ratio at the higher drain
voltage, and reached 45 dB at slow. The ratio is now 2.1 and the first-stage resistor 29 kohm (39.3 to
43.5 dB). Configuration A first crossed at 115 MHz. The Miller capacitor went from 294 fF to 200 fF and the
tail from 60 uA to 66 uA, for 142 MHz.

Comparator
----------
A NAND latch on the StrongARM's latch nodes loaded them by the held state, and the comparator stopped
following 1 mV. The latch nodes now see only two inverters. A NOR latch behind them took 0.93 ns at slow,
so push-pull drivers with a weak keeper replaced it. Dropping the pair-drain precharge let the last
decision leak into the next. The first ladder, 2.4 pF a tap, dipped t65 by 8.6 mV at the decision, so the
taps now carry 14 to 38 pF.

Time step collapse at the clock edges
-------------------------------------
With the clock generator in the deck, the converter deck stopped with "timestep too small" at an early
rising edge of the bench clock (2.05 to 2.95 us in the CI run of commit ddea9ec), naming supa1 or supd1.

Cause, found in the scratch runs of 2026-12-20 (third session; every run in this note and the next is on
the schematic, as no block is drawn):

- With ngspice's debug messages on (``set ngdebug``), the failing runs (the tt converter chunk, which
  stopped at 2.45 us, and the reduced deck) printed "non-convergence, node supa1 is nan" (supd1 in the
  reduced deck): the solution held NaN from the first failed attempt on. ngspice's transient loop
  starts the retry of a rejected step from the last Newton iterate, and the kit's OSDI models are
  evaluated at that iterate, so one iterate that overflowed spoils every retry down to the minimum step.
  This is why the iterations "diverged at every step size down to 2.5e-21 s" and every rppd reported
  voltages beyond 9.9e9 V; the time step collapse follows one bad iterate, not a bad step.
- A diagnostic voltage probe (a Verilog-A device reporting any node outside -0.8 to 2.8 V at each model
  evaluation, put on all 1,393 nodes of a tt chunk; scratch, not kept) showed that at each rising clock
  edge (2.05, 2.10 and 2.15 us) one Newton iterate put clkgen's clkb, n2 and the inner node of its NOR
  to -1 to -4 V and the comparator nodes of stages 4 and 6 to -15 V, at steps of 5 to 15 ps, and the
  iteration then recovered. The stop is such an excursion that reached an overflow. Which edge does so
  changes with any change to the deck (solver, node shunt, first step, a 1 fF or 4 pF capacitor,
  corner), which is why every earlier try below only moved the stop.
- In the reduced deck (tests/cases/clock_supply_stop.sp, ``make clock-stop``) the failing step was a
  2 ns step that spanned a whole edge of its breakpoint-free clock; with a step limit of 1, 0.5, 0.2 or
  0.1 ns, with the supply at its full value from the start, or with backward Euler it ran to its end.

Fix: the converter deck limits its step to 0.1 ns (radix/converter.py; 0.2 ns since the power-up left the
limit, in "Converter step limit of 0.2 ns" below). With it one 16-sample chunk (a 2
us start and 22 clock periods) ran to its end at tt, slow and fast at reltol 1e-3, 2,402 to 2,421
CPU-seconds each (scratch runs of 2026-12-20). The deck runs at reltol 1e-3 alone among the decks: the
same chunks at the kit-wide 1e-4 (3,698 CPU-seconds at tt, 3,681 at slow, 3,784 at fast) gave the same
decision bits in every stage for all 16 samples, input samples within 12 uV and the vdda current within
2e-5 of the 1e-3 runs. A 0.5 ns limit ran 12 periods at tt, but in the second session it stopped the slow
deck (clock without breakpoints) at its first edge, so it is not used. The circuit is unchanged, and the
cure is not proven: the probed excursions came at steps of 5 to 15 ps, which the limit does not change;
it changes the steps between the edges (2 ns before) and so the state and step history with which each
edge begins. The overshoot of the iterates at the edges stays (the PSP model has no voltage limiting in
ngspice's OSDI path); with the limit no run made has overflowed. The node shunt is still set: without it
the tt deck (KLU, 2 ns steps) stopped at 2.05 us with singular matrix warnings at an rppd's internal
node; it was not tried with the 0.1 ns limit, and whether the shunt moves a gain figure was not measured
this session.

Earlier tries, kept for the record (second session of 2026-12-20): on the clock generator alone a 4 pF
capacitor straight on vddd, a 100 ps step limit, the pulse clock, Sparse without the node shunt, pivrel
0.1, 1 mohm inside the inductors and a 1 us supply ramp ran through, and trap, reltol 1e-3, 10 ohm or
0.1 nH at the supply and 1 fF from every node did not. On the whole converter pivrel 0.1 and 0.5, the
inductor series resistance, 1 fF from every node, gmin 1e-9, a 1e8 ohm shunt, a 0.5 ns step limit with
the breakpoint-free clock, itl4 = 100, 2 pF of direct decoupling a stage, Sparse with and without the
shunt and a 1 us supply ramp stopped, at the same or a later edge. pivrel 0.5 let a fast chunk finish at
reltol 1e-3 but stopped tt and slow and multiplied the Newton iterations (12 to 40 a point). Before the
search turned to the solver: a bootstrap clamp, a 39 ohm decap (which made the stage decks stop in the
supply ramp at slow), gmin, abstol, trap, a 10 pF bench-side capacitor and halved clock buffers made no
change. In the third session a supply at its full value from the start made the operating point fail at
tt and slow (gmin and source stepping) and stopped the fast deck at 2.15 us.

Simulation cost of the whole converter
--------------------------------------
The plan counted 4 us a device and Newton iteration and about 1,100 devices. The converter has about
2,100 devices: stage_logic 594 over three stages, mdac_cal 546 (162 of them in bootstrapped switches),
the fifteen comparators 435 (16 of each comparator's 29 are output buffers, keepers and drivers) and
clkgen 58. In the CI run of 2026-12-20 its four 16-sample chunks took 30 to 45 CPU-minutes each at
typical. The record runs as four parallel chunks of sixteen samples, each with its own start-up and
warm-up, and the sine advanced so that every sample sees what it would in one run.

Scratch runs of the first converter at tt on 2026-12-20, with KLU, stopped at the first failing edge,
gave 642 to 654 accepted points and about 73 CPU-seconds a clock period, after 133 s for the supply ramp
and bias start-up. Of that, loading the device models took 90 %, and 29 % of the attempted points were
rejected. With the bench inductors replaced by 1 mohm the same deck took 407 to 435 points and 53
CPU-seconds a period, because the supply ringing near 1 GHz adds about a third of the points. The
converter after the changes of the review costs 60 to 72 CPU-seconds a period at tt over the periods it
runs. The 30 CPU-seconds a period asked at slow is not met, and slow is not measured because the deck
stops at its second edge there. KLU is now set in every transient deck. trtol=20 cut a stage deck's cost
by 33 % but moved R_CD by 4.5e-5 and the solved gain by 0.04 %, so the gain decks keep the default.
A scratch run of the converter at tt to 2.25 us on 2026-12-20 (second session, eight other runs on
the eight cores) took 543 s: 4,648 accepted and 1,697 rejected points, 3.3 Newton iterations a point,
88 % of the time in loading the devices and 4 % in factoring. Past the ramp that is about 730 accepted
points and 90 s a clock period with the cores shared. The same deck with pivrel 0.5 had not reached
2.25 us after 14 minutes.

With the 0.1 ns step limit (third session, each run on a core of its own, CPU time from the shell's
``time``): a 16-sample chunk at reltol 1e-3 took 2,421 CPU-seconds at tt, 2,414 at slow and 2,402 at
fast, with about 33,000 accepted points, of which about 20,000 fall in the 2 us start, where the limit
and not the circuit sets the step. Counted with the start, that is about 110 CPU-seconds a period at
slow against the 30 asked. At 2 ns steps the slow deck (before the fix, to 2.6 us) took 624 points a
period and, fitted over two runs, about 0.04 CPU-seconds a point in the start and 0.155 past it, so
the limit costs about 800 CPU-seconds a chunk in the start and
raised the points a period from 624 to 926 (both at reltol 1e-4).
The levers not yet taken are a shorter start, fewer devices (stage_logic and the bootstrapped switches
are half of them) and a circuit that needs no step limit. CI therefore converts the whole record at tt
only and one 16-sample chunk at slow and fast (signoff/pending, converter_cost and ci_time).
In the clean-clone CI run of d4e8729 (2026-12-21), with the cores shared, the chunks took 2,640 to
2,698 CPU-seconds at tt and 2,673 and 2,685 at slow and fast, 121 CPU-seconds a period with the start
counted, and CI took 99 minutes and 744 CPU-minutes.

Converter bench read no supply current
--------------------------------------
In the clean-clone CI run of d4e8729 (2026-12-21) every converter chunk ran to its end at all three
corners, and then the convert bench stopped with "supply_current: 0 values printed": its parser looked
for "name =" with one space, while ngspice pads a measure's name ("supply_current      =  -8.77e-04
from= ... to= ..."). The parser had never met that line, because the deck had always stopped before
the measure. parse_prints now takes any spacing and the first value after "=", with tests of the padded
line from that run, a longer name that starts the same, and empty, garbled and doubled prints. That
run's own outputs, read with the fixed code, give 0.800 LSB rms over the 64 samples at tt and 1.053 mW.

Gain solve misses the direct gain by 1.3 to 1.7 %
-------------------------------------------------
At typical, stages 1 to 3 read G_C and G_D only 0.054 % apart, where C3's 1.07 Cu on the summing node
should cost about 0.25 %, so R_CD read 1.0006 and the solve returned a gain 1.3 to 1.7 % above the
direct one (CI run of 2026-12-20). Tightening reltol to 1e-5 moved R_CD by 1.3e-5 only. The first
explanation, input-pair gate-drain coupling, did not hold. The cause was the stage's memory, described in
the next entry, read through the order of the gain bench.

Stage memory from an incomplete amplifier reset
-----------------------------------------------
The only reset of ota_cal was a 2/4 um transmission gate across its outputs while the stage sampled. At
mid-rail it was too weak to hold the second stage, whose Miller capacitor then kept the first stage's
difference for tens of ns, and the input pair's gate-drain charge carried it into the next sample. The
residue carried 1.3e-3 (A) to 3.5e-3 (B) of the previous residue, and each configuration's first sample in
the gain bench followed another configuration's other level. ota_cal now shorts both its outputs and its
first-stage outputs through bootstrapped switches for the whole sampling phase, and the transmission gate
is gone. At the sampling edge both differences are now under 1 uV, and the memory is 0.0025 % at tt and
0.011 % at slow (B, the worst configuration). R_CD reads 1.00253 at tt and the solved gain of stage 1 is
0.11 % below the direct one (0.15 % at slow, where there was no solution before). These are scratch runs
of the stage 1 gain deck made on 2026-12-20. The gain bench now reads every configuration after a repeat
of the same configuration and level.

Floating capacitor plates
-------------------------
Leaving B, C3's top plate was cut off from the summing node one gate delay before its bottom plate was
parked at refn, so it fell by 0.9 of B's last residue (0.048 V through C), and C1 and C2 floated
through the whole of B. mdac_cal now holds every unused top plate at vcmi and every unused bottom plate
at a reference, through minimum switches driven by stage_logic (C1 and C2 in B, C3 outside B and D, C4
in A). In the scratch runs the plates sit within 0.275 to 0.322 V (tops) and 0.40 to 0.80 V (bottoms)
between edges.

Parked plates pump vcmi
-----------------------
With every parked bottom plate at refn, the gains of A and B with S toggled every sample lay 0.040 %
(tt) and 0.068 % (fast) from their static values, against the 0.05 % that R_AB's budget allows. The
memory figure stayed under 0.004 %, so the cause was not the previous residue. In the saved nodes the
summing-node common mode in B's amplify phase sat 9 mV lower after an A sample than after a B sample. A
parked pair of bottom plates moves from the output common mode (0.6 V) to refn, and the top plates,
held at vcmi, pass that charge to vcmi's 12 kohm divider. Parking at vcm instead made it worse (0.078 %
at tt, 0.10 % at fast), because the same charge then moved the ladder's vcm, which is also the
amplifier's common-mode reference: the output common mode wandered by 20 mV. The p half now parks at
refn and the n half at refp, so a parked pair keeps its common mode at 0.6 V and no charge reaches either
node. Toggled gains are then 0.010 % (tt) and 0.035 % (fast) from static. These are scratch runs of the
stage 1 gain deck made on 2026-12-20.

Simulator tolerance and the gain figures
----------------------------------------
A stage deck at reltol 1e-3 ran 2.6 times faster than at 1e-4 but moved G_B by 0.2 % and R_CD from
1.00057 to 1.00112, so the gain decks stay at 1e-4. The stage 1 gain deck at tt was rerun at reltol 1e-5
with KLU on the same cells: G_A moved by 4e-5 of itself, R_CD by 1e-5 (1.002532 against 1.002542), the
solved gain's error by 0.001 % (-0.111 % against -0.112 %) and the toggled gain of B by 0.001 %. These
are scratch runs made on 2026-12-20.

Settling judged against a run with a longer clock
-------------------------------------------------
The settle bench first took each residue's final value from a second run with a five times longer period.
At typical that run differed by up to 0.57 % in B although the normal run was flat to 10 uV over its last
8 ns, while at fast both agreed within 0.04 %. The long run changes more than the settling time (the
common-mode refresh, the bootstrap droop over 124 ns), so the bench now reads each residue's tail at the
end of amplify and 4 ns and 8 ns before it, and extrapolates the final value from the geometric tail, or
bounds it by the last step where the tail is not geometric.

Inputs read at the clock edge
-----------------------------
The convert bench read each input at the 50 % point of phi1e's fall, but stage 1 samples before it: the
bottom plates lag the pins through their switches, and the summing-node switch opens on its own reset
control, which trails phi1e by two gates. The bench now reads the input at the pins at each fall of stage
1's reset control (xadc.x1.rst) less one aperture delay, which it fits by least squares so that stage 1's
residue is best explained by gain, DAC level and offset. Scratch converter chunks of 2026-12-21 (16
samples, 0.2 ns step limit) gave:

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
A ``.tran`` step limit holds from time zero, so the converter's 2 us power-up ran at 0.1 ns steps and took
about 20,000 of a chunk's 33,000 points. Every transient deck now powers up as ngspice's transient
operating point (``optran``, supplies ramped in 10 ns and held for 2 us at steps of up to 2 ns), and its
clock starts 0.1 us into the transient that follows, so the step limit applies from the first clock on.
At steps of up to 10 ns the operating point failed at tt in every stage deck ("Transient op failed,
timestep too small", naming supa1 at the first point) in a clean-clone CI run of commit 739b20a, which
was stopped after 30 minutes for it, while slow and fast ran through. At 2 ns all 27 stage decks of that run passed their power-up (scratch reruns of
the decks that run wrote, stopped 0.2 us into the transient).
The supplies are steady sources, because the transient after the operating point starts at time zero
again. A 16-sample converter chunk at slow then took 1,427 CPU-seconds against 2,414 before (scratch runs
of 2026-12-21, with two to seven other runs on the eight cores, at the 0.1 ns limit and 2 ns steps in the
power-up), 1,411 at tt and 1,470 at fast.

Converter step limit of 0.2 ns
------------------------------
With the power-up out of the step limit, the converter chunk at 0.2 ns gave the same decision bits in
every stage as at 0.1 ns at tt, slow and fast, sampling edges within 2.5 ps and stage 1 residues within
45 uV (scratch runs of 2026-12-21), for 1,244, 1,091 and 1,252 CPU-seconds against 1,411, 1,427 and 1,470.
The converter deck now runs at 0.2 ns. A 0.5 ns limit stopped the fast chunk with "timestep too small"
at 0.60 us, so a chunk that stops at 0.2 ns is run once more at 0.1 ns, and the bench prints that it was.
At 0.2 ns the converter still takes about 50 CPU-seconds a clock period at slow against the 30 asked.
The attempts on that budget so far are KLU and reltol 1e-3 in the converter deck (first converter), the
power-up as a transient operating point and the 0.2 ns limit. What remains is the device count: the
converter holds about 2,100 devices, of which stage_logic takes 600, mdac_cal 550 and the comparators
435 (signoff/pending, converter_cost).

Static gains read while the common mode settles
-----------------------------------------------
In the gain bench at tt (scratch run of 2026-12-21 with both toggled runs and two warm-up periods), the
output common mode of stages 2 and 3 started at 733 and 718 mV and fell toward vcm by a factor of about
0.63 a period. The static reads of A came at 637 and 618 mV, and because the gain follows the output
operating point (design review N3), the static A gains of stages 2 and 3 read about 0.04 % above their
toggled A gains, which agreed with stage 1's within 0.012 %. The same drift moved R_CD between the early
static blocks and the late toggled ones: a stage 1 deck with the static blocks repeated at its end read
R_CD 39 ppm lower there, and the toggled R_CD 15 ppm below those late blocks. The last sample of a deck
also read differently from the others, because no next input or S edge fell in its amplify phase (4.3 uV
on D at tt), so every gain sequence now ends on one more sample that is not read.

Eight warm-up periods were not enough once the power-up ran as a transient operating point. In the
clean-clone CI run of commit 22dfb76 the output common mode of stage 1 at tt started at 426 mV and read
574 to 592 mV through the static blocks and 601 to 605 mV through the toggled runs. Every toggled gain
then lay above its static value (A by 0.049 %, B by 0.071 %, C and D by 0.02 %), and toggle_pct read
0.071 % at tt and 0.093 % at slow, where the common mode still rose 1.5 mV a period at the end of the
deck. The gain bench now runs its memory blocks between the warm-up and the static blocks, so that the
static and toggled reads both fall late in the deck. The slow common-mode loop itself is design review N3.

Plates of the light stage load at power-up
------------------------------------------
The stage decks first loaded the stage under test with a whole next stage, whose amplifier and logic do
not load it. The decks now use stage_load (and stage_load_plain for stage 3), the next stage's input
network alone. In its first version the load's plates floated until the first sampling phase and came out
of the supply ramp at 0.25 V and about 1.05 V, because the PMOS switches to refp conduct while vddd is
still low. The first sample then pulled vcmi from 0.270 to 0.235 V, and vcmi took about ten periods to
recover. The plates are now parked at refn and refp until the first sampling phase. With the load, settle
at slow took 281 CPU-seconds against 450 with the whole stage (a pair of runs made together on
2026-12-21), and the residues at the end of amplify agree with the whole-stage load within 0.03 mV.

Settle at slow on commit 0208754 took 424 CPU-seconds over its 17 periods, about 25 a period with one
other run on the eight cores, against the 14 asked. Replacing the load's four held-off bootstrapped input
switches (C3 and C4) by their bare switch devices took it to 415 CPU-seconds in a run made beside it, so
that change was not kept. What is left is the stage under test itself: stage_logic holds 200 of its 500
devices and its twenty bootstrapped switches 180 (signoff/pending, stage_cost).

R_CD moves when C and D alternate
---------------------------------
With the static blocks read late in the deck, ``signoff sim`` of the gain bench on commit c33bfa4
(2026-12-21) read toggle_pct 0.0084, 0.0235 and 0.0184 % at tt, slow and fast, but toggle_cd 80, 53 and
81 ppm against 50. At tt stage 1 read G_C 1.208770 after D against 1.208885 after C (95 ppm lower) and
G_D 1.205880 against 1.205912 (27 ppm). In the CI run of commit 22dfb76, where the static C and D reads
came at an output common mode about 11 mV below the toggled ones, the same stage read 18.6 ppm, so the
common-mode drift had masked most of the effect. The previous residue of a C read is nearly the same
after D as after C (-0.1927 and -0.1932 V at L0), and C's memory is 0.0012 %, so the change is in the
switching between the configurations, not in the residue carried over. The cause is not found yet, and
the row is pending.

Ladder taps at power-up
-----------------------
The transient operating point ends after 2 us, but the ladder's slowest mode is about 1.25 us (125 pF of
tap decoupling across its 40 kohm string). Every deck therefore began with its taps about 15 % low (vcm
0.504 V, t55 0.465 V and t65 0.565 V at slow, in a settle deck of 2026-12-21 with the taps saved), and
they rose with that time constant through the whole deck, vcm by 54 mV over its 17 periods. The
amplifier's output common mode follows vcm through its refresh capacitors, so this was most of the drift
over periods that design review N3 describes, and the comparator thresholds were tens of millivolts off in
the first samples. A 20 us operating point settles the taps, but it failed at steps of 10 ns (tt) and
20 ns (fast), and at 2 ns it cost about 150 CPU-seconds a deck. The benches now hold the five taps at their
dc values with switches that open 90 ns before the first clock, and the operating point keeps its 2 ns
steps over 2 us.

Refresh switches of the common-mode loop
----------------------------------------
With the taps settled, stage 1's output common mode at slow still moved 3 to 4 mV over the last 8 ns of
amplify. The refresh switches were minimum transmission gates, and at mid-rail at slow both halves sit
near threshold, 280 kohm against 28 kohm for 5 um gates (a dc sweep at slow). With the refresh top plate
saved, it was still 50 mV short of vcm at the end of the sampling phase. Wider gates fixed the refresh,
but the loop still ramped through amplify, and the steps below were tried in scratch settle decks at slow
on 2026-12-21 (common-mode move over the last 8 ns, worst settling error):

.. list-table::
   :header-rows: 1

   * - Sense, refresh and switches
     - Move
     - Settling
   * - 30 fF, 30 fF, minimum gates (before)
     - 3 to 4.6 mV
     - 0.29 % (D)
   * - 30 fF, 30 fF, 5 um nmos and 10 um pmos
     - 0.5 to 1.2 mV
     - 0.11 % (C)
   * - 30 fF, 60 fF, 5 um and 10 um
     - 0.25 to 0.6 mV
     - 0.30 % (C)
   * - 60 fF, 60 fF, 5 um and 5 um (kept)
     - 0.04 to 0.22 mV
     - 0.11 % (D)
   * - 90 fF, 90 fF, 5 um and 5 um
     - 0.01 to 0.34 mV
     - 0.58 % (D)
   * - 120 fF, 60 fF, 5 um and 5 um
     - 0.02 to 0.17 mV
     - 0.26 % (D)

With the pmos halves twice as wide as the nmos, their edges fed enough charge into cmfb that the common
mode stepped 30 mV between the sampling and the amplify phase. Equal halves cancel most of it. The kept
cell reads a move of 0.054, 0.229 and 0.044 mV at tt, slow and fast (``signoff sim`` of settle on commit
51fd521), so the 0.2 mV budget of design review N9 is still missed at slow, in configurations C and D.
What is left at slow is a tail of about 3 ns in the common mode after a 50 mV kick at the start of amplify,
and the differential residue follows it, because the amplifier's gain moves with its output operating
point. Larger sense capacitors shorten the tail but raise the settling error of D.

Last sample of the settle deck
------------------------------
After the common-mode change, settle at fast read 0.761 % on its last sample (D at -0.15 V), whose tail
fell a steady 8.5 uV/ns over the last 8 ns, which the three-point extrapolation took for a slow pole. No
next input or configuration was launched in that sample's amplify phase, as in the gain bench before it
gained its closing sample. With one more sample after it, the same read is 0.0005 % and the worst at fast
is 0.0126 % (``signoff sim`` of settle at fast, 2026-12-21).

Mismatch samples read once while the common mode settles
--------------------------------------------------------
A mismatch sample of the gain bench runs the static sequence alone, each configuration at each level once
after the eight warm-up periods (stagebench.ONCE), so its eight reads fall at samples 8 to 15, where the
whole bench reads its memory blocks. At tt stage 1's output common mode read 569 to 576 mV at the first
read and 582 to 588 mV at the last in all ten samples, against 596 to 603 mV through the whole bench's
static blocks. On the nominal circuit (a scratch run of the code of commit 3030666 with the tt header,
2026-12-21) stage 1's single reads gave G_A 519 ppm, G_B 949, G_C 436 and G_D 280 ppm below the whole
bench's static gains, which fits an amplifier gain about 1.6 % low at the A reads and 0.75 % low at the D
reads. R_CD read 157 ppm low, because C is read before D while the gain still rises, and the error read
+0.117 % against -0.043 % for the whole bench: 0.13 of the 0.16 points come through R_CD, 0.05 through
the direct G_A and -0.015 through R_AB. Over the ten samples stage 1 read 0.102 % on average with 0.049 %
rms, and the worst stage 0.019 to 0.187 %, so the row is met with this bias inside it. The order keeps
C's reads ahead of D's, because C read after D moves G_C by 95 ppm ("R_CD moves when C and D alternate").
The bias goes with a common-mode loop that settles within the warm-up (design review N3), not with more
warm-up, which a sample cannot afford.

In every sample stages 1 and 2 read within 0.011 % of each other and stage 3 0.024 to 0.045 % below stage
1 (0.028 on the nominal circuit), and the three R_AB moved alike from their nominal values (+0.00185,
+0.00186 and +0.00183 in sample 1). Every stage deck holds the same instances in the same order, and
signoff gives every deck of a sample the same seed, so stages 1 to 3 carry the same mismatch draw: a
sample checks one draw, not three.

Stability deck at slow
----------------------
In the clean-clone CI run of commit 99581cc the stability deck at slow failed gmin and source stepping on
the repaired cell and then ran in ngspice's transient operating point for over 15 minutes without an
end, while tt and fast passed. With a 10 Gohm shunt on every node, as the transient decks have, the same
deck converged in under a minute (67.4 and 97.2 deg), and tt and fast moved by under 0.1 deg.

Settle reads between distant time points
----------------------------------------
The settle bench extrapolates each residue's final value from three reads 8 ns, 4 ns and 0.05 ns before
the next stage samples. Under the 10 ns step limit ngspice crossed the last 12 ns of amplify in steps of
1.7 to 3.6 ns at slow, so the two earlier reads were interpolated between points. A tail that still
curves between two such points reads up to about 100 uV off, and the extrapolation, which divides by the
difference of two steps, turned that into most of the 0.110 % that slow read in D (0.0215 and 0.0763 %
at the ff_cold and ss_bcs crossings). The settle deck now carries a source with a corner at every read
time (stagedeck.read_marks), which ngspice takes as breakpoints, so every read is a computed point. With
nothing else changed, ``signoff sim`` of settle at slow on 2026-12-21 read 0.0055 % worst and 0.193 mV of
common-mode move, against 0.110 % and 0.229 mV before. The gain and supply decks read only at the end of
amplify, 25 ps after the phase edge's breakpoint, where the points lie 10 ps before the read and 20 ps
after it (the gain deck at slow, read from its waveform), so they were left as they were.

With the reads on computed points the common-mode move at slow is 0.199 mV, 1 % inside its 0.2 mV. Sense
and refresh capacitors of 80 and 100 fF were tried in scratch settle decks at slow (same code and
sequence, 2026-12-21). The kick at the start of amplify fell slightly (9.0 and 8.7 mV against 9.3 mV in C)
but the loop recovered more slowly, so the move grew to 0.239 and 0.337 mV, and 60 fF was kept.

Common mode at the start of every stage deck
--------------------------------------------
cmfb floats through the power-up, so each stage deck began with the amplifier's output common mode 60 to
150 mV below its level (462 mV against 617 mV at slow) and the refresh closed about half the gap each
period. Eight warm-up samples were spent on this in every deck, and the mismatch samples read their gains
while it still moved. The stage decks now hold the stage's cmfb at the bias diode's voltage, its level
when the outputs rest at vcm, through the power-up by the same switch that holds the ladder's taps. In a
scratch run of stage 1's gain deck at slow on 2026-12-21 the common mode then read 614.6 mV at the first
sample, 616.9 mV at the fourth and 617.7 mV at the twelfth (462.5, 589.0 and 617.0 mV without the hold),
and the first residue read 20 uV from its final value against 220 uV. The warm-up is now three samples.

Stages of a mismatch sample on one draw
---------------------------------------
A mismatch sample ran three stage decks that held the same instances under one seed, so stages 1 to 3
carried one and the same draw. The sample now holds all three stages in one deck. A first cut shared the
supplies, bias, ladder and phases among them. In two samples at tt (``signoff sim`` of gainsolve with
two samples, 2026-12-21) stages 1 and 2 then solved 1.05e-3 and 2.34e-3 apart, against 7e-6 on the
nominal circuit, so the draws differed. But stage 1 read an error of -0.168 % where its own deck with the
same seed read -0.027 %, with R_CD 176 ppm higher and R_AB 162 ppm lower. With the inner nodes saved, a
one-stage deck held the ladder's vcm within 0.05 mV through the A and B reads, and vcm sank 6.3 mV over
the C and D reads. Over those reads the output common mode fell 3.7 mV in the one-stage deck and 11.2 mV
with three stages on one ladder. Three stages in C and D at once on one ladder is not a state that the
converter reaches, because the engine calibrates one stage at a time. Each stage's whole one-stage deck
now sits in a subcircuit of its own (stagedeck.stages_deck), so the stages share only the seed. Such a
deck costs about as much as the three decks it replaces (1,072 and 1,138 CPU-seconds for the shared first
cut, against 328 to 376 for stage 1's deck alone, with the cores shared) and runs on one core.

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
With the clock generator in the deck, the converter and stage decks stopped with "timestep too small"
at the node between the supply resistor and its 1 nH, mostly at the second rising clock edge. Local
decoupling (cell decap, 4 pF with a damping rppd on each supply in every stage), a 2 ns step limit,
maxord=2 and a damping resistor across the bench inductors did not cure it, and a 1 ns limit did at 20 %
more time points. What cured it was a 10 Gohm shunt on every node (ngspice option rshunt), which gives the
bootstrap and latch nodes that float between edges a path to ground. It carries 0.1 nA at 1 V, far below
the leakage of the switches on those nodes. It carried a 2.3 us check of the converter deck past the
edges that had failed, but in the CI run of 2026-12-20 three of the four converter chunks still stopped
the same way at later edges (2.5 to 2.9 us), so convert_typical and analog_power have no figure yet. The
cause is not found. The stage benches now take the four phases from bench
sources with clkgen's timing. This also removed clkgen's own edges, which alone cost 300 to 490 time
points a period.

Simulation cost of the whole converter
--------------------------------------
The plan counted 4 us a device and Newton iteration and about 1,100 devices. The converter has about
2,100 devices and costs 31 ms an iteration at typical, with about 1,200 time points and 4,000 iterations a
period, which is about two minutes a period. In the CI run of 2026-12-20 its four 16-sample chunks took 30 to 45
CPU-minutes each at typical, about 2.5 CPU-hours with the stage benches that give the weights. The
record runs as four parallel chunks of sixteen samples, each with its own warm-up and the sine advanced so
that every sample sees what it would in one run. CI runs the whole converter at typical only. The
slow-corner run, for which under 20 minutes on one core was wanted, is not met and is not measured yet.
The largest share of the time points comes from the standard-cell edges: one inverter driven by a 150 ps
clock costs about 50 points an edge at reltol 1e-4, and reltol 1e-3 fails at the supply ramp.

Gain solve misses the direct gain by 1.3 to 1.7 %
-------------------------------------------------
At typical, stages 1 to 3 measure G_A = 1.937, G_B = 1.861, G_C = 1.204 and G_D = 1.203 (stage 1). A and
B alone fit A = 108 and x = 5, which agrees with the amplifier's 41 dB. C and D differ by only 0.054 %,
where C3's 1.07 Cu on the summing node should cost 0.25 % at that gain, so R_CD reads 1.0005 and the solve
returns A of about 500 and a gain 1.4 % above the direct one. Tightening reltol to 1e-5 moved R_CD by
1.3e-5 only, so the cause is in the circuit, not the simulator. The likely cause is that the input pair's
gate-drain capacitance couples the summing node to the first-stage output, which follows the output
through the second stage. That charge acts as extra feedback capacitance (about 2.8 fF), so it enters like
w but with the second stage's gain, which varies over the different residue ranges of A and B against C and
D. The fix is still open: candidates are a cascode or a smaller input pair to cut the coupling, and C and D
levels that give the same residue range as A. The gain_solve rows stay pending with this figure.

Settling judged against a run with a longer clock
-------------------------------------------------
The settle bench first took each residue's final value from a second run with a five times longer period.
At typical that run differed by up to 0.57 % in B although the normal run was flat to 10 uV over its last
8 ns, while at fast both agreed within 0.04 %. The long run changes more than the settling time (the
common-mode refresh, the bootstrap droop over 124 ns), so the bench now reads each residue's tail at the
end of amplify and 4 ns and 8 ns before it, and extrapolates the final value from the geometric tail, or
bounds it by the last step where the tail is not geometric.

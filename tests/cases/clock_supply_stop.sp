* Reduced deck of the converter's time-step stop (Design failures, "Time step collapse at the clock
* edges"): the clock generator alone behind the bench's vddd supply (1 ohm and 1 nH), slow corner, with
* a clock that has no breakpoints. With ngspice 45 and KLU it stopped with "timestep too small ...
* trouble with node supd1" at 2.07 us in the runs of 2026-12-20. Run with `make clock-stop`, which links
* the kit's files beside it; it is not part of CI. It keeps the 2 ns step limit that the converter deck
* had: the 2 ns step from 2.073 us spans a whole edge of the clock, its Newton iterates reach NaN, and every
* retry starts from that iterate. With the 0.1 ns limit of the converter deck it runs to 2.9 us.
.lib models/cornerMOSlv.lib mos_ss
.include sg13g2_stdcell.spice
.include clkgen.spice
.option seed=1 method=gear reltol=1e-4
.temp -40
.param vddd=1.08
vsupd supd 0 pwl(0 0 10n {vddd})
rsupd supd supd1 1
lsupd supd1 vddd 1n
* 20 MHz clock from 2 us, 150 ps edges, no breakpoints: a tanh of a sine, switched on in a low phase
bclk clksrc 0 v = {vddd}*0.25*(1+tanh(117*sin(2*3.14159265*(time-2e-6)/50e-9)))*(1+tanh((time-1.9875e-6)/0.2e-9))
rclk clksrc clk 100
xclock clk phi1 phi1e phi2 phi2e vddd 0 clkgen
.option rshunt=1e10 klu
.tran 1n 2.9u 0 2n
.control
run
rusage all
.endc
.end

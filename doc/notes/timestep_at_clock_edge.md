# Timestep collapse at a clock edge

The first full sign-off run lost two whole-circuit transients to "Timestep too small": the function bench at cold at 4.05 us, and one calibration sample at slow (vcm 0.3 V, sample 2) at 3.35 us. Both stopped at the start of a rising clock edge during the wait phase, where the inputs are tied and the StrongARM resolves an input of a few microvolts. The timestep was halved down to 6e-21 s at that breakpoint. The calibration script caught the short decision log and failed the run, as it should.

Both decks ran at reltol 1e-3 and the default abstol of 1 pA. With reltol 1e-4 they pass at twice the CPU time, and so do they with reltol 1e-3 and abstol 100 pA, which was also slightly faster. 100 pA is under 0.3 uV input-referred at any node of the preamp, so the closed-loop benches now run with abstol 1e-10. The same two runs then finished: 0 wrong decisions at cold and a residual of 0.20 mV on the slow sample, each in about 124 CPU seconds.

The calibration script now also fails on ngspice's "simulation(s) aborted" line, rather than on the short log that follows it.

# Timestep collapse at a clock edge

The first full sign-off run lost two whole-circuit transients to "Timestep too small": the function bench at cold at 4.05 us, and one calibration sample at slow (vcm 0.3 V, sample 2) at 3.35 us. Both stopped at the start of a rising clock edge during the wait phase, where the inputs are tied and the StrongARM resolves an input of a few microvolts. The timestep was cut down to 6e-21 s at that breakpoint, with no device named as the cause. The calibration script caught the short decision log and failed the run, as it should.

Both decks ran with gear integration at reltol 1e-3. With reltol 1e-4 they pass at twice the CPU time. With abstol raised to 100 pA they passed too, but the next sign-off run lost two other samples (typ, vcm 0.05 V, samples 1 and 2) the same way at 3.55 us, so that was no fix. Equal adc_bridge thresholds and a larger d_cosim delay did not help either.

With trapezoidal integration at reltol 1e-3, all four failing runs went through, at the same CPU time. The closed-loop benches (function, current and the calibration command) now use method=trap, and keep abstol at 100 pA, which is under 0.3 uV input-referred at any node of the preamp. The other benches keep the project's gear setting.

The calibration script now also fails on ngspice's "simulation(s) aborted" line, rather than on the short log that follows it.

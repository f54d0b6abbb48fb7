# Timestep collapse at a clock edge

The first full sign-off run lost two whole-circuit transients to "Timestep too small": the function bench at cold at 4.05 us, and one calibration sample at slow (vcm 0.3 V, sample 2) at 3.35 us. Both stopped at the start of a rising clock edge during the wait phase. The timestep was cut down to 6e-21 s at that breakpoint, with no device named as the cause. The calibration script caught the short decision log and failed the run, as it should.

No single integration setting cured it. Each of the settings below went through the runs that had failed under another, and then lost other runs of its own at other edges (about one run in twenty):

| setting | failed on |
|---|---|
| gear, reltol 1e-3 | function at cold, one slow sample |
| gear, reltol 1e-3, abstol 100 pA | two typ samples at vcm 0.05 V |
| trap, reltol 1e-3, abstol 100 pA | one sample each at typ, fast and cold |
| gear, reltol 1e-4 | one cold sample during the supply ramp (in a scratch rerun) |

KLU, rshunt of 1e12 ohm, equal adc_bridge thresholds, a larger d_cosim delay and a larger itl4 did not help. The collapse is deterministic for a given deck, so a rerun with the same setting fails at the same time point.

The whole-circuit benches (function, current and cal) are now run by one Python runner, which tries gear at reltol 1e-3 first, then trap at reltol 1e-3, then gear at reltol 1e-4, all with abstol 100 pA (under 0.3 uV input-referred at any node of the preamp). A run that stops on a timestep collapse is repeated with the next setting, and the bench output names the setting that finished and any that did not. For the deck of one failing typ sample, the second setting gave code 33 and a residual of +0.649 mV, equal to the gear result at vcm 0.3 V within 1 uV. Any other ngspice error fails the run at once.

The settings now start with the trapezoidal method at a charge tolerance of 1e-13 C, which halves the cost of a run (see the note on the CPU time of the whole-circuit transients). That setting collapses more often than the others did, about one run in three at the cold corner and mostly during the supply ramp, where a repeat costs little. One function run at cold collapsed at 1.15 us under it, and again under the next three settings of the old list, and finished only with gear at reltol 1e-4 (94 CPU seconds against 21 for its neighbours). The same deck ran through with the trapezoidal method when the charge tolerance was 2e-13 C, when the largest step was 20 ns instead of 25 ns, or with gmin at 1e-11 S, so the collapse is an accident of one timestep path and not of the circuit. The list is now trap and then gear, each at 1e-13 C and then 2e-13 C, with gear at reltol 1e-4 last.

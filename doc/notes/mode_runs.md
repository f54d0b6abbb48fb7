# Mode checks on the transistors

The modes are checked where the whole circuit already runs, so that no new run from power-up is needed for most of them. The function run goes on for 54 clocks after its 32 decisions (benches/function.sp), and a run of its own takes the hysteresis.

| from the end of calibration | what happens | figure |
|---|---|---|
| 3.2 us | input -4 mV, so that the flag falls | |
| 3.4 us | hysteresis of four steps, input 1 mV below zero | |
| 3.8 to 4.1 us | blank high, with a 20 mV spike of 200 ns that ends as blank falls | false_flags, blank_recovery_clocks |
| 4.8 us | enable low; power falls two clocks later | |
| 5.2 to 6.2 us | IP current averaged over 10 clocks with the clock running | power_down_ua, steered_bench_ua, steered_ibias_mv |
| 6.2 us | enable high, input +-2 mV about zero in runs of four | wake_us |
| 8.65 us | end | |

The function runs are without mismatch, so the trip point lies within half a step of zero, and the -1 mV and +-2 mV levels are 0.15 to 1.85 mV and 1.15 to 2.85 mV from it. The harness gives the bench current and the flip-flop load supplies of their own, so the power-down figure is the analog supply (gating cell included) and the kit buffers, and the current bench adds both back to keep its figure as it was.

The wake-up is counted from the enable pin to the deciding edge of the first right decision after which every decision is right. The latch clock is gated until power rises, two clocks after enable, so the SR latch shows the last decision before the power-down until then, and the pattern starts with the opposite sign so that a stale output reads wrong. A blank_recovery_clocks of K means that the K-th read after blank falls still carried the spike; the logic discards 2.

## Figures

`python3 -m palisade.closed_loop function --corner CORNER` on the schematics (every block as its schematic), before the CI sign-off:

| corner | wake_us | blank_recovery_clocks | power_down_ua | CPU seconds |
|---|---|---|---|---|
| typ | 0.299 | 1 | 0.174 | 29 |
| slow | 0.299 | 1 | 0.478 | 36 |
| cold | 0.299 | 1 | 0.176 | 38 |
| cold, mismatch sample 5 | 0.499 | 1 | 0.180 | 33 |
| cold, mismatch sample 9 | 0.299 | 1 | 0.182 | 32 |

The two mismatch samples are seeds that CI does not run. On sample 5 the first decision after power rose was wrong and the next one right, so the wake-up there took one clock more. The output common mode settles later than the decisions do (1.43 us at cold in the design note on power-down), and ready waits 2.0 us after enable, which covers both. These runs simulate the schematics; the CI sign-off simulates the drawn blocks' extractions, which cost more, and the README gives its CPU seconds a run.

`python3 -m palisade.hysteresis --corner CORNER`, schematics: 5.749 mV against four mid-scale steps of 5.707 mV at typ (0.73%), and 5.999 against 5.979 mV at cold (0.34%), 34 to 36 CPU seconds of transient and 3 of servo.

## Every sample drawn anew

The power-down switches in the bias tree, the gating cell in the top and the buffer on enable in the harness sit ahead of most devices in the netlist, and ngspice draws each device's mismatch in netlist order. So every seed is a different die after this change, device for device. The calibration and model rows all hold on the new dice, but the model's mid-scale step (own row model_step, at most 3%) missed on fast seed 3 at 3.457% (the design review's case F1, a term missing from the step's equation), where the old die had given 0.987%. The order of the netlist was kept as the design wants it, and the step's equation was mended instead (design note on the model's equations against each sample).

In the final CI run, with the drawn blocks extracted, the power-down current was 0.134 to 0.520 uA over the five corners (worst at slow), the wake-up 0.299 us at slow and cold, no false flag and one disturbed read after blank at slow and cold, and the hysteresis 3.64% (typ) and 0.34% (cold) from four mid-scale steps.

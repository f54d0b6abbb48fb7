# CPU time of the whole-circuit transients

A clean clone's `.ci/run` took 235 CPU minutes, and about 200 of them went to the 59 whole-circuit transients (calibration, model, function, drift and current). A machine here may have only two cores, so the run had to come down to about 130 CPU minutes. We budgeted one calibration run at typ (sample 1, vcm 0.3 V, extracted preamp core) before changing anything, and then took one change at a time. Each figure below is the ngspice CPU time of that one deck, run five at a time on the 8-core machine, so the figures compare with each other but not exactly with a quiet machine.

| change | CPU seconds | accepted timepoints |
|---|---|---|
| as landed (19.6 us, gear, reltol 1e-3) | 229 | 18,081 twice |
| `quit` at the end of the control block | 121 | 18,081 |
| shorter sequence (14.8 us) | 82 | 13,692 |
| trapezoidal integration | 65 | 11,184 |
| 25 ns largest step | 62 | 9,822 |
| charge tolerance 1e-13 C | 33 | 6,519 |

The first line was a surprise. In `ngspice -b` a deck that has a `.tran` line and a control block with `run` simulates twice: once for the control block, and once more in batch mode after it, for nothing, since only the first run's `.meas` lines and `wrdata` files were read. Every calibration, function and drift run did this. A `quit` at the end of the control block stops ngspice before the second run.

The sequence was then cut to what the start-up and settling need. The wait is 15 clocks instead of 32, each bit is held for 5 clocks instead of 8, reset is released after the first clock edge instead of the fifth, and the staircase starts one clock after done instead of nine. The staircase itself is unchanged, with its 0.1 mV steps out to 2 mV. A calibration run is now 137 clocks against 185, and the datasheet's sequence follows the logic.

Most of the remaining points sat at the clock edges. After each edge the timestep starts again from a few picoseconds, and about 20% of the attempted steps were rejected by the truncation-error test on charge. The default charge tolerance (1e-14 C) is tight against the tens of femtofarads of the extracted core and the kit cells, so most rejections came from nodes whose charge hardly matters. At 1e-13 C the rejections fell from 1,901 to 112 and the timepoints a clock from about 93 to 44. The residual of this sample moved by -4.5 uV (0.6483 to 0.6438 mV), and the gear method with the same tolerance gave 0.6439 mV, so the shift comes from the tolerance and not from the method. Larger bridge delays (1 ns instead of 1 ps) and a trapezoidal damping factor of 0.3 were tried too. The first changed nothing, and the second left a 0.1 mV hysteresis on the staircase, so neither was kept.

The trapezoidal setting still collapses its timestep now and then (see the note on the timestep collapse). At the cold corner, three of eight calibration runs collapsed under it, two of them during the supply ramp, and were repeated with the gear setting at the same charge tolerance. Each run took 32 to 34 CPU seconds, repeats included, and the worst residual was 0.701 mV against 0.700 mV in the last CI run.

The looser tolerance then showed a fault of the clock source. With the drawn trim DAC in, one calibration sample at typ ended on code 29 with a residual of -1.96 mV, because a single 1.44 ns timestep had crossed a whole rising clock edge and the latch decided in one step. ngspice works out a PULSE source's next corner from the time of the last one, and at some periods the two differ by a few ulps, so the breakpoint is not set. The same 16 edges of 277 (the rises at 1.25, 1.45, 2.05, 2.45 us and so on) had no timepoint inside them in every run at 1e-13 C, and 4 had only one at the default tolerance with a 25 ns largest step. The tight charge tolerance had hidden the fault by holding the step small near the clock node anyway. A PWL repeated with `r=` drops the same breakpoints. The harness clock is now a PWL with every corner written out (benches/clock.spice, made by palisade/clock.py), which costs nothing and leaves no edge without timepoints. The same sample then ended on code 30 with -0.605 mV, and the four samples at typ took 47 to 49 CPU seconds with the extracted DAC and core.

The model bench's latch bisection used a 0.5 ns largest step, which put some 800 points in each of its seven trials. It now runs with a 5 ns print step and a 25 ns largest step, as the other transients do, and judges the decision made four clocks after the input is applied, as the SAR does now.

The error model's servo runs spend their time in operating points, not transients. The servo's loop gain defeats Newton from a cold start, so every one of the servo's operating points fell back to ngspice's dynamic gmin stepping at about 1,400 iterations, some 2 CPU seconds each. With `.option gminsteps=5` the fixed gmin steps reach the same point in about 580 iterations. The model_range bench at cold then took 36 CPU seconds for its three samples against 63, and its figures agreed to 1 uV in the raw offset and 0.004% in the step.

## Over the ceiling

With every cell drawn and our own corner ff_hot_bcs added, two clean-clone runs of `.ci/run` on the same code took 188.4 and 221.0 CPU minutes, with the same figures. Every bench took about 18% more CPU in the second run, so the machine's speed moves the total by about a fifth, and the new corner costs about 4.7 minutes of it. The model's servo and latch decks spend their time in about 680 operating points, each 2.5 to 3.5 CPU seconds of dynamic gmin stepping. Fixed gmin steps, source stepping, a shunt conductance and a continuation sweep over the codes made none of them cheaper. Bisecting the latch in one transient, stopped and resumed between trials, halved that deck but moved one sample's latch shift from +20 to -133 uV, because the latch remembers the decisions before it, so the fresh operating point per trial stays. A third clean-clone run, after a change to documents alone, took 292.5 CPU minutes in 42.7 minutes of wall time with the same figures, every bench 40 to 70% dearer than in the first, so the machine's speed moves the total by half. The overrun is listed in signoff/pending.

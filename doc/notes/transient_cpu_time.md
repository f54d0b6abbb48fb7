# CPU time of the whole-circuit transient

The first function run at typ took 593 CPU seconds for 13.9 us of simulated time, against a budget of about 3 CPU minutes for a calibration run. It used a 0.5 ns maximum step and reltol 1e-4, and the trim DAC had each of its 63 units as a separate device.

Three changes brought a calibration run (16.4 us) to 113 to 121 CPU seconds. The maximum step is now 5 ns, since the clock and input edges are breakpoints and the latch's regeneration is followed by the truncation-error control anyway. The closed-loop benches run at reltol 1e-3, which gave the same 32 decisions as 1e-4 at typ (see also the note on the timestep collapse at a clock edge). Each bit's units in trim_dac are now the fingers of one device, which keeps the drawn unit and its area-scaled mismatch but takes 57 devices out of the matrix.

## Every cell extracted

With every cell drawn, the first clean-clone CI took 213 CPU minutes against 110 before, over the 180-minute ceiling. A function run at typ went from about 67 to 98 CPU seconds. Its timepoints (7,143) and Newton iterations (31,547) were the same as with the old trim_ref, within ten, but the matrix grew from 1,838 to 1,991 equations, and the extracted cells bring many coupling capacitances between nets (156 in trim_ref alone after the copy cascode's bias string was added, against 59 before). So the cost is in the linear solve, not in the devices or the timestep.

ngspice's KLU solver (`.option klu`) factors that matrix with far less fill-in. On the same function deck it took 56.6 CPU seconds against 97.4, with the same timepoints and iterations to within 30 and the calibration, power-down and ibias figures the same to all seven printed digits (`rusage all` on copies of one run folder, `build/lead/cost`, not committed). Every whole-circuit deck now asks for it, except the model fit's servo deck with its noise analysis, which ngspice does not run under KLU. The model bench, whose search runs with decision noise off, now skips that noise analysis. The model's servo at ss_cold_bcs, sample 3, whose operating point had failed under dynamic gmin stepping with the default solver, converged with KLU in 12.5 s.

KLU's pivoting also changes which operating points converge. With it the model servo at ss_cold_bcs, sample 3, converged where the default solver had failed, but the model's latch deck at ss_cold_bcs (`make model`) failed where the default solver converges. So a run whose operating point fails under KLU is repeated once with the default solver, and its output says so.

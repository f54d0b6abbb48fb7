# CPU time of the whole-circuit transient

The first function run at typ took 593 CPU seconds for 13.9 us of simulated time, against a budget of about 3 CPU minutes for a calibration run. It used a 0.5 ns maximum step and reltol 1e-4, and the trim DAC had each of its 63 units as a separate device.

Three changes brought a calibration run (16.4 us) to 113 to 121 CPU seconds. The maximum step is now 5 ns, since the clock and input edges are breakpoints and the latch's regeneration is followed by the truncation-error control anyway. The closed-loop benches run at reltol 1e-3, which gave the same 32 decisions as 1e-4 at typ (see also the note on the timestep collapse at a clock edge). Each bit's units in trim_dac are now the fingers of one device, which keeps the drawn unit and its area-scaled mismatch but takes 57 devices out of the matrix.

# SAR library path lost in an included file

When the function and current benches moved to the Python runner, the runner filled in $ROOT in the bench deck but not in benches/harness.spice, which the deck includes. ngspice then looked for the d_cosim library under a literal `$ROOT/build/sar_cal_cosim.so`, printed "d_cosim failed to load simulation binary", and ran the whole transient with the SAR outputs stuck. The run only failed because `done` was still low when the pattern started.

The runner now writes out every `.include $ROOT/...` file in place with $ROOT filled in, and it fails a run at once on any ngspice error line or on "failed to load" and "cannot open" messages, rather than relying on a later measure to notice.

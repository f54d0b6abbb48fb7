# Latch shift in the model's trip point

The servo nulls the preamp output, so its trip point leaves out the StrongARM latch's own offset over the preamp gain and any shift that the clocked latch makes through kickback. On mismatch sample 1 at typ this was about -64 uV, well above the 5 uV that the model needs near a rounding boundary.

We measure it as the SAR sees it. The model's second block run holds the code at the start value, bisects the input about the servo trip point, and judges each trial on the decision of the seventh clock edge after a fresh operating point, as the SAR reads its decision seven clocks after a code change. Seven bisection steps over +-200 uV leave about 1.6 uV.

The result depends on how many edges are judged. Runs on the same sample gave -86, -100 and -88 uV for 3, 6 and 9 edges, and -62 to -64 uV for 7 and 12 edges at reltol 1e-3 and 1e-4. Only the seven-edge value matches the SAR's read, so the bench uses that. A run that ends at either end of the search window fails rather than returning a clipped shift.

## A wider search

The power-down switches redrew every sample's mismatch, and the CI sign-off then stopped on slow sample 1, whose shift reached the end of the +-200 uV window. The cause was the clock-gating cell's weak output driving the latch (design note on the gated latch clock), which took that sample's shift to -198 uV and made it depend on the decisions before it. With the gated clock buffered it is +17 uV. The other samples of the new draw gave shifts from -127 to +158 uV before the buffer, against at most 83 uV on the old dice, so the window is now +-800 uV in nine halvings, which keeps the same 3.1 uV resolution for two more transients a run and leaves a shift at the end of the window as a failure, as before.

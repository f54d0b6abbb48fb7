# Delay bench: the servo took in the first overdrive

The first delay bench started its input step at +2 mV from time zero. The DC servo that holds the input at the preamp's trip point is solved in the operating point, so it nulled the preamp output with the +2 mV already applied. The first phase then sat exactly at the trip point, the latch never set `out` to 1, and the rising-edge measure found no edge and voided the run.

The step source now starts at 0 V for the operating point and moves to +2 mV at 0.1 us. The servo holds the true trip point, and both the falling and the rising delay are timed (0.80 ns at slow, vcm 0.3 V).

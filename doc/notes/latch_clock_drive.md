# The gated latch clock needs a buffer

With the clock-gating cell sg13g2_lgcp_1 driving the StrongARM's clock straight from its own output stage (PMOS 1.12 um, NMOS 0.74 um), the CI sign-off stopped on slow sample 1 of the model bench: the latch's shift at the start code was -198 uV, at the end of the model's +-200 uV search, where the other eleven samples gave -127 to +158 uV. With the search widened, the model then ended that sample on code 33 and the transistors on code 32, 1.37 mV apart in residual.

The model's servo put that die's trip point at code 33 (round on) at +0.161 mV, and its latch shift, bisected from a fresh operating point over the four clock edges before the SAR's read, at -198 uV at codes 32 and 33 alike, so the model saw -37 uV and kept the bit. The same bisection with the SAR's own history in front of it (five clocks at code 34, then code 33) gave -61 uV, so the transistors saw +0.10 mV and dropped the bit. A latch whose offset moves by 137 uV with the decisions before it is not the latch that was designed, so we reran both bisections on the same die with the latch clocked in other ways (model_latch.sp of the run, outside the repository):

| latch clock | shift, fresh operating point | shift, after five clocks at code 34 |
|---|---|---|
| the gating cell's own output | -198 uV | -61 uV |
| the bench clock directly (50 ohm, 0.2 ns edges) | +39 uV | +17 uV |
| the gating cell, then sg13g2_buf_4 | +17 uV | +17 uV |

The weak output stage turns the StrongARM's tail on slowly, which lets the latch's mismatch and its kickback into the preamp outputs act for longer. The gated clock now passes through a buf_4, and the latch's shift no longer depends on the decisions before it. The buffer sits after every analog block in the top's netlist, so every sample keeps its mismatch draw.

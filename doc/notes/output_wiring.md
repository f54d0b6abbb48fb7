# Output wiring of the drawn core

The first floorplan put all six device rows left of the resistor array and gave every net a Metal3 spine, out_p and out_n included, side by side at 0.8 um pitch right of the rows. Their Metal2 tracks ran next to each other along the cascode rows and again under the array. `signoff extract` on that layout found 8.4 fF of wiring on out_p, 4.0 fF of it to out_n. A coupling between the outputs counts twice for a differential signal, so each output saw about 10 fF where the schematic had estimated 2 fF.

Running the outputs as drain stacks with a vss track between their tracks brought out_p to 4.0 fF (0.47 fF to out_n), and spacing the two tracks 1.4 um apart without the shield to 3.6 fF (0.78 fF to out_n). The two outputs still ran in parallel for about 30 um.

The cascodes and loads now sit in a column under the array, on the pitch of the resistor pieces. Each output climbs on Metal3 from the PMOS cascode drain through the NMOS cascode drain to its first resistor piece, with one jog of 1.4 um under the array, and two dummies between the cascodes keep the climbs 4.2 um apart. The tracks under the array that share no span share a height, which shortens the climb. The dummy resistor strips reach vss over their own bodies, so no vss track crosses the climbs. This gives 2.49 fF on out_p and 2.43 fF on out_n, 0.18 fF between them.

## Time constant at the crossing corner

Of the corners we ran, the time constant is highest at slow transistors, -40 C, 1.32 V and slow passives (ss_cold_wcs_high among the crossings). We ran `benches/core_gain.sp` there with `signoff sim` at vcm 0.3 V, through a scratch configuration that adds that corner.

| preamp_core netlist | tau_ns |
|---|---|
| schematic, no wire loads | 63.26 |
| schematic with the estimated wire loads | 64.50 |
| extracted, capacitance on out_p and out_n left out | 64.71 |
| extracted | 65.84 |

The drawn core takes the time constant 1.3% over our own 65 ns limit at this corner, although the four sign-off corners stay under it (59.25 ns at worst, cold). The output wiring accounts for 1.1 ns of the rise. The rest comes from the folded nodes and the tail, gate and load nets, much of it between the stripes inside the PCells (tail to fold_p alone is 6.1 fF). Leaving out only the capacitance on fold_p and fold_n gave 65.18 ns. Even with no capacitance at all on the outputs only 0.3 ns of margin would be left, and 0.72 fF of the 2.49 fF on out_p lies inside the cascode PCells, so meeting 65 ns at this corner needs a change in the circuit rather than in the wiring. That change is in the note Output time constant at ss, 1.32 V, -40 C, which brings it to 63.3 ns.

# Trim unit current ratio over supply

The first trim_ref drove the unit diode on vb_dac straight from a one-finger NMOS copy of the replica's difference current. The copy's drain sits at vb_dac, which is vdd less the unit's gate voltage, so it ran from 0.47 V at the cold corner to 0.82 V at the fast corner, while the two-finger diode that it copies stays near 0.35 V. The copy ratio, ideally 0.5, came out at 0.51 (cold), 0.56 (typ) and 0.60 (fast), so the step moved by 18% for reasons that have nothing to do with gm.

The fix is an NMOS cascode on the copy, with its gate on the replica pair's source node. That node is one PMOS gate-source voltage above the replica gates, so the cascode holds the copy's drain near 0.3 V at every corner. The ratio is now 0.49 to 0.51 at the four sign-off corners, and the step follows the rppd gate step.

The cascode has only about 85 mV of drain-source voltage at the cold corner (vdd 1.08 V, vb_dac 0.47 V), which is still enough at -40 C in weak inversion.

The gate on the replica's source node later proved too little: the cascode was in triode at cold and at fs, 1.08 V, -40 C. Its gate now has a bias of its own (note on trim_ref's copy cascode).

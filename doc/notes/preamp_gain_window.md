# Preamp gain window over temperature

The preamp must give at least 40 dB at every corner and both input common modes, while its output time constant stays at or below 65 ns so that a single-clock decision after a run of the other polarity is not lost. Both limits are set by the same output resistance, and they pull in opposite directions at the two temperature ends.

## What we saw

The first sizing (input pair 4 x 13 um / 0.5 um with its well at the tail, 0.26 um NMOS cascodes, 0.25 V folded nodes) gave 44.3 dB and 65.6 ns at typ, but 38.4 dB at slow with vcm 0.05 V and 82 ns at cold with vcm 0.3 V, from the gain testbench.

## Cause

Three things add up.

The input pair runs from a constant current, so its gm follows 1/T. It is about 1.5 times higher at -40 C than at 125 C on the same process corner. The output resistance also rises at -40 C, because the short-channel NMOS cascode's intrinsic gain goes from about 9 at 125 C to about 14 at -40 C. The gain therefore moves by 6 dB between slow and cold, and the time constant by a third, while the window between 40 dB and 65 ns is only about 5 dB wide at the output capacitance we have (about 110 fF differential, dominated by the summing resistors, the latch input and the summing capacitors).

At vcm 0.05 V and 125 C the input pair has only its gate-source voltage (about 0.35 V) to share with the sinks' drain-source voltage. With the well at the tail and the folded nodes at 0.25 V the pair sat at 0.17 V, at the edge of saturation, and its output conductance cost another 2 dB. The trim DAC current, which the sinks also carry, pushed the sinks towards triode as well. With 8 uA of DAC current in each folded node, the gain at slow and vcm 0.05 V came out at 39.1 dB.

## Fix

- The input pair's n-well is tied to vdd. The body effect raises its gate-source voltage by about 50 mV, which the pair needs at vcm 0.05 V and 125 C. The tail keeps 0.28 V at the cold corner with vcm 0.3 V, against the 0.15 V that it needs.
- The folded nodes sit at 0.21 V (an rppd drop under a half-size cascode replica in the bias tree), which balances the pair against the sinks at the hot corners.
- The pair is twice as wide (4 x 26 um a side in 6.5 um fingers, gm/ID 23 at typ) for more gm at 125 C.
- The sinks are 20 um / 1 um, so that their saturation voltage stays under the folded-node voltage at 125 C with the DAC current.
- The output resistance is shared between the NMOS side and a weaker PMOS side (0.5 um loads and 0.13 um cascodes), whose resistance does not rise at -40 C.

After the change the gain testbench gives 42.2 dB to 47.6 dB and 51 ns to 59.5 ns at the four corners with the real trim cells. With an extra 8.25 uA and 1 MOhm added at each folded node on top of the DAC (a scratch variant of the testbench), the gain at slow and vcm 0.05 V is 40.7 dB.

## What is left

The hot corners at vcm 0.05 V stay the weak point. At ff, 1.08 V, 125 C the gain is lowest with bcs passives, and the sinks and cascodes were resized for it (design note on the preamp gain at ff, 1.08 V, 125 C with bcs passives). A gain that does not depend on temperature would need a bias current that follows the pair's gm, which the plain mirror tree does not give.

# Output time constant at ss, 1.32 V, -40 C

With the drawn core extracted, the preamp's output time constant at ss, 1.32 V, -40 C with wcs passives came out at 65.84 ns (vcm 0.3 V), over our own 65 ns limit. The schematic with its estimated wire loads had given 64.50 ns there. This crossing is the worst case because the cascodes' output resistance is highest with cold devices at the high supply, where the gain is 48.3 dB against 42.0 dB at slow.

## Cause

Each output sees both pairs of capacitors in full, because cm_sense and vcmfb are virtual grounds for a differential signal. The extraction added about 1.1 ns through the output wiring and 0.7 ns through the folded nodes, and the schematic had only 0.5 ns of margin. A run with all capacitance on out_p and out_n left out of the extraction still gave 64.7 ns, so the layout alone could not recover it.

## What we tried

All runs below are `signoff sim` of the gain, cmfb and startup decks with the extracted core, on a scratch copy of the project with the crossing corner added.

| bypass cmim | Miller cmim | time constant at the crossing (ns) | worst phase margin (deg) | start-up at cold, -40 C (us) |
|---|---|---|---|---|
| 30 fF (4.4 um) | 12 fF (2.8 um) | 65.84 | 66 (schematic run) | 1.54 |
| 24 fF (4.0 um) | 12 fF | 62.77 | 78 | 1.83 |
| 19 fF (3.6 um) | 12 fF | 59.94 | 78 | 2.03 |
| 30 fF | 9.7 fF (2.5 um) | 64.39 | 60.9 | 1.53 |
| 27 fF (4.2 um) | 10.5 fF (2.6 um) | 63.29 | 66.2 | 1.82 |

Smaller bypass capacitors make start-up ring. After the 1 us supply ramp the error amplifier slews the sink gates with only its one-in-twelve output current, the output common mode undershoots by 50 to 75 mV and then overshoots. With 30 fF the overshoot peaks at 8 mV and the 10 mV band holds from 1.54 us. With 27 fF it peaks at 14 mV, and the band holds only from 1.82 us. Shrinking the error amplifier's input pair by half did not change this.

## Fix

The bypass capacitors became 27 fF and the Miller capacitors 10.5 fF (10.8 fF since the sinks grew, see the design note on the preamp gain at ff, 1.08 V, 125 C with bcs passives). The time constant at the crossing is 63.3 ns, the phase margin is at least 66 degrees, and start-up is at most 1.82 us. Its row stands in the core's own configuration at that corner, so it is checked on every landing. The trade leaves about 3% margin on the time constant and 9% on start-up at cold, and a faster start-up would need a stronger error amplifier output during slewing.

# Calibration switch layout

`python3 -m palisade.layout_cal_switch` writes `build/cal_switch.gds` (13.6 x 20.7 um, 280 um2) from the kit's PCells. It uses the core script's primitives and the row of mixed devices (`draw_mixed_row`), where every source and drain stripe climbs on Metal1 to its net's Metal2 track above the row and every gate drops to a track below.


## Floorplan

| row | devices, left to right | size |
|---|---|---|
| PMOS, in its own n-well | xinvp | 1.12u by 0.13u |
| switches | xpass_p, xtie_p, xtie_n, xpass_n | 2u by 0.13u |
| NMOS | xinvn | 0.74u by 0.13u |

The negative side is the positive side mirrored about the cell's axis, stripe for stripe: xpass_p has inp on its left stripe and in_p on its right, and xpass_n has in_n on its left and inn on its right, and the two tie switches meet on inn at the axis. Each output therefore has the same junctions, gate overlaps and wiring on the same side of its switches, so the charge that the switches inject when cal falls reaches in_p and in_n alike. Both cal lines (cal and cal_b) run under the row and reach each switch's gate from the same height.

Every net has a Metal3 spine left of the rows, and the seven ports are labelled there. The schematic keeps its six devices and loses its three wire loads (the extraction carries them).

## Results

The extraction holds the schematic's 6 transistors, with no dummies. Both rows below come from `signoff run signoff/cal_switch.toml` on the extracted cell, which ended in SIGNOFF PASS with zero DRC errors, an LVS match and our own LU.b and wide-metal checks clean.

| row | limit | figure | where |
|---|---|---|---|
| on resistance of the passing switches, inputs at 0.3 V | at most 2 kOhm | 1.245 kOhm | slow |
| leakage that an input draws through its 1 kOhm source, switches open | at most 100 nA | 2.98 nA | fast at 125 C (0.07 nA at slow) |

The on resistance is in series with the input's 1 kOhm source and the input pair's gate, so 2 kOhm still keeps that time constant under 2 ns against the 100 ns clock. The leakage flows through the source resistance and moves the threshold by 0.1 mV at 100 nA, which the calibration at power-up cannot see when it grows with temperature. The leakage bench holds the two inputs at the ends of the common-mode range (0.05 and 0.3 V) in both cal states and both orders.

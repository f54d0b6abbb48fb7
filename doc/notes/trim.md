# Trim reference and DAC

The trim DAC injects a differential current at the preamp's folded nodes, and its unit current comes from a scaled copy of the input pair. A replica pair in trim_ref runs at the input pair's current per square with W/L a fifth of the pair's and L four times the pair's (4 fingers of 20.8 um by 2 um a side, against 16 fingers of 6.5 um by 0.5 um in the preamp core, both with the well at vdd). Its gates are held about 25 mV apart by a 1 uA copy of the bench current in an rppd resistor. The difference of its two branch currents is then gm/5 times that step, and about 0.65 of it, split over five unit devices, is the DAC unit. One step of the trim code moves one unit from fold_p to fold_n, so it is worth 2 units over the input pair's gm, and gm cancels out of the ratio. What is left is the rppd sheet resistance and its temperature coefficient, which set the 25 mV.

## trim_ref

| port | direction | what it carries |
|---|---|---|
| ib_ref | in | 5 uA sunk by the bias tree, taken into a PMOS diode |
| vb_dac | out | gate line of the DAC unit sources |

The PMOS diode on ib_ref feeds the replica's 8 uA tail, 4 uA a side at balance, and the 1 uA drive into the rppd step. An rhigh resistor under the step puts the replica gates near 0.22 V, so the replica sees drain and source voltages close to the input pair's. Its spread only moves that level. The branch currents are subtracted in an NMOS mirror of 7 um by 9 um fingers, the difference goes into a two-finger NMOS diode, and a one-finger copy of it pulls the unit diode (five DAC units in parallel) on vb_dac. The sizes, the step over the corners and the statistics are in the note Trim step at the cold, low-rppd crossing, and the drawing in the note Trim reference layout.

The copy that pulls vb_dac has a cascode. Without it the copy's drain followed vb_dac from 0.47 V to 0.82 V over the corners and the mirror ratio moved by 18% (see the note Trim unit current ratio over supply). Its gate first sat on the replica's source node, which left it in triode at cold; it now comes from a diode over an rppd string, so the copy's drain stays near 0.25 V and both devices stay saturated (note on trim_ref's copy cascode).

## trim_dac

| port | direction | what it carries |
|---|---|---|
| vb_dac | in | unit source gate line |
| code5 .. code0 | in | bit k steers 2^k units to fold_n when 1, to fold_p when 0 |
| round | in | half unit to fold_p when 1, to fold_n when 0 |
| fold_p, fold_n | out | folded nodes of the preamp |

Each unit is a 0.5 um by 4 um PMOS finger (gm/ID about 8 for matching). Bit k's 2^k units are spread over the common-centroid array described in the note Trim DAC layout, and the schematic merges them into one device for each bit. The half unit is two units in series. Every bit drives a pair of PMOS switches with their gates at the code line and its complement, made by an inverter inside the cell. Each switch is one finger, 0.15 um wide for every unit that it carries (0.3 um for bit 0 and the half unit), so every bit's source node sits near the same voltage. The first DAC had 2^k fingers of 0.15 um for bit k, which Magic would extract as 128 devices. The folded nodes see only the switch drains and the wiring.

With round off the trip point is (code - 31.25) steps. Round on lowers it by half a step, which the SAR uses during the search.

## Results

All figures below come from the schematic, printed by the trim testbench with the preamp, bias tree and latch designed at the time (`signoff sim signoff/palisade.toml trim --corner CORNER --at vcm=VCM`).

| corner | vcm (V) | range_minus_mv | range_plus_mv | step_mv | round_mv |
|---|---|---|---|---|---|
| typ | 0.3 | 41.8 | 42.6 | 1.290 | 0.647 |
| typ | 0.05 | 42.5 | 43.0 | 1.308 | 0.656 |
| slow | 0.3 | 47.0 | 47.8 | 1.457 | 0.734 |
| slow | 0.05 | 48.3 | 48.3 | 1.483 | 0.748 |
| fast | 0.3 | 37.2 | 37.8 | 1.143 | 0.571 |
| fast | 0.05 | 37.9 | 38.3 | 1.164 | 0.581 |
| cold | 0.3 | 44.6 | 45.6 | 1.349 | 0.678 |
| cold | 0.05 | 44.6 | 45.3 | 1.350 | 0.678 |

After the input pair was widened to 16 fingers with its well at vdd, the replica was widened to 8 fingers with its well at vdd too. The same testbench then gave 42.1 and 42.8 mV of range with a 1.270 mV step at typ (vcm 0.3 V), and 37.8 and 38.5 mV with a 1.129 mV step at fast (vcm 0.3 V).

The range is a little wider than 31.25 steps, because at the end codes the input pair carries a 16 uA imbalance out of 40 uA and its large-signal transconductance is lower than gm.

The tracking was checked at code 31 in the same testbench with the operating point printed. The replica's current difference divided by its gate step, over a quarter of the input pair's gm, is 0.997 (typ), 1.001 (slow), 0.988 (fast) and 0.998 (cold) at vcm 0.3 V, and 1.010, 1.019, 1.007 and 0.999 at vcm 0.05 V. Over the same corners the input pair's gm goes from 312 uS to 481 uS, while the gate step goes from 23.2 mV (fast, rppd best case at -40 C) to 28.7 mV (slow), and the step follows the gate step.

Mismatch was looked at only in a scratch deck (replica, DAC and a bare input pair with its drains held at 0.2 V, 12 seeds at typ). The range at code 0 spread from 38.4 mV to 45.5 mV, about 5% sigma, set mostly by the replica pair's offset against its 25 mV drive. The step at the 31 to 32 carry spread from 1.22 mV to 1.55 mV, from unit mismatch in the MSB against the 31 lower units.

## Currents

At typ trim_ref draws 17.4 uA (5 uA reference, 10 uA replica tail, 1 uA drive, 1.3 uA unit diode) and trim_dac 16.1 uA (63.5 units of 0.254 uA). That is 2.4 uA over the trim_ref budget and 0.1 uA over the DAC budget in the palisade architecture, Blocks and ports. The DAC current also reaches the folded nodes, about 8 uA on each side, and the folding sinks must carry it.

# CMFB amplifier layout

The drawn cmfb_amp is the error amplifier of the preamp's common-mode loop: an NMOS input pair on the bias tree's 5 uA, PMOS diode loads, output mirrors at a twelfth of the diodes' width, an NMOS mirror that returns the reference side to vcmfb, and the switch that parks vcmfb at vss in power-down. `make build/cmfb_amp.gds` runs `palisade/layout_cmfb_amp.py`, which places the kit's PCells in rows and wires them on the primitives of `palisade/layout.py`. `python3 -m palisade.layout_cmfb_amp --png doc/cmfb_amp.png` draws its picture.

## Floorplan

There are four rows, the two PMOS rows in one n-well. S is the sense side (gate on cm_sense) and R the reference side (gate on vcm_ref).

| row | devices | order |
|---|---|---|
| diode loads | two PCells of three 2u/1u fingers a side (xpa1, xpa2, xpb1, xpb2) | R S S R |
| output mirrors | xpbo and xpao, 1u/1u | S R |
| NMOS mirror and park switch | xpark 0.3u/0.13u, xno and xnm 0.3u/3u | |
| input pair | two 4u/1u fingers a side (xmb1, xmb2, xma1, xma2) | dummy S R R S dummy |

The input pair and the diodes are interleaved, so both sides share one centroid and a gradient along the rows cancels. The pair has a dummy at each end, because its offset moves the output common mode and no trim removes it. The output mirrors and the NMOS mirror are single devices. They are too short for tracks over them, so each source and drain stripe climbs on Metal1 to its net's track above the row, and each gate drops to its track below. These two rows use the core script's row of mixed devices (draw_mixed_row), as its draw_row needs devices tall enough for their tracks.

Every net has one vertical Metal3 spine. The sense side's nets, the ports and the supplies have theirs left of the rows, while ref_d and mirror_n go right, so the two sides' drain nodes do not run side by side. mirror_n's spine stands right beside its two short rows rather than beyond the widest row.

## Ports

Every port is labelled with a pin shape and a text on its Metal3 spine: vdd, vss, cm_sense, vcm_ref, ib_cmfb, sleep and vcmfb. sense_d, ref_d and mirror_n are named by position in the extraction, as no bench or model role refers to them.

## Fingers and phase margin

The schematic before had 36 fingers: 4 a side in the pair and 12 a side in the diodes, so that each 1u output finger was exactly one in twelve. The CPU that each extracted finger costs in the whole-circuit runs asked for far fewer. Each side now has 2 pair fingers and 6 diode fingers, and the cell extracts as 23 transistors, 2 of them dummies. The total width and length of every device is as before.

Wider diode fingers change the mirror ratio. The 1u output device carries more current per micron than a wide finger, so with 6u diode fingers the outputs ran about 16% above a twelfth, the loop's crossover at fast moved from 18.9 to 22.0 MHz, and the phase margin fell by 6 deg. The extraction then cost another 2 to 4 deg, mostly through the capacitance on mirror_n, whose pole carries half of the signal. 8 fF more on mirror_n alone took 2 deg off in a schematic run.

| diode fingers a side | extracted transistors | phase margin, amplifier from its schematic (deg) | phase margin, amplifier extracted (deg) |
|---|---|---|---|
| 12 x 1u (before) | 37 | 64.1 | |
| 2 x 6u | 15 | 58.0 | 55.5 |
| 4 x 3u | 19 | 59.8 | 57.2 |
| 6 x 2u (now) | 23 | 61.0 | 58.2 |

All runs in this table are `signoff sim` of the cmfb deck at fast with vcm 0.05 V on a scratch copy of the project with the drawn core, all in the last floorplan but the first row.

## Failures on the way

The first drawing had the ports cm_sense and vcm_ref shorted. Both nets have one track each, on neighbouring heights 0.6 um apart, and `clear_spine` keeps 0.5 um between the spans of two spines at the same x, while each spine reaches 0.3 um past its last track. So the two spines were placed on one line and met. The script now widens every span by 0.4 um a side before it places the spine.

The first floorplan put the input pair between the output mirrors and the NMOS mirror, and took all spines to the left. mirror_n then carried 11.2 fF of wiring and the phase margin with 6u diode fingers came out at 52.0 deg, under the 55 deg row. With the NMOS mirror right under the output mirrors and mirror_n's spine beside them, mirror_n carries 4.5 fF.

## Results

`signoff run signoff/cmfb_amp.toml` ended in SIGNOFF PASS.

| check | result |
|---|---|
| DRC, kit KLayout deck | 0 errors |
| LVS, Magic and netgen | 13 devices and 7 ports match |
| extraction | 46.3 fF of wiring, 23 MOS fingers |
| area | 27.9 x 28.2 um, 786 um2 |
| our own LU.b and wide-metal check | no violation |

The block's own rows run `benches/cmfb_amp.sp` on the extracted amplifier. Its tail takes 5 uA from ib_cmfb, and vcmfb drives the two folding sinks as drawn in the core (30u/1u), with their drains held at 0.25 V. A servo that is open above 1 uHz sets cm_sense so that the sinks carry 80 uA together, their operating current. The rows run at slow, where both figures are lowest. The table is from `signoff sim signoff/cmfb_amp.toml cmfb_amp` at the four corners.

| corner | DC gain (dB) | unity-gain frequency into the sink gates (MHz) | input offset at that point (mV) |
|---|---|---|---|
| typ | 35.7 | 2.23 | -0.61 |
| slow | 33.8 | 1.64 | -1.10 |
| fast | 36.8 | 2.89 | -0.31 |
| cold | 36.9 | 2.67 | -0.65 |

The gain must be at least 30 dB. The sink gates work anywhere from about 0.2 to 0.5 V over the corners and crossings, and 30 dB keeps that 0.3 V of travel under 10 mV at cm_sense, the band of the start-up row. The unity-gain frequency must be at least 1 MHz. After the 1 us supply ramp the start-up row leaves 1 us, and four time constants (0.5 V down to 10 mV) of at most 0.16 us need 1 MHz.

## In the whole circuit

With the drawn core and this amplifier extracted (`signoff sim` on a copy of signoff/palisade.toml with the cmfb_amp layout added), the loop's rows read:

| row | limit | amplifier from its schematic | amplifier extracted |
|---|---|---|---|
| cmfb_phase_margin, fast, vcm 0.05 V | at least 55 deg | 59.8 deg (crossover 20.5 MHz) | 57.1 deg (crossover 19.4 MHz) |
| bias_startup, cold, -40 C | at most 2.0 us | 1.873 us | 1.877 us |

These runs also carry the bias tree's and the latch's schematics as they stood in the working tree at the time, which other work was changing. On a scratch copy with the committed bias tree and latch, the same start-up run with the amplifier extracted read 1.814 us. The extracted amplifier costs 0.004 us of start-up and 2.8 deg of phase margin.

Two pairs of `current` runs at typ took 38 and 39 CPU seconds with the amplifier from its schematic and 40 and 43 with it extracted, so about 8% more (ngspice's own analysis times were 37.0 and 38.0 against 38.9 and 42.0 s). The machine was shared, and such runs vary by 10 to 20% from one to the next.

# SR latch layout

The drawn sr_latch is built by `make build/sr_latch.gds`, which runs `palisade/layout_sr_latch.py` in about a second. Like the StrongARM's script, it draws the set half left of the axis from a table and mirrors it for the reset half, with s_b, s_mid, s_in and set_mid made r_b, r_mid, r_in and reset_mid, and q and q_b exchanged. It uses the StrongARM script's helpers for placing a device, Metal2 runs, Metal3 columns and Metal1 climbs. `python3 -m palisade.layout_sr_latch --png FILE` draws a picture.

## Floorplan

Each half has four columns, and each column is an NMOS under a PMOS on one straight poly line, as in a standard cell. Every device is one finger of the schematic's size, with no dummies, so the extraction holds the schematic's 16 transistors.

| column, from the outside in | NMOS | PMOS | gate |
|---|---|---|---|
| input buffer | xbsn | xbsp (0.3 um) | s_b |
| second inverter | xisn | xisp | s_mid |
| NAND input | xns | xps | s_in |
| NAND cross-coupled input | xnqs | xpqs | q_b |

The NAND's cross-coupled inputs sit next to the axis, so q and q_b cross it on short runs. Each gate has its contact under the NMOS row and climbs on Metal3 to the channel between the rows. There, each net has one Metal2 track that runs from its drain stripes to the column over the gate that it drives:

| track, from the bottom | nets |
|---|---|
| Metal1 bridge | set_mid (xns to xnqs), reset_mid |
| 1 | s_mid, r_mid |
| 2 | s_in, r_in |
| 3 | q |
| 4 | q_b |
| Metal1 bridge | q (xps to xpqs), q_b |

vss runs on Metal2 over the NMOS row and takes the source stripes by vias, and the PMOS sources climb to a vdd rail above their row. A ptap1 and an ntap1 sit at each end of the rails.

## Ports

| port | labelled on |
|---|---|
| vdd | Metal2 rail above the PMOS row |
| vss | Metal2 rail over the NMOS row |
| s_b, r_b | Metal2 gate runs under the input buffers |
| q, q_b | Metal3 columns over the cross-coupled gates |

## Traps met

The first drawing failed NBL.a in the kit's deck at both ntap1 ties. The deck grows an nBuLay of its own inside every n-well, shrunk by 1.5 um and grown back by 0.5 um, and the well was 3.1 um tall. That left a 1.1 um strip which, together with the ntap1's own nBuLay, had parts narrower than 1 um. The well is now 2.87 um tall, so the deck grows none, and the drawing passed.

## Results

These come from `signoff run signoff/sr_latch.toml` on the extracted cell, which ended in SIGNOFF PASS.

| check or row | result |
|---|---|
| DRC, the kit's KLayout deck | 0 errors |
| LVS, Magic and netgen | 16 devices, 6 ports |
| our own LU.b and wide-metal check (`python3 -m palisade.rules`) | no violation |
| area | 18.5 x 7.9 um, 146 um2 |
| extracted wiring | 13.2 fF |
| delay into the flip-flop load, at most 5 ns | 0.35 ns fast, 0.48 ns typ, 0.68 ns slow, 0.74 ns cold |

The delay bench (`benches/sr_latch.sp`) loads q (out in the top) as the top does, with its 3 fF wire load and a sg13g2_dfrbp_1 D pin. The inputs fall and rise like the extracted StrongARM's outputs at slow (0.74 ns from 80% to 20% falling, 0.14 ns rising), from `benches/strongarm.sp`. The figure is the worse of s_b falling to q rising and r_b falling to q falling, both through vdd/2. The reset side is the slower by one NAND stage. The 5 ns limit is the third of the 15 ns delay row that the latch gets, as in the StrongARM's note.

The two inputs see the same wiring (0.79 fF each), so the StrongARM's outputs stay equally loaded. The estimated wire loads of the schematic are gone.

| net | estimate (fF) | extracted total (fF) |
|---|---|---|
| q, q_b | 2 | 2.66 |
| s_in, r_in | 1 | 1.91, 1.88 |

The whole-circuit runs with both latches extracted are in the StrongARM's note.

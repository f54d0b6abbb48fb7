# Trim reference layout

The drawn trim_ref is built by `make layout`, which runs `palisade/layout_ref.py` and writes `build/trim_ref.gds` in about a second. It shares the core's primitives in `palisade/layout.py` (prepare, draw_row, draw_gate, merge_tracks, clear_spine, draw_spines, label, write and the command line) and has its own unit row, resistor array and order of spines. `python3 -m palisade.layout_ref --png doc/trim_ref.png` redraws the picture below.

![trim_ref as drawn](../trim_ref.png)

## Floorplan

Four PMOS rows share one n-well at the top, and four NMOS rows and the resistor array follow below. The block is 62.9 by 117.1 um (7369 um2).

| row | devices, left to right | fingers |
|---|---|---|
| reference mirror, first | T R T D T R T | 3.9u by 4u |
| reference mirror, second | B T R T R T R T B | 3.9u by 4u |
| replica pair | dummy, P M M P P M M P, dummy | 20.8u by 2u |
| unit diode | five units | 0.5u by 4u |
| mirrors, first | dummy, S C F, dummy | 7u by 9u |
| copy | O | 9u by 9u |
| mirrors, second | dummy, F C S, dummy | 7u by 9u |
| cascode | G K G | 7.8u by 1u |

T is a finger of the replica's tail (xptail), R of the reference diode (xpref), D the step's drive (xpdrive), B the cascode's bias feed (xpbias), P and M the plus and minus replica (xmplus, xmminus), S the subtraction diode (xnminus), C its mirror (xnmirror), F the difference diode (xndiff), O the copy (xnout), K its cascode (xncas) and G a finger of the cascode's bias diode (xnbias). The two mirror rows are a common-centroid pair around the copy, whose centre is the centre of every mirror device. The rppd step stands as four 12.425 um pieces, the rhigh level as four 17 um pieces and the cascode's bias string as twenty more rppd pieces of the step's size, all joined alternately at the top and bottom by Metal1.

Every net has Metal2 tracks along the rows that use it and one Metal3 spine left of the rows. The ports (vdd, vss, ib_ref, vb_dac) are labelled on their spines.

## Simulation cost

Magic extracts every finger as its own transistor. The extraction holds 45 MOS devices (the 39 fingers of the schematic and 6 dummies, which LVS drops as shorted), 28 resistor pieces and 399 fF of wiring capacitance, where the schematic simulates 17 MOS instances. Before the cascode's own bias was added it held 41 MOS devices, 8 pieces and 330 fF. Only the replica row and the two mirror rows have dummies.

The function bench at typ (`signoff sim signoff/palisade.toml function --corner typ`, three whole-circuit transients) took 165, 165 and 167 CPU seconds with the extracted trim_ref, and 150, 136 and 142 CPU seconds with its schematic in a copy of the configuration without its layout key, both run side by side. The extraction therefore adds about 16% to every whole-circuit transient.

## Traps met

The drawings failed the kit's DRC in these ways.

- LU.a flagged the middle of the 45 um reference mirror rows, more than 20 um from the ntap1 at each row end. Three ntap1 ties now sit along the top edge of the well, on a vdd track. The project's own LU.b check then flagged the middle of the two mirror rows, so each has two ptap1 ties on its tie track under its middle devices.
- Four tracks over a 4 um finger put the Metal2 tracks and vias off the 5 nm grid, because draw_row spaces the tracks evenly over the finger. The reference mirror fingers are 3.9 um wide, which gives a 1.1 um pitch, and the port labels are rounded to the grid.
- The same holds for the cascode row, which carries four tracks (out_low, vb_dac, cas_g and bias0). Its fingers are 7.8 um wide, not 8 um, which gives a 2.4 um pitch.

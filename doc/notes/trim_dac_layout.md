# Trim DAC layout

The drawn trim_dac is built by `make layout`, which runs `palisade/layout_dac.py` and writes `build/trim_dac.gds` in about a second. It makes its devices from the kit's PCells and wires them with the primitives of the core's script (`palisade/layout.py`). `python3 -m palisade.layout_dac --png doc/trim_dac.png` redraws the picture below.

![trim_dac as drawn](../trim_dac.png)

## Floorplan

The 65 unit fingers (63 for the code bits and two for the rounding source) form one array of five rows of 13 units. The rows read, top to bottom, with each digit a unit of that bit and a and b the rounding pair xpuh1 and xpuh2:

| row | units |
|---|---|
| 1 | 5555 44 3 2 3 4 555 |
| 2 | 44 555 3 4 2 4 5555 |
| 3 | 55 4 3 1 a 0 b 1 3 4 55 |
| 4 | 5555 4 2 4 3 555 44 |
| 5 | 555 4 3 2 3 44 5555 |

Rows 4 and 5 are rows 2 and 1 turned through 180 degrees about the bit 0 unit in the middle, and row 3 is symmetric in itself, so every bit's units have their centroid on that unit. The rounding pair sits on either side of it. Each run of one bit inside a row is one PCell of one to four fingers (0.5 um by 4 um each), and the PCells of a row stand 1 um apart on the same height. The rows are centred on one axis and spaced 8.6 um apart.

Each row ends in a dummy gate, a 4 um poly line on field 0.1 um beyond the end finger's active area and tied to vdd. An end gate therefore sees poly 0.44 um away, as an inner gate sees its neighbour 0.38 um away, and the dummy has no diffusion, so Magic extracts no device from it.

The switches sit in one row under the array, bit 5 first, each bit's pair side by side with the rounding pair last. The inverters follow in a PMOS row and an NMOS row, with the code lines in the order code0 to code5 and then round. One n-well covers the array, the switches and the PMOS inverters. Taps sit on each row's tie track under the ends and under gaps between PCells, at least 3.5 um apart (n-taps in the n-well rows, p-taps in the NMOS row).

Every source and drain stripe climbs on Metal1 to its net's Metal2 track above the row, and every gate reaches its track below the row through a stub. Each net with tracks at more than one height, and every port, has a Metal3 spine left of the array, so no wire of one net crosses another on the same layer. The net between the two rounding units (stack) stays on a single track in the middle row.

## Ports

Every port is labelled on its Metal3 spine in the top cell, with a pin shape and a text on Metal3. The spines of vdd, vss, vb_dac, code5 to code0, round, fold_p and fold_n run down the left side of the cell.

## Results

These come from `signoff run signoff/trim_dac.toml` in the final CI run, which ended in SIGNOFF PASS. The two rows simulate the extracted DAC from a five-unit PMOS diode fed with 1.7 uA, into outputs held at 0.2 V, without mismatch (`benches/dac_weights.sp`). The diode was fed with 1.27 uA before trim_ref was resized, which gave 0.0028 and 0.0039 LSB.

| check or row | result |
|---|---|
| DRC, the kit's KLayout deck | 0 errors |
| LVS, Magic and netgen | 36 devices and 12 ports match |
| extraction | 585.8 fF of wiring |
| area | 104.1 x 85.5 um (8,906 um2) |
| largest departure of a bit from its binary weight | 0.0027 LSB (cold; limit 0.1 LSB) |
| departure of the rounding source from half a unit | 0.0042 LSB (slow; limit 0.05 LSB) |
| planted fault dac_unit_wrong_bit (one MSB unit on the bit 4 node) | caught by LVS (W = 15.5 um against 16 um) |

With mismatch, the same testbench on the extracted DAC at typ, fed with 1.27 uA, over 12 samples (`signoff sim signoff/trim_dac.toml dac_weights --corner typ --samples 12`) gave a worst bit weight error of 0.015 to 0.092 LSB (sigma 0.022 LSB) and a rounding error of at most 0.0098 LSB. Both rows hold the DAC without mismatch, so they see a wrong drawing rather than a bad die.

Our own LU.b and wide-metal check (`python3 -m palisade.rules build/trim_dac.gds`) finds no violation.

The estimated wire loads left the schematic when the layout landed. The extracted netlist (`build/extracted/trim_dac.spice`) has 12.3 fF of wiring on fold_p and 14.5 fF on fold_n against the 4 fF estimated for each, of which 4.5 fF lies between the two along the switch row. vb_dac carries 127 fF, 117 fF of it to vdd, against the 15 fF estimated. That line is held by the unit diode and carries no signal, and the units' own gate capacitance is larger still.

With the extracted DAC and core in `signoff/palisade.toml`, and trim_ref as it was then, the trim testbench gave 42.05 mV and 42.90 mV of range with a 1.269 mV step at typ (vcm 0.3 V), and 37.76 mV and 38.48 mV with a 1.129 mV step at fast (vcm 0.3 V), as it did with the schematic DAC.

## Extracted devices

Magic extracts every finger of a PCell as its own transistor. The core's four-finger pair devices come out as four lines each, so grouping units into multi-finger PCells leaves the count unchanged. The extracted DAC has 93 transistors, which are the 65 unit fingers, 14 switches and 14 inverter devices. The schematic has 36 devices. Two changes keep it that low. The switches are one finger each instead of 2^k fingers of 0.15 um (128 fingers in all), and the dummies are gates on field instead of dummy fingers.

The switch change moved the worst bit weight by less than 0.003 LSB in the weight testbench on the schematic at the four corners. Wider unit fingers would halve the count of unit fingers, but they don't match. With bits 1 to 5 made of 1 um fingers, each carrying two units, the mean unit came out 4.5% (slow) to 12.8% (fast) below that of 0.5 um fingers, and bit 0 stood 0.05 to 0.15 LSB off its weight. That was the same testbench on a scratch schematic.

In the current testbench at typ (`signoff sim signoff/palisade.toml current --corner typ`), the whole circuit has 240 transistors with the extracted DAC against 183 with the schematic DAC, and the run took 75 CPU seconds against 60. The two runs were made at the same time on the shared machine.

## Open points

Each PCell in the array has its own diffusion, so the share of fingers that end a diffusion differs from bit to bit. Every finger of a one- or two-finger PCell ends one, as do two of three and half of four. The kit's models and Magic's netlist leave out diffusion length, so no run here shows the effect.

## Traps

The first tap rows had an n-tap under every gap between the switches and between the inverters, 1.8 um apart. The kit's deck failed them on NBL.b, because the n-tap's buried layer reaches past its 1 um active area. Taps 2.8 um apart still failed, so the script keeps n-taps at least 3.5 um apart.

The core's gate primitive draws the poly bar 0.14 um below the active area and relies on the PCell's gate reaching 0.18 um below it. A 0.15 um finger's gate reaches only 0.105 um, so the bar would not touch it. The narrowest switch is therefore 0.3 um.

In the weight testbench, every `op` in the control block opens a new plot, and vectors made with `let` in the plot before are lost. The deck carries each current in a variable (`set`) from one operating point to the next.

# StrongARM latch layout

The drawn strongarm is built by `make build/strongarm.gds`, which runs `palisade/layout_strongarm.py` in about a second. The script draws the left half from a table and mirrors it about x = 0 with every _p and _n net exchanged, so the two halves are the same shapes by construction. It uses the core's primitives (prepare, draw_gate, label, write and the command line) and adds a few of its own for a cell this small: placing one device by its active area, a Metal2 run from a via to a Metal3 column, and a Metal1 climb up a stripe. `sr_latch` reuses them. `python3 -m palisade.layout_strongarm --png FILE` draws a picture.

## Floorplan

Every device is one finger of the schematic's size, and there are no dummies, so Magic extracts the schematic's 11 transistors and nothing more.

| row, from the bottom | left of the axis | on the axis | right of the axis |
|---|---|---|---|
| tail | | xtail | |
| input pair | xinp | | xinn |
| NMOS cross-coupled pair | xnp | | xnn |
| PMOS cross-coupled pair | xpp | | xpn |
| precharge | xrxp, xrp | | xrn, xrxn |

The tail switch sits on the axis. The four precharge switches form one row centred on it, with the output switches inside and the x_p and x_n switches outside. The two PMOS rows share one n-well with an ntap1 at each end, and a ptap1 sits at each end of the tail row.

Inside each half, the outer stripe of a device goes outward and the inner stripe inward, so the Metal2 runs of one row never meet. x_p and x_n have a Metal3 column outside the devices, out_p and out_n one each 0.8 um either side of the axis, and vdd one at each end of the n-well. The tail's drain climbs on Metal1 to the pair's common run. The clock has a column on each side, 3 um from the axis, joined by the tail's gate run below and the precharge gate run above.

The cross-coupled gates are the one place where the halves cannot be alike, because out_p and out_n must cross the axis. Each pair of gate runs crosses on two tracks 0.6 um apart, the left gate on the upper track at the NMOS pair and on the lower one at the PMOS pair. Every gate stub runs down to the lower track and both output columns reach it, so the only difference left is which track carries the via.

## Ports and labels

| net | labelled on |
|---|---|
| vdd | Metal2 rail above the precharge row |
| vss | Metal2 rail across the tail row |
| clk | left clock column (Metal3) |
| in_p, in_n | Metal2 gate runs under the pair |
| out_p, out_n | output columns (Metal3) |
| x_p, x_n | Metal3 columns, not ports |
| tail | Metal2 common run of the pair, not a port |

x_p, x_n and tail carry labels so that the extraction keeps their names. The error model finds the latch's input pair by its gate (in_p, in_n) and its channel from x_p or x_n to tail.

## An offset drawn in

In the first drawing the clock had a single column on the axis and the gate stubs ended at their own tracks. DRC and LVS passed, but the regeneration bench found no split at +1 mV at slow, because the latch decided the wrong way. A staircase of input differences in 0.25 mV steps at slow (a probe deck in the run folder, `signoff sim` on the extraction) put the trip point at +2.4 mV, against -0.25 to 0 mV for the schematic.

The extraction showed why. out_p had 0.895 fF to clk against 0.826 fF for out_n, and 0.097 fF to tail against 0.022 fF, and 0.17 fF more wiring in all. The clock swings by the whole supply as evaluation starts, and through the extra capacitance it moves out_p differently from out_n, which the latch reads as millivolts at its input. The clock now has a column on each side, clear of the outputs, and the stubs and columns are evened out as described above. The same probe then put the trip point between 0 and +0.25 mV, and the outputs carry 3.12 fF (out_p) and 3.05 fF (out_n) of wiring.

## Results

These come from `signoff run signoff/strongarm.toml` on the extracted cell, which ended in SIGNOFF PASS.

| check or row | result |
|---|---|
| DRC, the kit's KLayout deck | 0 errors |
| LVS, Magic and netgen | 11 devices, 7 ports |
| our own LU.b and wide-metal check (`python3 -m palisade.rules`) | no violation |
| area | 12.0 x 18.2 um, 218 um2 |
| extracted wiring | 14.6 fF |
| regeneration at 1 mV, at most 5 ns | 0.29 ns fast, 0.51 ns typ, 0.92 ns slow, 1.37 ns cold |
| planted fault strongarm_cross_gate | caught by LVS (out_p has one NMOS gate too many, out_n one too few) |

The regeneration bench (`benches/strongarm.sp`) holds the inputs at vcm_ref, which is half the supply, 1 mV apart either way. It drives the clock through a sg13g2_buf_4 as in the top and loads the outputs with the SR latch's input buffers. The figure runs from the clock at the latch crossing vdd/2 to the outputs split by vdd/2, and the worse polarity counts. The 5 ns limit is a third of the 15 ns delay row, which the gated clock's buffer, this latch and the SR latch share. The 50 ns high phase of the 10 MHz clock is a looser bound. Cold is the slowest corner, as the table shows.

The wire loads that the schematic estimated are gone, since the extraction carries the real ones.

| net | estimate (fF) | extracted total (fF) |
|---|---|---|
| out_p, out_n | 2 | 3.12, 3.05 |
| x_p, x_n | 1 | 2.17 |
| in_p, in_n | 2 | 0.79 |
| tail | 1 | 1.15 |

## Whole circuit

A copy of `signoff/palisade.toml` in `build/h_latch` with layout keys for strongarm and sr_latch simulated both extractions, with preamp_core, trim_dac and trim_ref extracted and the other cells from their schematics. A second copy kept both latches on their schematics as they were before the layout, with their wire loads.

| bench | schematic latches | extracted latches |
|---|---|---|
| delay, slow, vcm 0.05 V (at most 15 ns) | 1.117 ns | 1.135 ns |
| function, cold, three runs: wrong decisions | 0 | 0 |
| function, cold: power-down current, wake-up, blank recovery, false flags | 0.657 uA, 0.399 us, 1 clock, 0 | 0.657 uA, 0.399 us, 1 clock, 0 |
| function, cold: CPU seconds of each run | 76, 80, 78 | 77, 78, 76 |

The extracted latches add no transistors, so the whole-circuit runs cost what they did.

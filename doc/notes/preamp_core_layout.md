# Preamp core layout

The drawn preamp_core holds the whole preamp but its CMFB amplifier: the tail, the input pair, the folding sinks, the cascodes, the loads, the summing resistors and the four cmim capacitors. `make build/preamp_core.gds` runs `palisade/layout.py` and writes the GDS in about a second. The script makes each device from the kit's own PCells (library SG13_dev, through the klayout module in python3), one variant at a time, and then places and wires them with gdstk using straight rectangles only. `python3 -m palisade.layout --png doc/preamp_core.png` redraws the picture below.

![preamp_core as drawn](../preamp_core.png)

## Floorplan

The tail's eight 8u/1u units stand in one row at the top, centred on the input pair's axis, with an ntap1 at each end. They have no dummies, because all eight are one device in parallel and no ratio inside the core depends on them.

The input pair sits below in two rows in the tail's n-well, ABBA over BAAB, where A is the in_p side (xmp1a..d, drains on fold_n) and B the in_n side (xmp2a..d, drains on fold_p). Each row has a dummy pair device at both ends and an ntap1 beyond each dummy. The folding sinks sit in one row below them as dummy, xms_p, xms_n, dummy, with a ptap1 at each end.

The eight rhigh segments stand to the right as 32 straight pieces of 73.25 um, four in series for each 293 um segment, joined alternately at the top and bottom by Metal1. The segments run p1 n1 n2 p2 p3 n3 n4 p4 from left to right (ABBA twice), with a dummy strip at each end whose two heads are on vss. The first segment of the out_p chain is drawn right to left, so out_p and out_n enter the array on neighbouring pieces.

The cascodes and the PMOS loads form a column under the left end of the array. The NMOS cascodes and the PMOS cascodes each sit in a row of dummy, xmc_p, dummy, dummy, xmc_n, dummy on the 1.4 um pitch of the resistor pieces, so each output can climb straight up on Metal3 from the PMOS cascode drain through the NMOS cascode drain to its first resistor piece. The two dummies in the middle keep the out_p and out_n climbs 4.2 um apart. The loads sit below as dummy, xml_pa, xml_na, xml_nb, xml_pb, dummy, in a second n-well with the PMOS cascodes.

The capacitors sit over that column, in two pairs side by side across the outputs' climbs: the 27 fF bypass pair (xcs_p, xcs_n) on top and the 10.5 fF Miller pair (xcc_p, xcc_n) under it. Each output reaches its two Metal5 bottom plates by a via stack straight up from its own climb, so no output wiring is added beyond the plates. The top plates of each pair are joined on TopMetal1 and brought down through a TopVia1 beside the pair: cm_sense on the right, then on Metal4 and a Metal3 drop to its track under the array, and vcmfb on the left, then on Metal4 and Metal2 to its spine. The outputs are on the bottom plates because the top plates would need TopMetal1 of at least 1.64 um width.

Every dummy has its gate, source and drain tied to its row's supply (vdd for PMOS, vss for NMOS and rhigh), and LVS drops all 18 of them as shorted dummies. Magic's netlist keeps them, and gives some of them the whole supply net's diffusion as source area (as=51.6p on one PMOS cascode dummy), which is harmless because their source, drain and bulk are one net.

Inside a device the PCell's Metal1 stripes are kept. Each net has horizontal Metal2 tracks across the rows that use it and one vertical Metal3 spine, left of the rows for gates, tail, vdd and the load nodes, and right of them for fold_p, vss and fold_n. The outputs have no spine, only their climb.

## Ports

Every port is labelled on drawn metal in the top cell, with a pin shape and a text on the same layer. The inner net tail carries a text label alone, so that the extraction keeps its name for the error model's tail and pair roles.

| port | labelled on |
|---|---|
| vdd, vb_tail, in_p, in_n, vb_pcas, vb_pload, vb_ncas, vcmfb | Metal3 spine left of the rows |
| vss, fold_p, fold_n | Metal3 spine right of the rows |
| out_p, out_n | Metal3 climb under the resistor array |
| cm_sense | Metal2 track under the resistor array |

## Results

These come from `signoff run signoff/preamp_core.toml` on the drawn layout, which ended in SIGNOFF PASS.

| check | result |
|---|---|
| DRC, kit KLayout deck | 0 errors, LU.a, LU.b and the MIM rules included |
| LVS, Magic and netgen | 38 devices and 14 ports match |
| extraction | 451.9 fF of wiring, 82 MOS fingers (18 of them dummies), 4 cap_cmim |
| planted fault resistor_segment | caught by LVS (L = 1132 um against 1172 um) |
| area | 86.2 x 96.4 um, 8,308 um2 |
| our own LU.b and wide-metal check (`python3 -m palisade.rules`) | no violation |

Magic extracts each piece as rhigh w=0.5u l=73.25u, and LVS merges each chain of 16 pieces to 1172 um, the schematic's 4 x 293 um, so the schematic keeps one device per segment. LVS holds the merged chain to 1%, so a piece drawn less than 11.7 um short would pass. The planted fault draws the segment xrp2 40 um short.

The table gives the wiring capacitance of the extracted netlist (`signoff extract signoff/preamp_core.toml`, then `build/extracted/preamp_core.spice`) on each net to every other net, before and after the tail and capacitors moved in.

| net | core without tail and capacitors (fF) | core as drawn now (fF) |
|---|---|---|
| tail | 24.4 | 35.4 |
| fold_p | 20.0 | 20.0 |
| fold_n | 19.6 | 19.6 |
| out_p | 2.49 | 4.92 |
| out_n | 2.43 | 4.69 |
| cm_sense | 1.18 | 5.99 |
| vcmfb | | 14.5 |

On out_p, 1.70 fF now goes to vss, 0.50 fF to cm_sense and 0.57 fF to vcmfb (the TopMetal1 tabs over the plates' Metal5 margin), and 0.40 fF to out_n. The first cut of the capacitors stood beside the column with 17 um Metal4 runs from the climbs, which put 6.15 fF on out_p and 0.66 fF between the outputs, and the time constant below came out at 64.2 ns.

## Gain and time constant

The gain row holds the preamp with the extracted core and the CMFB amplifier, bias and trim cells and the latch from their schematics (`benches/core_gain.sp`), at the four sign-off corners and at ss, 1.32 V, -40 C, where a second row holds the output time constant that the same deck prints. In the run above the gain was 41.43 dB at its lowest (slow, vcm 0.05 V) and the time constant 62.21 ns at that crossing (vcm 0.3 V), against 61.84 ns before the move. With the tail and capacitors in the core the row already carries their wiring, which the parent level never had.

The NMOS cascodes were then narrowed from 4.5u to 3.5u. At ff, 1.08 V, 125 C with wcs passives and vcm 0.05 V the gain had been 40.25 dB. An operating point there showed the input pair at the edge of triode (vds 0.165 V against a vdsat of 0.151 V), with 10.9 uS of output conductance on each folded node beside the sink's 23.5 uS. The narrower cascode needs 16 mV more gate-source voltage, which lowers the folded nodes by as much and leaves the pair 30 mV above its vdsat (2.1 uS a device instead of 2.7 uS). The sinks still keep 38 mV above theirs.

| NMOS cascode | gain at ff, 1.08 V, 125 C, wcs, vcm 0.05 V (dB) | gain at slow, vcm 0.05 V (dB) | time constant at ss, 1.32 V, -40 C, vcm 0.3 V (ns) |
|---|---|---|---|
| 4.5u (before) | 40.26 | 41.98 | 59.29 |
| 4.0u | 40.45 | 41.69 | 59.34 |
| 3.8u | 40.51 | 41.60 | 59.40 |
| 3.5u (kept then) | 40.57 | 41.44 | 59.54 |
| 3.0u | 40.56 | 41.01 | 59.97 |
| 2.5u | 40.32 | 40.24 | 60.70 |
| 4.5u at 0.18 um length | 38.18 | 42.11 | 62.56 |

These are `signoff sim` runs of the gain deck with every block from its schematic on a scratch copy of the project. Longer cascodes raise their own gm/gds but push the sinks into triode, and wider sinks lower the time constant with the gain. With the drawn core and the CMFB amplifier extracted, the ff crossing gave 40.55 dB (`gain --corner ff_hot_wcs --at vcm=0.05` on a copy of signoff/palisade.toml with that corner added). The same crossing with bcs passives then gave 39.53 dB, and the cascodes are now 4u at 0.18 um over 30u sinks (design note on the preamp gain at ff, 1.08 V, 125 C with bcs passives).

# Preamp core layout

The drawn preamp_core is built by `make layout`, which runs `palisade/layout.py` and writes `build/preamp_core.gds` in about a second. The script makes each device from the kit's own PCells (library SG13_dev, through the klayout module in python3), one variant at a time, and then places and wires them with gdstk using straight rectangles only. `python3 -m palisade.layout --png doc/preamp_core.png` redraws the picture below.

![preamp_core as drawn](../preamp_core.png)

## Floorplan

The input pair sits in two rows in one n-well, ABBA over BAAB, where A is the in_p side (xmp1a..d, drains on fold_n) and B the in_n side (xmp2a..d, drains on fold_p). Each row has a dummy pair device at both ends and an ntap1 beyond each dummy. The folding sinks sit in one row below them as dummy, xms_p, xms_n, dummy, with a ptap1 at each end.

The eight rhigh segments stand to the right as 32 straight pieces of 73.25 um, four in series for each 293 um segment, joined alternately at the top and bottom by Metal1. The segments run p1 n1 n2 p2 p3 n3 n4 p4 from left to right (ABBA twice), with a dummy strip at each end whose two heads are on vss. The first segment of the out_p chain is drawn right to left, so out_p and out_n enter the array on neighbouring pieces.

The cascodes and the PMOS loads form a column under the left end of the array. The NMOS cascodes and the PMOS cascodes each sit in a row of dummy, xmc_p, dummy, dummy, xmc_n, dummy on the 1.4 um pitch of the resistor pieces, so each output can climb straight up on Metal3 from the PMOS cascode drain through the NMOS cascode drain to its first resistor piece. The two dummies in the middle keep the out_p and out_n climbs 4.2 um apart. The loads sit below as dummy, xml_pa, xml_na, xml_nb, xml_pb, dummy, in a second n-well with the PMOS cascodes.

Every dummy has its gate, source and drain tied to its row's supply (vdd for PMOS, vss for NMOS and rhigh), and LVS drops all 18 of them as shorted dummies. Magic's netlist keeps them, and gives some of them the whole supply net's diffusion as source area (as=51.6p on one PMOS cascode dummy), which is harmless because their source, drain and bulk are one net.

Inside a device the PCell's Metal1 stripes are kept. Each net has horizontal Metal2 tracks across the rows that use it and one vertical Metal3 spine, left of the rows for gates, tail, vdd and the load nodes, and right of them for fold_p, vss and fold_n. The outputs have no spine, only their climb.

## Ports

Every port is labelled on drawn metal in the top cell, with a pin shape and a text on the same layer.

| port | labelled on |
|---|---|
| vdd, tail, in_p, in_n, vb_pcas, vb_pload, vb_ncas, vcmfb | Metal3 spine left of the rows |
| vss, fold_p, fold_n | Metal3 spine right of the rows |
| out_p, out_n | Metal3 climb under the resistor array |
| cm_sense | Metal2 track under the resistor array |

## Results

These come from `signoff run signoff/preamp_core.toml` on the drawn layout, which ended in SIGNOFF PASS.

| check | result | time |
|---|---|---|
| DRC, kit KLayout deck | 0 errors, LU.a and LU.b included | 6 to 7 s |
| LVS, Magic and netgen | 26 devices and 14 ports match | 1 s |
| extraction, `signoff extract` | 417.0 fF of wiring | 1 s |
| planted fault resistor_segment | caught by LVS (L = 1132 um against 1172 um) | 2 s |
| area | 86.2 x 97.4 um, 8,394 um2 | |

Magic extracts each piece as rhigh w=0.5u l=73.25u, and LVS merges each chain of 16 pieces to 1172 um, the schematic's 4 x 293 um, so the schematic keeps one device per segment. LVS holds the merged chain to 1%, so a piece drawn less than 11.7 um short would pass. The planted fault draws the segment xrp2 40 um short.

The estimated wire loads came out of `spice/preamp_core.spice` when the layout landed. The table compares them with the extracted netlist (`build/extracted/preamp_core.spice`), where "total" is all the wiring capacitance on the net to any other net.

| net | estimate (fF) | extracted total (fF) | of which to vss (fF) |
|---|---|---|---|
| tail | 4 | 24.4 | 0.7 |
| fold_p | 2 | 20.0 | 5.4 |
| fold_n | 2 | 19.6 | 4.7 |
| out_p | 2 | 2.49 | 0.95 |
| out_n | 2 | 2.43 | 1.04 |
| cm_sense | 2 | 1.18 | 0.78 |

Much of the capacitance on tail and the folded nodes lies inside the pair and sink PCells, between their source and drain stripes (tail to fold_p is 6.1 fF, and the two tracks that could add to it run 3 um apart). On out_p, 0.50 fF goes to fold_p and 0.22 fF to load_p inside the cascodes, and 0.18 fF to out_n.

The gain row holds the preamp with the extracted core and every other cell from its schematic (`benches/core_gain.sp`), at the four sign-off corners and at ss, 1.32 V, -40 C, where a second row holds the output time constant that the same deck prints. With the capacitor change in the note Output time constant at ss, 1.32 V, -40 C, the run above gave 42.02 dB at its lowest (slow, vcm 0.05 V) and 63.29 ns at that crossing (vcm 0.3 V).

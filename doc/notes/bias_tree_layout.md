# Bias tree layout

`python3 -m palisade.layout_bias_tree` writes `build/bias_tree.gds` (43.3 x 135.7 um, 5872 um2) from the kit's PCells in about a second. It uses the core script's primitives (prepare, draw_gate, merge_tracks, clear_spine, draw_spines, label, write and the command line) and the row of mixed devices (`draw_mixed_row`), a row of devices of any size with their bottoms level. Every source and drain stripe climbs on Metal1 to its net's Metal2 track above the row, and every gate drops to a track below, so small switches and 8 um fingers can share a row. The calibration switches use the same row.


## Floorplan

| row, top to bottom | devices, left to right | size |
|---|---|---|
| PMOS, in one n-well | xpark_pcas, xppcas, xpncas, xpload, xpark_pload, xpark_tail, xptail, xpark_ref, xcut_cm, xsleep_p | as the schematic |
| cascodes | xnloadc, xndc1, xntailc, xnrefc, xndc2 | 8u by 0.5u |
| mirrors | xnpcas, xnload, xnd1, xntail, xnref, xnd2, xncmfb | 8u by 2u |
| footers and NMOS switches | seven footers in the mirrors' order, xsteer, xpark_mirror, xpark_ncas, xsleep_n, xnncas | 2u by 0.13u, and as the schematic |
| rppd pieces | xrpcas (2 x 48.5u), xrncas (2 x 41u), the vcm_ref divider (16 x 58.375u) | 0.5u wide |

The tail and reference sinks sit between the two diodes (D1 T R D2), each with its cascode above it and its footer below it in the same order, so each power-down switch is beside the device it switches. The diodes keep their single 8 um fingers and the mirrors keep their sizes, so the row has no dummies. The divider's two halves are eight equal pieces each, which keeps vcm_ref at half the supply whatever the pieces' heads add. The pcas and ncas replica resistors are now two pieces each, which the schematic follows.

Every net has a Metal3 spine left of the rows. The twelve ports are labelled on their spines, and the inner nets that the error model names (mirror_g, ref_c, tail_c and the diode, tail and reference footers) carry a bare Metal3 text, which names the net in the extraction without making it a port.

## Simulation cost

The extraction holds the schematic's 34 transistors and 20 rppd pieces, with no dummies (the schematic had 27 transistors and 4 resistors before the footers and the divider pieces). The current bench at typ (`signoff sim`, one whole-circuit run) took 41 CPU seconds with both cells from their schematics (signoff/palisade.toml) and 45 CPU seconds with the bias tree and the calibration switches extracted (a private copy with their layout keys), run side by side.

## Traps met

- The core script's `clear_spine` treated two tracks one pitch apart as clear, but each spine runs 0.3 um past its last track, so ib_cmfb's spine landed on the same x as vss and touched it. LVS reported the ports vss and ib_cmfb shorted. `clear_spine` now keeps spines whose spans come within 0.8 um of each other on separate x (`SPINE_END` in the core script), which leaves the preamp core and trim_ref as drawn before and moved the spines here and in cal_switch (area 297 to 280 um2). Both cells pass DRC and LVS again.
- The calibration switch's device cell was named cal_switch, like the top cell, and the GDS could not be read (a cell that holds itself). Its devices now have a prefix of their own.

## Results

`signoff run signoff/bias_tree.toml` ended in SIGNOFF PASS: zero DRC errors, an LVS match, 469 fF of extracted wiring, and our own LU.b and wide-metal checks clean. Its own row reads each branch through a copy of its own diode or load outside the block, with the copy's terminals forced to the block's node voltages, and the bench drives 10 uA into ibias from a supply of its own.

| corner | tail | load | reference | worst of the three (at most 2%) | CMFB tail | vb_pcas sink | vb_ncas branch |
|---|---|---|---|---|---|---|---|
| typ | 5.021 uA | 5.019 uA | 5.017 uA | 0.42% | 5.136 uA | 5.267 uA | 5.072 uA |
| slow | 5.012 uA | 5.011 uA | 5.007 uA | 0.27% | 5.076 uA | 4.917 uA | 4.963 uA |
| fast | 5.034 uA | 5.033 uA | 5.032 uA | 0.67% | 5.333 uA | 5.748 uA | 5.239 uA |
| cold | 4.980 uA | 4.978 uA | 4.977 uA | 0.50% | 4.483 uA | 4.483 uA | 4.734 uA |

The limit holds the three cascoded branches, because the preamp's output time constant runs as the inverse of its tail and load currents with 5% to spare, and the trim step follows the reference branch. The CMFB tail and the vb_pcas sink have no cascode (bias mirror note) and are printed only.

Whole-circuit runs on a private copy of signoff/palisade.toml with both cells extracted:

| run | figure | limit |
|---|---|---|
| startup, cold at -40 C | 1.847 us (1.80 before) | at most 2.0 us |
| trim, ss_cold_bcs, vcm 0.05 V | -40.92 and +41.72 mV | at least 30 mV |
| current, typ | 136.6 uA | at most 200 uA |
| function, ff_hot_wcs | 0 wrong decisions, power-down 0.844 uA analog (1.83 before) | see the power-down note |

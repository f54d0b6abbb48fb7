# Preamp gain at ff, 1.08 V, 125 C with bcs passives

The gain bench at ff, 1.08 V, 125 C with bcs passives gave 39.53 dB at vcm 0.05 V and 40.27 dB at vcm 0.3 V, against 40 dB, with every cell extracted (`signoff sim signoff/palisade.toml gain --corner ff_hot_bcs`). With wcs passives the same crossing gave 40.53 dB. No sign-off corner puts bcs passives at 125 C, and `make crossings` ran that crossing only with wcs passives, so CI never saw it. The corner is now our own corner ff_hot_bcs, where every row that names no corners runs, and the row preamp_gain_crossing holds the gain there at both input common modes.

## Cause

An operating point of the gain deck (schematic, vcm 0.05 V) showed the folded nodes at 0.194 V and the 20u/1u sinks only 1 mV above their saturation voltage. A lone sink swept at that corner and current (39.5 uA) has 30 uS of output conductance at 0.2 V and 22.6 uS at 0.26 V, so the sinks sat on their knee. With the input pair's 5.7 uS beside them, the folded nodes carried 38.5 uS against the NMOS cascode's 156 uS of gm, and the NMOS side's output resistance came to about 340 kOhm, against 4.2 MOhm on the PMOS side. The rhigh summing resistors, at their lowest there (2.26 MOhm a side), took another 1.1 dB.

The folded nodes sit an rppd drop above vss, set by the replica in the bias tree, so they move with the passives corner. With wcs passives they sit 38 mV higher, where the sinks have 39 mV to spare and the input pair only 29 mV at vcm 0.05 V. Between the pair's headroom and the sinks' knee the window at this corner is about 70 mV wide.

## Attempts

Each attempt ran the gain, cmfb and startup decks on the schematics (`signoff sim --schematic` on a scratch copy of the project with the crossings added as corners). The time constant is the one at ss, 1.32 V, -40 C and vcm 0.3 V, whose own limit is 65 ns. The baseline there was 58.12 ns on the schematic against 62.4 ns with the core extracted, a phase margin of 54.6 degrees at fast (57.8 extracted) and a start-up of 1.52 us at slow and -40 C (1.87 extracted).

| change | gain at ff, 1.08 V, 125 C, bcs, vcm 0.05 / 0.3 V (dB) | gain there with wcs, vcm 0.05 V (dB) | time constant (ns) | other |
|---|---|---|---|---|
| none | 39.53 / 40.27 | 40.53 | 58.12 | |
| summing resistors twice as long (eight segments a side) | 40.12 / 40.90 | 40.91 | 66.10 | |
| the same with the bypass capacitors halved (13.5 fF) | 40.12 / 40.90 | | 56.89 | phase margin 73.6 deg, but the output common mode swung between the rails with a period of about 2 us at every start-up corner |
| bias tree's replica rppd 45u instead of 41u (folded nodes 16 mV higher) | 40.12 | 39.97 | | |
| sinks 40u/1.5u | 40.47 / 41.28 | 41.03 | 59.19 | phase margin 49.7 deg, start-up 1.91 us |
| sinks 30u/1u, NMOS cascodes 4u/0.18u, Miller capacitors 2.7 um | 40.72 / 41.52 | 40.91 | 58.33 | phase margin 56.3 deg, start-up 1.52 us |

The longer resistors load the outputs less, but their own capacitance along the sense path either adds to the output time constant or, with smaller bypass capacitors, delays the common-mode sense until the loop oscillates in the large signal. Raising the folded nodes only trades the sinks' knee against the pair's triode from one passives corner to the other. Larger sinks help most, because a lower saturation voltage widens the window, but a tripled gate area on vcmfb costs phase margin and start-up time.

## Fix

The sinks are 30u/1u, which lowers their saturation voltage by about 15 mV, and the NMOS cascodes are 4u at 0.18 um, whose intrinsic gain is higher than at 0.13 um. The bias tree's cascode replica has the same length (2.6u/0.18u), so the folded nodes stay within 5 mV of where they were. At ff, 1.08 V, 125 C with bcs passives the sinks now keep 20 mV above their saturation voltage and the NMOS side rises to about 400 kOhm. At ss, 1.32 V, -40 C it stays at 543 kOhm against 550 kOhm before, because the sinks there are deep in saturation and the wider ones have a little more output conductance, so the time constant hardly moves. The Miller capacitors grew from 2.6 to 2.64 um (10.5 to 10.8 fF) to give back the phase margin that the larger sinks and cascodes took. At 2.7 um the time constant rose by 0.3 ns. At 2.65 um the kit's DRC found a port pin off the 5 nm grid, because the layout script put labels at the middle of a track span without snapping; its label primitive now snaps to the grid, which leaves every drawn cell as it was at the sizes in use and passes DRC at 2.65 um.

With every cell extracted (`signoff sim` of the gain, cmfb and startup decks and `signoff sim signoff/preamp_core.toml core_gain`), the gain at ff_hot_bcs is 40.72 dB at vcm 0.05 V, the time constant at ss, 1.32 V, -40 C is 62.42 ns (62.4 ns before), the phase margin at fast 57.9 degrees (57.8 before) and the start-up at slow and -40 C 1.89 us (1.87 us before). The CMFB amplifier's own rows now drive the larger sinks: 33.8 dB and 1.64 MHz at slow, against at least 30 dB and 1 MHz. The power-down current at ff, 1.08 V, 125 C with wcs passives reads 1.284 uA, against 1.287 uA before.

`make crossings` with the resized core met every row at every crossing but the power-down current at ff, 1.08 V, 125 C (1.284 uA with wcs passives, 1.257 uA with bcs). The gain there is 40.91 dB with wcs passives, and the time constant at ss, 1.32 V, -40 C is 63.02 ns. At ss, 1.08 V, -40 C with bcs passives the wake-up row now reads 0.599 us against 0.299 us before: the first decision of a -2 mV run that followed four at +2 mV, 0.5 us after enable rose, was still wrong, and every decision after it was right, inside the row's 2.0 us.

The model's equations were held to samples beyond CI's on the resized core: `signoff sim signoff/palisade.toml model_range --corner fast,cold,ff_hot_bcs --samples 20` gave a raw offset within 0.291 mV of each sample's servo (at most 0.6 mV), a mid-scale step within 1.18% (at most 3%, ff_hot_bcs sample 17) and a trim range of at least 41.6 mV (fast, sample 8) over the 60 runs.

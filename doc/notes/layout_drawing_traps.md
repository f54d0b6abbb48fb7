# Drawing traps in the preamp core

The pip klayout module (0.30.12) wrote only one of the PCell variants to the GDS file. A layout holding a pmos and an nmos variant, written with or without context information, read back with the pmos alone. `palisade/layout.py` therefore copies each variant into a plain cell (core_pair, core_sink and so on) before writing the device file that gdstk reads.

The kit's deck failed the first resistor array on EXTB.b and Sal.b. The rhigh PCell draws EXTBlock and SalBlock 0.2 um beyond each side of the 0.5 um body, so pieces on a 1.2 um pitch left gaps of 0.3 um, under the 0.31 um and 0.42 um that the rules ask. The pieces now sit on a 1.4 um pitch.

The PMOS cascodes on that same 1.4 um pitch failed pSD.b, because each PCell's pSD ends 0.18 um beyond its active area and left 0.23 um between neighbours. The script draws one pSD rectangle over any PMOS row packed that closely.

Via landings made as a bare 0.3 by 0.3 um square of Metal2, and a Metal3 spine that joined a single track, were under the 0.144 um2 minimum area (M2.d, M3.d). Landing pads are now 0.3 by 0.5 um, and every spine runs 0.3 um beyond its last via.

## Drawings that start together

The kit's PCell library preprocesses some of its modules into files of fixed names in the temporary folder when it is imported, and deletes each file once it is loaded. When the planted layout faults were built side by side in a sign-off run, one drawing deleted `via_stack_code_pre.py` under another and that fault's build stopped with FileNotFoundError, which signoff rightly counts as no catch. `make_devices` now points Python's temporary folder at a fresh folder of its own while the library is imported, and removes it afterwards. Eight drawings of trim_ref and trim_dac started at once then all finished.

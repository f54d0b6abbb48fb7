# Device width in the sg13_lv models

A wide single finger is not a safe way to draw the input pair in these models. An sg13_lv_pmos of 40 um in one finger carried 2.7 uA where four fingers of 10 um in the same bias carried 72 uA, and at 20 um in one finger the current per micron was a third lower than at 13 um. The first wide input pair was drawn that way and looked better than it was. Every PMOS and NMOS in the preamp now has fingers of 10 um or less, and the pair uses 6.5 um fingers through ng.

The NMOS current per micron also depends on finger width at the same bias, from 15.3 uA/um at 1 um to 21.1 uA/um at 10 um (L = 0.5 um, typ). A half-width copy of a mirror unit came out 23% low. Mirrors in the bias tree and the CMFB amplifier therefore use identical fingers and set their ratios by finger count. The cascode replicas that set vb_ncas and vb_pcas are half-width copies, which only shifts the folded-node and load voltages by a few millivolts.

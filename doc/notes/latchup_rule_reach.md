# LU.b in the kit's deck and in our own check

The SG13G2 Layout Rules (section 7.2.2) state LU.b as a maximum of 20 um from any portion of N+ active in the p-well to a pSD tie. The kit's KLayout deck checks less than that. It grows the ties by 20 um in 0.5 um octagon steps and flags only an N+ area that does not touch the grown ties at all, so an area that starts near a tie and runs far past 20 um passes.

We saw this on two small drawn layouts run through the kit's KLayout DRC on one thread. The first is an N+ strip from 5 to 25 um beside a 1 by 2 um tie. The deck reported no LU.b error, and `python3 -m palisade.rules` reported LU.b at 25.000 um. The second is a kit nmos (20u/1u, two fingers) with its only ptap1 29 um from its active area. Both the deck and our script reported LU.b there, and ours measured 32.060 um.

`palisade/rules.py` therefore measures every point of each N+ area. It grows the ties with round corners and bisects on the distance until no part of the area is left outside. Wide-metal spacing needs no such care. On a layout with one pair just over and three just inside each threshold for M1.e, M2.f and TM2.bR, the deck and our script flagged the same three pairs.

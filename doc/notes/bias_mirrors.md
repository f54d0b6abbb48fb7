# Bias mirror accuracy

The first bias tree mirrored the bench current with plain NMOS devices of 2 um length. The mirror outputs that feed the PMOS diodes sit near 0.7 V while the input diode sits near 0.3 V, and drain-induced barrier lowering put 18% more current into those outputs. The tail came out at 47 uA instead of 40 uA and the loads at 12 uA.

The bench current now flows through a two-device diode stack, and the outputs that feed vb_tail, vb_pload and ib_ref have cascodes with their gates on ibias, so the bottom devices see the same drain voltage as the input diode. The tail is 40.2 uA at typ and each output is within 1% of 5 uA at the four corners. The ib_cmfb output has no cascode, because the CMFB tail node is only 0.18 V above ground at the cold corner. Its drain voltage is close to the input diode's, so it stays within 11%.

The sink under the vb_pcas replica had a cascode at first too. At the cold corner vb_pcas is only 0.19 V, and that cascode sat in triode with 4 mV across it. It was taken out, and that sink now runs between 4.5 uA (cold) and 5.8 uA (fast), which moves the PMOS loads' drain-source voltage between 0.23 V and 0.26 V.

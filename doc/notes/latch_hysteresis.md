# Latch hysteresis from the SR latch load

## Symptom

In the first version the StrongARM outputs drove the NAND SR latch directly. At the cold corner (ss, 1.08 V, -40 C) the latch did not follow a 2 mV input that changed sign every clock, although it followed 20 mV. The output stayed at its previous value, so the pair behaved as if it had a hysteresis of more than 2 mV at the latch input.

## Cause

A NAND input does not present the same capacitance in both states of the latch. On the side whose NAND output is low, the NMOS tied to the StrongARM output is on with drain and source near ground, so its full channel charge loads that output. On the other side the series NMOS below it is off, its channel floats up and the gate load is smaller. We estimate the difference at close to a femtofarad on outputs of about 10 fF. The two outputs then fall at different rates in the common-mode phase, always in favour of the previous decision, and a small input cannot overcome that. The input pair works with little overdrive at the cold corner, so the effect showed there first.

## Fix

Each StrongARM output now drives an inverter with a weak PMOS (0.74 um NMOS, 0.3 um PMOS) and then a kit-sized inverter, and only then the NAND latch. Both buffers sit in the same state whatever the last decision was, so the two outputs see the same load. The weak PMOS lowers the switching threshold, so the buffers stay quiet while both StrongARM outputs dip together before they split. After the change the latch resolved a 0.2 mV input that changed sign every clock at typ, slow, cold and fast, with q crossing exactly once per decision, and the clock-to-q delay grew by 0.1 to 0.2 ns.

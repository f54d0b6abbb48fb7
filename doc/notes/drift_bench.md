# Drift with the trim code frozen

The drift bench (`python3 -m palisade.drift`) calibrates one mismatch sample at 27 C exactly as the cal bench does, then freezes the code it found and runs only the staircase at -40 C and at 125 C. Its figure is the larger change of the residual offset from 27 C to either end.

## Holding the mismatch draw

ngspice draws the kit's mismatch parameters in the order in which it expands the instances, from the seed in the header. A frozen run must therefore see exactly the same devices in the same order as the calibration run, or it measures another die. The frozen deck is the calibration deck with one change: the SAR's `d_cosim` instance is replaced by XSPICE pull-ups and pull-downs that hold done high, round and cal low and the code at its calibrated value. These digital elements draw nothing, and every analog and kit-cell instance keeps its place. The deck reads the code back from the analog code lines and fails if it differs.

To show that this holds, `--check` adds a frozen run at 27 C, which must give the calibration run's residual. It did at typ, with every block as its schematic (`python3 -m palisade.drift --seed N --check`) and with the extracted preamp core (the same command with the SIGNOFF_ variables pointing at the header and netlist of the signoff run below):

| netlist | sample | residual, calibration run | residual, frozen at 27 C | difference | DAC bias, both runs |
|---|---|---|---|---|---|
| schematic | 1 | +0.6487 mV | +0.6488 mV | 0.04 uV | 0.643585 V |
| schematic | 2 | +0.1488 mV | +0.1488 mV | 0.00 uV | 0.647895 V |
| extracted core | 1 | +0.6484 mV | +0.6485 mV | 0.10 uV | 0.637616 V |
| extracted core | 2 | +0.1989 mV | +0.1989 mV | 0.01 uV | 0.646333 V |

The residual comes from a staircase with 0.1 mV steps, so two different dies would differ by a multiple of about 50 uV rather than by microvolts. The DAC bias is a finer fingerprint, because it differs by up to 8.7 mV between samples and agreed to the microvolt between the two runs of each sample.

## Setting the temperature

The header that signoff writes sets the corner's temperature in one `.temp` line. The bench writes a copy of the header for each run with that line replaced (27 C for the calibration, then -40 C and 125 C), and fails if the header holds no `.temp` line, more than one, or a `temp=` option. Each run prints the tail and DAC bias voltages at the start of its staircase, which move with temperature:

| run | tail bias (V) | DAC bias (V) |
|---|---|---|
| frozen, -40 C | 0.718091 | 0.620060 |
| calibration, 27 C | 0.739956 | 0.643585 |
| frozen, 125 C | 0.791894 | 0.695127 |

These are from sample 1 at typ in `signoff sim signoff/palisade.toml drift --corner typ`, with every block as its schematic. With the extracted core the tail bias was the same and the DAC bias 0.614273, 0.637616 and 0.689180 V.

## Run time

The frozen runs start their staircase at 3.05 us, 2 us after the supply ramp, once the bias tree and common-mode feedback have settled. A frozen run simulates 11.95 us. On the schematic it took 72 to 101 CPU seconds, against 136 to 160 for the calibration run (19.6 us with the SAR in `d_cosim`). With the extracted preamp core the frozen runs took 110 to 134 CPU seconds and the calibration runs 190 and 201, on a machine shared with other runs. A whole sample takes 5 to 8 CPU minutes.

## Results

Both runs below are `signoff sim signoff/palisade.toml drift --corner typ`. The first ran before the preamp core had its `layout` key, so every block was its schematic. The second simulated the Magic-extracted preamp core with the other blocks as schematics.

| netlist | sample | trim code | residual at 27 C | at -40 C | at 125 C | drift |
|---|---|---|---|---|---|---|
| schematic | 1 | 33 | +0.649 mV | +0.449 mV | +0.948 mV | 0.299 mV |
| schematic | 2 | 31 | +0.149 mV | +0.099 mV | +0.248 mV | 0.099 mV |
| extracted core | 1 | 31 | +0.648 mV | +0.699 mV | +0.497 mV | 0.151 mV |
| extracted core | 2 | 30 | +0.199 mV | +0.299 mV | -0.052 mV | 0.251 mV |

Every sample meets the stretch limit of 2 mV. Note that a seed does not give the same die on the schematic and with the extracted core. The extracted core has other devices in another order (dummies included), which shifts the random draws of every block expanded after it, so the DAC bias and the trim code of a sample moved as well. The figures move in steps of about 50 uV, half the staircase's fine step.

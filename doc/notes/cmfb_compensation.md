# CMFB compensation

The CMFB loop runs from cm_sense through the error amplifier to the sink gates, through the sinks and cascodes to the outputs, and back through the summing network. The sinks carry the trim DAC current as well, about 8 uA on each side at code 31, so the loop must absorb a common-mode current change of tens of percent of the sink current with only millivolts of common-mode error.

## Proportional loop

We first looked at an error amplifier whose output current feeds a diode that the sinks mirror. Such a loop has no integrator. Its crossover is the loop transconductance over the output capacitance, about 200 fF for the common mode, and the second poles allow no more than about 30 MHz, which caps the loop transconductance near 60 uS in all. The DAC current (16.5 uA in all) then moves the output common mode by more than 0.2 V. So the loop needs an integrator.

## Integrating loop

The error amplifier now integrates on the sink gates, and a capacitor from vcmfb to each output (10.5 fF) splits the poles, as in a two-stage amplifier. The crossover is the amplifier's transconductance over the compensation capacitance, times the summing network's high-frequency division of about 0.4. The DC loop gain is 70 dB to 80 dB. For differential signals vcmfb is a virtual ground, so each output sees its compensation capacitor in full, and we keep it small. A resistor and capacitor from vcmfb to ground, the other usual choice, would have needed about 2 pF and would have slewed at well under 1 V/us during start-up.

## Failures on the way

The first error amplifier was a five-transistor OTA whose vcm_ref input had three of its four fingers dumped into vdd, to get a quarter-scale output current. The dumped fingers saw 0.9 V drain-source voltage against 0.16 V on the one that reached the output, and at L = 0.5 um that put a systematic offset of 19 mV into the output common mode (0.581 V against 0.600 V). The symmetrical OTA now used gives both input devices the same drain voltage through two diodes, and the error is 3 mV.

When the sinks grew to 20 um / 1 um for headroom (see the note Preamp gain window over temperature), their gate capacitance pulled the split-off pole down to about 75 MHz. With the output mirrors at a quarter scale and 7.5 fF capacitors the loop crossed over at 37 MHz to 69 MHz and the phase margin fell to 23 degrees to 40 degrees. The output mirrors are now one finger in twelve and the capacitors 12 fF. The crossover is 8.7 MHz to 18.8 MHz and the phase margin 66 degrees to 81 degrees at the four corners. When the core was drawn, the capacitors went down to 10.5 fF and the summing capacitors to 27 fF to hold the output time constant (see the note Output time constant at ss, 1.32 V, -40 C). With the extracted core the crossover is then 10 MHz to 21.6 MHz and the phase margin 66 degrees to 81 degrees (`signoff sim` of the cmfb deck at the four corners). The capacitors are 10.8 fF since the sinks grew to 30u/1u (design note on the preamp gain at ff, 1.08 V, 125 C with bcs passives).

A common-mode current step of 0.5 uA into both outputs at typ and fast gave a bump of about 10 mV that decayed within 20 ns, with a slow undershoot of 0.6 mV from the summing network. There was no ringing, as the loop-gain figures predict.

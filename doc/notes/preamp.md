# Preamp, CMFB and bias tree

The preamp is a PMOS-input folded cascode. The input pair carries 20 uA a side from a 40 uA PMOS tail, the NMOS folding sinks take the pair current, the trim DAC current and the 10 uA of each output branch, and NMOS cascodes fold the signal up into PMOS cascoded loads. Two rhigh summing resistors of 2,550 squares sense the output common mode, and a 27 fF cap_cmim across each one carries the fast part of it. The CMFB amplifier compares cm_sense with vcm_ref (0.5 vdd) and drives the sink gates, so the sinks always carry whatever the rest of the circuit puts into the folded nodes. The bias tree is a plain mirror tree from the 10 uA bench current.

## Cells

| cell | contents |
|---|---|
| preamp_core | input pair, sinks, NMOS and PMOS cascodes, PMOS loads, summing resistors |
| preamp | preamp_core, PMOS tail (8 units), two 27 fF summing capacitors, two 10.5 fF CMFB compensation capacitors, cmfb_amp |
| preamp_split | the body of preamp with the CMFB loop open between vcmfb_amp and vcmfb, used by the loop-gain testbench |
| cmfb_amp | NMOS pair on ib_cmfb, PMOS diode loads, output mirrors scaled 1 to 12 |
| bias_tree | cascoded NMOS diode stack on ibias, 5 uA sinks, PMOS diodes for vb_tail and vb_pload, cascode replicas for vb_pcas and vb_ncas, rppd divider for vcm_ref |

preamp is not a leaf cell. A testbench reads it with `.include $ROOT/spice/preamp.spice`.

## Devices

| device | size | operating point at typ |
|---|---|---|
| input pair | 4 x 26 um (4 fingers) / 0.5 um a side, n-well at vdd | 20 uA, gm/ID 23, gm 470 uS a side |
| tail | 8 x 8 um / 1 um | 40 uA |
| sinks | 20 um (2 fingers) / 1 um | 30 uA plus the DAC share, about 38 uA |
| NMOS cascodes | 4.5 um / 0.13 um | 10 uA |
| PMOS loads | 2 x 4 um / 0.5 um | 10 uA |
| PMOS cascodes | 2 um / 0.13 um | 10 uA |
| summing resistors | 4 x 293 um / 0.5 um rhigh each | 3.80 MOhm at typ, 5.52 MOhm at wcs and -40 C, 2.26 MOhm at bcs and 125 C (`make tables`) |

The CMFB amplifier is a symmetrical OTA. Its NMOS pair sits on the 5 uA ib_cmfb sink, each side feeds a 12-finger PMOS diode, and one-finger copies of the two diodes (the vcm_ref side through an NMOS mirror) meet at vcmfb. The amplifier integrates on the sink gates, and the two 10.5 fF capacitors from vcmfb to the outputs split the poles (see the note CMFB compensation). The loop is non-inverting from cm_sense to vcmfb, as the sinks invert.

## Operating points

These come from `.op` runs of the schematic with the bias tree, the trim cells at code 31 and the latch.

| quantity | typ | slow | fast | cold |
|---|---|---|---|---|
| folded nodes (V) | 0.22 | 0.23 | 0.21 | 0.22 |
| output common mode (V) | 0.603 | 0.545 | 0.662 | 0.542 |
| tail source-drain voltage at vcm 0.3 V (V) | 0.46 | 0.37 | 0.57 | 0.28 |
| input pair source-drain voltage at vcm 0.05 V (V) | 0.31 | 0.26 | 0.32 | 0.37 |
| DAC current into each folded node at code 31 (uA) | 8.1 | 7.2 | 8.7 | 9.9 |

Supply currents at typ are 59.4 uA for the preamp, 5.4 uA for cmfb_amp (its 5 uA tail included) and 22.9 uA for the bias tree without the bench current.

## Results

All figures come from the schematic with the real trim_ref, trim_dac and strongarm cells, printed by `signoff sim signoff/palisade.toml BENCH --corner CORNER`. The gain and loop-gain testbenches run at vcm 0.05 V and 0.3 V, the start-up testbench at -40 C and 125 C, and the noise testbench at 125 C.

| corner | dc_gain_db (0.05 / 0.3) | tau_ns (0.05 / 0.3) | phase_margin_deg | crossover (MHz) | settle_us (-40 / 125 C) | input_noise_uv |
|---|---|---|---|---|---|---|
| typ | 45.0 / 45.6 | 52.8 / 55.7 | 72.8 | 13.4 | 1.45 / 1.34 | 57.4 |
| slow | 42.2 / 42.8 | 51.4 / 54.9 | 80.8 | 8.7 | 1.53 / 1.42 | 58.4 |
| fast | 47.0 / 47.6 | 51.7 / 54.5 | 66.2 | 18.8 | 1.33 / 1.25 | 56.4 |
| cold | 47.0 / 47.4 | 56.6 / 59.5 | 69.5 | 15.0 | 1.53 / 1.42 | 58.4 |

The phase margin is the same within 0.1 degree at both input common modes.

## Testbenches

Every testbench drives the inputs from 1 kOhm, feeds 10 uA into ibias, sets the trim code to 31 with round off through sg13g2_buf_1 cells, and loads the outputs with the StrongARM latch (clock held low) and a 20 fF cparasitic each.

- gain: `.ac` from 1 Hz to 1 GHz. The DC gain is read at 10 Hz and tau from the -3 dB frequency.
- cmfb: the loop is opened at the CMFB amplifier output with a series 0 V source and a shunt current source. Two `.ac` runs inject voltage and then current, and the loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2) (Middlebrook's double injection). The formula was checked on a loop of known gain before use. A loop that is positive at DC or never reaches unity gain prints a phase margin of 0. With the amplifier inputs swapped in a scratch copy, the outputs go to a rail, the loop gain at 10 Hz is -267 dB and the testbench prints 0, so the row fails with a figure rather than a failed measure.
- startup: vdd ramps from 0 in 1 us with the bench current on from the start. The settling time runs from the start of the ramp to the last time the output common mode is 10 mV away from its mean over 4.5 us to 5 us.
- noise: `.noise` of the differential output from 1 Hz to 100 MHz, integrated and divided by the gain at 10 Hz. The source resistors and the servo are noiseless, so the figure is the preamp's own.

The open-loop testbenches hold the inputs at the preamp's own trip point with a servo (a controlled source and a 1 GOhm, 1 F low-pass from the output difference to the input difference), which is open above a few microhertz.

Flicker noise dominates the noise figure. At 27 C the input-referred density is 12 uV/rtHz at 1 Hz and 20 nV/rtHz at 1 MHz, and half of the total comes from below 1 kHz.

A lone rhigh segment was checked in `.noise` first. It gave 125 nV/rtHz, against 120 nV/rtHz for the thermal noise of its nominal resistance, so the resistor model makes noise there.

## Start-up

Every bias line is a mirror of the bench current, so none of them has a zero-current state. The CMFB loop starts with the sink gates low, the outputs pulled up by the loads, cm_sense above vcm_ref, and the amplifier driving vcmfb up, which is the right direction. During the 1 us ramp the output common mode runs ahead of cm_sense, which follows through the summing resistors (5.52 MOhm each at the cold corner, from `make tables`). Once vdd is flat the common mode falls back, dips by about 20 mV below its final value and settles by 1.53 us at worst.

## Other crossings

The gain and loop-gain testbenches were also run once at corner crossings with ad-hoc model headers (not sign-off rows). The worst gain is 40.5 dB at ff, 1.08 V, 125 C with wcs passives and vcm 0.05 V, because the input pair has the least gate-source voltage there. The worst time constant is 66.2 ns at ss, 1.32 V, -40 C with wcs passives and vcm 0.3 V, just over the 65 ns target, with 48.6 dB of gain. The other crossings tried (ss at -40 C with bcs passives, sf and fs at 27 C, tt with wcs and bcs passives) give 44.8 dB to 47.1 dB, 49 ns to 59 ns and a phase margin of at least 71 degrees.

## Open points

- The input pair's n-well is at vdd (see the note Preamp gain window over temperature). The trim replica pair must use the same well connection and the pair's current per square, which is now half the earlier figure because the pair is twice as wide. Until it does, the replica no longer tracks the pair. The trim testbench run against this preamp gave a step of 1.07 mV and a range of -34.8 mV to +35.4 mV at typ, and -30.6 mV to +31.1 mV at fast.
- Gain margins are thin at hot corners with vcm 0.05 V (42.2 dB at slow, 40.5 dB at the ff 1.08 V 125 C crossing), and the time constant is 66.2 ns at the ss 1.32 V -40 C crossing.
- The extracted core, mismatch and the cal and model runs have not been run against this design.

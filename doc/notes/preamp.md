# Preamp, CMFB and bias tree

The preamp is a PMOS-input folded cascode. The input pair carries 20 uA a side from a 40 uA PMOS tail, the NMOS folding sinks take the pair current, the trim DAC current and the 10 uA of each output branch, and NMOS cascodes fold the signal up into PMOS cascoded loads. Two rhigh summing resistors of 2,550 squares sense the output common mode, and a 27 fF cap_cmim across each one carries the fast part of it. The CMFB amplifier compares cm_sense with vcm_ref (0.5 vdd) and drives the sink gates, so the sinks always carry whatever the rest of the circuit puts into the folded nodes. The bias tree is a plain mirror tree from the 10 uA bench current.

## Cells

| cell | contents |
|---|---|
| preamp_core | input pair, sinks, NMOS and PMOS cascodes, PMOS loads, summing resistors |
| preamp | preamp_core, PMOS tail (8 units), two 27 fF summing capacitors, two 10.8 fF CMFB compensation capacitors, cmfb_amp |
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

The CMFB amplifier is a symmetrical OTA. Its NMOS pair sits on the 5 uA ib_cmfb sink, each side feeds a 12-finger PMOS diode, and one-finger copies of the two diodes (the vcm_ref side through an NMOS mirror) meet at vcmfb. The amplifier integrates on the sink gates, and the two 10.5 fF capacitors from vcmfb to the outputs split the poles (see the note CMFB compensation). The loop is non-inverting from cm_sense to vcmfb, as the sinks invert. The NMOS mirror is 0.3u/3u, so that its diode sits near the sink gate voltage and the loop leaves no static error (see the note Static common-mode error of the CMFB loop).

## Operating points

These come from `.op` runs of the schematic with the bias tree, the trim cells at code 31 and the latch.

| quantity | typ | slow | fast | cold |
|---|---|---|---|---|
| folded nodes (V) | 0.22 | 0.23 | 0.21 | 0.22 |
| output common mode (V) | 0.603 | 0.545 | 0.662 | 0.542 |
| tail source-drain voltage at vcm 0.3 V (V) | 0.46 | 0.37 | 0.57 | 0.28 |
| input pair source-drain voltage at vcm 0.05 V (V) | 0.31 | 0.26 | 0.32 | 0.37 |
| DAC current into each folded node at code 31 (uA) | 8.1 | 7.2 | 8.7 | 9.9 |

The output common mode above was taken with the first CMFB mirror (1u/1u), 2 to 5 mV above vcm_ref. With the 0.3u/3u mirror the start-up bench ends within 0.24 mV of vcm_ref at every corner.

Supply currents at typ are 59.4 uA for the preamp, 5.4 uA for cmfb_amp (its 5 uA tail included) and 22.9 uA for the bias tree without the bench current.

## Results

All figures come from the CI sign-off (`signoff run signoff/palisade.toml`), with the extracted preamp core and the real trim_ref, trim_dac and strongarm cells as schematics. The gain and loop-gain testbenches run at vcm 0.05 V and 0.3 V, the start-up testbench at -40 C and 125 C, and the noise testbench at 125 C. Slow and cold differ only in temperature, so their start-up and noise figures are the same.

| corner | dc_gain_db (0.05 / 0.3) | tau_ns (0.05 / 0.3) | phase_margin_deg | settle_us (-40 / 125 C) | input_noise_uv |
|---|---|---|---|---|---|
| typ | 44.9 / 45.4 | 51.3 / 54.1 | 72.7 | 1.26 / 1.56 | 58.9 |
| slow | 42.0 / 42.6 | 49.8 / 53.2 | 81.2 | 1.82 / 1.27 | 60.0 |
| fast | 46.8 / 47.4 | 50.4 / 53.1 | 66.2 | 1.51 / 1.43 | 57.7 |
| cold | 46.8 / 47.2 | 54.1 / 56.9 | 69.5 | 1.82 / 1.27 | 60.0 |

The phase margin is the same within 0.1 degree at both input common modes.

## Testbenches

Every testbench drives the inputs from 1 kOhm, feeds 10 uA into ibias, sets the trim code to 31 with round off through sg13g2_buf_1 cells, and loads the outputs with the StrongARM latch (clock held low) and a 20 fF cparasitic each.

- gain: `.ac` from 1 Hz to 1 GHz. The DC gain is read at 10 Hz and tau from the -3 dB frequency.
- cmfb: the loop is opened at the CMFB amplifier output with a series 0 V source and a shunt current source. Two `.ac` runs inject voltage and then current, and the loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2) (Middlebrook's double injection). The formula was checked on a loop of known gain before use. A loop that is positive at DC or never reaches unity gain prints a phase margin of 0. With the amplifier inputs swapped in a scratch copy, the outputs go to a rail, the loop gain at 10 Hz is -267 dB and the testbench prints 0, so the row fails with a figure rather than a failed measure.
- startup: vdd ramps from 0 in 1 us with the bench current on from the start. The settling time runs from the start of the ramp to the last time the output common mode is 10 mV away from vcm_ref. The preamp has a supply source of its own, and when the final common mode is more than 20 mV from vcm_ref or the preamp draws outside 40 to 90 uA (61 to 68 uA in healthy runs), the testbench prints 1000 us, so a preamp stuck at a rail fails the row.
- noise: `.noise` of the differential output from 1 Hz to 100 MHz, integrated and divided by the gain at 10 Hz. The source resistors and the servo are noiseless, so the figure is the preamp's own.

The open-loop testbenches hold the inputs at the preamp's own trip point with a servo (a controlled source and a 1 GOhm, 1 F low-pass from the output difference to the input difference), which is open above a few microhertz.

Flicker noise dominates the noise figure. At 27 C the input-referred density is 12 uV/rtHz at 1 Hz and 20 nV/rtHz at 1 MHz, and half of the total comes from below 1 kHz.

A lone rhigh segment was checked in `.noise` first. It gave 125 nV/rtHz, against 120 nV/rtHz for the thermal noise of its nominal resistance, so the resistor model makes noise there.

## Start-up

Every bias line is a mirror of the bench current, so none of them has a zero-current state. The CMFB loop starts with the sink gates low, the outputs pulled up by the loads, cm_sense above vcm_ref, and the amplifier driving vcmfb up, which is the right direction. During the 1 us ramp the output common mode runs ahead of cm_sense, which follows through the summing resistors (5.52 MOhm each at the cold corner, from `make tables`). Once vdd is flat the common mode falls back and undershoots, because the error amplifier slews the sink gates with its small output current. With the 27 fF summing capacitors it dips by 50 to 75 mV below vcm_ref at cold, overshoots by up to 14 mV, and stays within 10 mV of vcm_ref from 1.82 us (the startup bench in the CI sign-off, extracted core).

## Crossings

The crossings of process, supply, temperature and passives that the ranges allow are run by `make crossings`, with the extracted core, and listed in `doc/crossings.md`. The worst gain there is 40.4 dB at ff, 1.08 V, 125 C with wcs passives and vcm 0.05 V, because the input pair has the least gate-source voltage there. The worst time constant is at ss, 1.32 V, -40 C with wcs passives, which needed smaller summing and Miller capacitors once the core was extracted (see the note Output time constant at ss, 1.32 V, -40 C).

## Open points

- Gain margins are thin at hot corners with vcm 0.05 V (42.0 dB at slow, 40.4 dB at the ff 1.08 V 125 C crossing). A gain that does not depend on temperature would need a bias current that follows the pair's gm.
- Start-up at cold is slew-limited by the error amplifier's one-in-twelve output current, and takes 1.82 us against 2.0 us.

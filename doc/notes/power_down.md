# Power-down

With enable low the comparator draws only leakage and the switching of the clock-gating cell's own inverters. The enable input of the analog top goes to the bias tree and to the kit's clock-gating cell sg13g2_lgcp_1 (GATE = enable), which stops the StrongARM's clock low, so the latch sits in its reset phase and the SR latch keeps the last decision. The bias tree makes sleep, the complement of enable, with an inverter of kit inv_1 sizes and hands it to the CMFB amplifier through the preamp.

| cell | ports |
|---|---|
| palisade | vdd vss ibias enable inp inn clk cal code5 .. code0 round out |
| bias_tree | vdd vss ibias enable sleep vb_tail vb_pcas vb_pload vb_ncas ib_cmfb ib_ref vcm_ref (sleep is an output) |
| preamp | vdd vss in_p in_n out_p out_n fold_p fold_n vb_tail vb_pcas vb_pload vb_ncas ib_cmfb vcm_ref sleep |
| preamp_split | as preamp, then vcmfb_amp vcmfb |
| cmfb_amp | vdd vss cm_sense vcm_ref ib_cmfb sleep vcmfb |

A bench that keeps the comparator on drives enable from vdd through a kit buffer and leaves sleep unconnected.

## Switches

Every switch but the divider's cut is at L = 0.13 um. The ones that only hold gate charge are the narrowest finger (0.3 um), so their junctions add little to the bias lines and to vcmfb, and nothing is placed on the preamp outputs.

| device | cell | size | in power-down |
|---|---|---|---|
| xsteer | bias_tree | NMOS 1u | takes the bench current from ibias to vss |
| xpark_mirror | bias_tree | NMOS 0.3u | mirror_g to vss |
| xpark_ncas | bias_tree | NMOS 0.3u | vb_ncas to vss |
| xpark_tail, xpark_pload, xpark_pcas | bias_tree | PMOS 0.3u | vb_tail, vb_pload and vb_pcas to vdd |
| xpark_ref | bias_tree | PMOS 0.3u | ib_ref (trim_ref's mirror gate) to vdd |
| xfoot_diode1, xfoot_diode2, xfoot_cmfb, xfoot_ref, xfoot_tail, xfoot_load, xfoot_pcas | bias_tree | NMOS 2u | open the source of every mirror device, diodes included |
| xcut_cm | bias_tree | PMOS 4u, L = 0.5 um | opens the vcm_ref divider at its top |
| xsleep_n, xsleep_p | bias_tree | NMOS 0.74u, PMOS 1.12u | sleep from enable |
| xpark | cmfb_amp | NMOS 0.3u | vcmfb (the sinks' gate) to vss |
| xpark_dac | palisade | PMOS 0.3u | vb_dac to vdd |
| xclock_gate | palisade | sg13g2_lgcp_1 | holds the latch clock low |
| xclock_buf | palisade | sg13g2_buf_4 | drives the latch clock from the gating cell (design note on the gated latch clock); static while the gate is closed |

The bench current is steered, not cut. Pulling only mirror_g down would leave the 10 uA flowing through the diode cascodes, and a series switch would push ibias up until a junction conducts, with the NMOS cascode gates on it. With xsteer on, ibias sits 5.5 mV (fast) to 10.8 mV (slow) above vss, so every cascode whose gate is on ibias is off.

The divider switch is 4 um wide and 0.5 um long. At 8u by 0.13u it lowered vcm_ref by only 0.37 mV, but leaked 80 nA at ff, 1.08 V, 125 C, against 4.5 nA now. It lowers vcm_ref by about 2 mV (597.7 mV against 599.7 mV at typ), which the common-mode loop follows. With it open, vcm_ref rests at vss through the lower resistor.

vcmfb would otherwise sit between the leakages of the two output devices of the CMFB amplifier. Held at vss, a wake-up starts the loop from where a power-up starts it.

Two parks go beyond the bias lines that feed the preamp. trim_ref's copy device (xnout) still leaks about 30 nA at the slow corner with its gate at vss, and the unit diode on vb_dac would pass that on to the DAC about 13 times over, into the folded nodes and the sinks. With vb_dac held at vdd the DAC units are off and only the copy's own leakage is left. In a slow run this took the power-down current from 0.69 to 0.38 uA. The switch sits in the top because vb_dac joins two drawn blocks whose ports stay as they are. ib_ref is parked at vdd for the same reason at a smaller scale (0.73 to 0.69 uA at slow).

With enable high every switch that is open leaks at most 0.11 nA at the slow corner (xsteer, against the 10 uA bench current), and the others 0.02 to 0.06 nA into lines that carry microamps.

## What holds each node

Most nodes are tied to a rail through a switch, a resistor or a diode-connected device. The nodes marked leakage sit wherever the leakages of the off devices around them balance, which differs between corners (the preamp outputs rest at 0.33 V at slow and 0.04 V at cold). None of them drives a gate whose device has a current path of its own, so their level costs no current beyond leakage.

| cell | node | held by |
|---|---|---|
| bias_tree | ibias, mirror_g, vb_ncas | vss through xsteer, xpark_mirror, xpark_ncas |
| bias_tree | vb_tail, vb_pload, vb_pcas, ib_ref | vdd through the xpark switches |
| bias_tree | vcm_ref, cm_top | vss through xrcm2 (and xrcm1) |
| bias_tree | pcas_s, ncas_s | vdd through xrpcas, vss through xrncas |
| bias_tree | sleep | the inverter |
| bias_tree | ref_c, tail_c, load_c | leakage, between a sink and its cascode, no gate on them |
| bias_tree | the seven footer nodes (diode1_foot .. pcas_foot) | leakage, between a mirror device and its open footer, no gate on them |
| bias_tree, cmfb_amp | ib_cmfb | leakage, the sources of the CMFB pair over an off sink, no gate on it |
| cmfb_amp | vcmfb | vss through xpark |
| cmfb_amp | sense_d, ref_d | the PMOS diode loads to vdd |
| cmfb_amp | mirror_n | the NMOS diode to vss |
| preamp | out_p, out_n, cm_sense and the resistor taps | leakage, joined by the summing resistors; their gate loads are the StrongARM pair (tail switch off) and the CMFB pair (sink off) |
| preamp | tail, fold_p, fold_n, load_p, load_n | leakage, no gate on them |
| trim_ref | ib_ref, vb_dac | vdd through xpark_ref and xpark_dac |
| trim_ref | g1, g2 and the resistor taps | vss through the step and level resistors |
| trim_ref | x, y | the NMOS diodes to vss |
| trim_ref | common | leakage, no gate on it |
| trim_ref | cas_g and the bias string's taps | vss through the bias diode and the rppd string |
| trim_ref | out_low | leakage, no gate on it |
| trim_dac | code and round complements | the inverters, from the kit buffers |
| trim_dac | source5 .. source0, sourceh | fold_p or fold_n through the steering switch that is on |
| trim_dac | stack | leakage, between the two off half units, no gate on it |
| strongarm | out_p, out_n, x_p, x_n | vdd through the precharge devices |
| strongarm | tail | leakage, over the off tail switch, no gate on it |
| sr_latch, cal_switch, clock gate and its buffer | every node | static CMOS, driven by the cells themselves or by inp and inn |

## Power-down current

The figures below come from a deck of the analog top that is not in the repository: kit buffers on cal, code, round and enable as in benches/delay.sp (code 31, round off, cal low, enable low), the 10 MHz clock from 50 ohm with 0.2 ns edges, inputs at 0.3 V through 1 kOhm, the flip-flop load and the bench current source each on a supply of its own. The run starts from the power-down operating point with the SR latch resolved, and the current is averaged over the 20 clocks from 2.5 to 4.5 us. The 20 clocks before that gave the same figure within 1 nA. The logic block's share (from the flow's power report) is not in these figures.

| corner | analog vdd, gating cell included | kit buffers | IP total | steered bench current |
|---|---|---|---|---|
| typ | 0.133 uA | 0.8 nA | 0.134 uA | 10.0 uA |
| slow | 0.379 uA | 4.4 nA | 0.383 uA | 10.0 uA |
| fast | 0.149 uA | 1.1 nA | 0.150 uA | 10.0 uA |
| cold | 0.102 uA | 0.1 nA | 0.102 uA | 10.0 uA |

At cold the static current with the clock stopped is 1.2 nA, so the 0.1 uA there is the gating cell's clock inverters. At slow the static current is 0.275 uA, nearly all of it subthreshold leakage through NMOS devices with their gates at vss: the vb_pcas sink xnpcas (53 nA), the CMFB tail sink xncmfb (34 nA), trim_ref's copy (31 nA), the cascoded sinks under vb_tail, vb_pload and ib_ref (20 nA each) and the folding sinks (50 nA), which take the leakage of the preamp's tail devices. A run at slow with vcm 0.05 V gave the same picture.

## Wake-up

The same deck starts in power-down, holds enable low for 1.12 us with the clock running and then raises it. Times are from enable rising at the top's pin. The output common mode is taken 1 ns before each rising edge of the latch clock, because the StrongARM kicks it by tens of millivolts for a few nanoseconds at every edge, and the time is that of the first clock from which it stays within 10 mV of vcm_ref. The DAC unit current is that of a copy of one unit outside the IP, gate on vb_dac and drain held at 0.2 V, and the other times are those of the last excursion beyond 1% of the average over the last 0.5 us of a 6 us run.

| time after enable rises | cold | slow |
|---|---|---|
| output common mode within 10 mV of vcm_ref | 1.43 us | 0.83 us |
| vb_dac within 1% | 0.77 us | 0.81 us |
| DAC unit current within 1% | 1.08 us | 1.00 us |
| preamp tail current within 1% | 0.47 us | 0.08 us |

The bias lines are back within about 0.1 us. At cold the preamp outputs have rested near vss, and on wake-up the loads pull them to vdd at once, while cm_sense follows through the summing resistors. The CMFB amplifier keeps vcmfb near vss until cm_sense passes vcm_ref (about 0.3 us), the folded nodes and the tail node rise meanwhile and the tail current stops, and the common mode then settles as in a power-up. Inputs at 0.05 V gave the same times within 0.02 us. A power-down of 1 us after normal operation, whose nodes have not drifted to their resting levels yet, wakes faster (1.03 us at cold and 0.73 us at slow). A variant that held cm_sense at vdd in power-down woke more slowly (1.53 us at cold), so it was not kept. Each current run took 36 to 70 CPU seconds and each wake-up run 80 to 115.

## Effect on the rows

Each check ran once before and once after the change, with `signoff sim` on the extracted drawn blocks.

| check | before | after |
|---|---|---|
| start-up, cold and slow, -40 C | 1.7956 us | 1.7912 us |
| start-up, cold and slow, 125 C | 1.4642 us | 1.4635 us |
| preamp gain, slow, vcm 0.05 V | 41.841 dB | 41.838 dB |
| output time constant, cold, vcm 0.3 V | 56.281 ns | 56.271 ns |
| CMFB phase margin, fast, vcm 0.05 V | 61.856 deg | 61.858 deg |
| clock-to-output delay, slow, vcm 0.05 V | 0.836 ns | 1.009 ns |
| input noise, slow, 125 C | 60.436 uV | 60.442 uV |
| trim range, ss_cold_bcs, vcm 0.05 V | -40.906 / +41.714 mV | -40.906 / +41.714 mV |
| core gain (preamp_core.toml), typ, vcm 0.05 V and 0.3 V | 44.695 and 45.194 dB | 44.693 and 45.192 dB |

The delay grows by the gating cell's insertion delay, about 0.17 ns at slow, and by the buf_4 that later followed it (design note on the gated latch clock) to 1.11 ns at slow and 0.36 to 0.41 ns at fast. At fast it was 0.32 ns (rising) to 0.37 ns (falling) at both ends of vcm with the gating cell alone. Both are earlier than the 0.5 ns earliest arrival on comp that the logic's constraints take, which review case F4 leaves open. The start-up figures at slow and cold are the same runs, because the temperature given with `--at` replaces the corner's and both corners are ss at 1.08 V with wcs passives.

## The fast, hot, low-supply crossing

`make crossings` runs the function bench, and with it the power-down row, at the crossings as well. At ff, 1.08 V, 125 C with wcs passives the IP draws 1.83 uA in power-down with the clock running, against the 1 uA that the row holds at the sign-off corners (0.13 to 0.48 uA there). This case misses and is listed in signoff/pending.

An operating point of the analog top in power-down at that crossing (clock held low, the exploration deck of the leakage table above) gives 1.43 uA static, so about 0.4 uA is the gating cell and the SR latch switching at 10 MHz. The static part is NMOS subthreshold current through the bias tree's mirror outputs, whose gates sit at vss while their drains are held near vdd by the PMOS parks and diodes above them:

| path | current |
|---|---|
| xnpcas (vb_pcas sink, no cascode) through xpark_pcas | 314 nA |
| xncmfb (CMFB tail) through the CMFB pair and its diode loads | 160 nA |
| xntail, xnload and xnref with their cascodes, through xpark_tail, xpark_pload and xpark_ref | 143 nA each |
| the diode stack xndc1 and xndc2 (61 nA each) into xpark_mirror | 119 nA |
| trim_ref's copy through xpark_dac | 104 nA |
| the preamp's four folding sinks | 117 nA |

The cascodes do not help, because their gates sit on ibias, 9 mV above vss, and at L = 0.5 um they are four times stronger than the L = 2 um mirrors below them, so the node between rises only about 75 mV. Parking the PMOS gates lower does not help either, because a diode-connected PMOS then holds each drain about 0.13 V below vdd at these currents. What cuts the current is a negative gate-source voltage on the off mirrors: their sources on a common node that a footer switch to vss releases in power-down, so that the node rises until the footer's own leakage matches. The footer must carry the bias tree's 40 uA with a few millivolts of drop, because the vb_pcas sink has only about 0.1 V to spare at cold. This goes with the bias tree's drawing, where its mirrors are also to grow (which adds leakage in proportion to their width), and is not done yet.

One attempt was run outside the repository: the same operating point with the sources of all seven 8u/2u mirror devices (the two diodes and the five outputs) on one node and an 8u/0.13u footer from it to vss, gated by enable. The node rose to 46 mV, the output branches fell from 143 to 42 nA each and xnpcas from 314 to 94 nA, and the static current fell from 1.43 to 0.79 uA. The two diodes then leak backwards, though, from the raised node into mirror_g, which xpark_mirror holds at vss (125 nA each), so the diodes need a footer of their own, matched to the outputs' in drop, or the 0.4 uA of switching leaves the total above 1 uA. A footer per branch makes the mirror ratios depend on the footers' matching as well, which the model would have to carry.

## Footers on every mirror device

The bias tree now puts the supply across no mirror device with its gate and source both at vss. Each of the seven 8u/2u mirror devices (the two diodes and the five outputs) has its own 2u/0.13u footer to vss, gated by enable. In power-down the footers open, each source rises until the footer's own leakage matches the device's, and the device's gate, parked at vss, then sits below its source. The footers are alike and carry alike currents (5 uA), so each mirror's source path is matched in every branch and the ratios do not move, and the diodes no longer leak backwards into mirror_g, because their sources float down with it.

The attempts, each measured with the exploration deck above on schematics (clock running, 20 clocks averaged, analog supply and kit buffers):

| bias tree | ff, 1.08 V, 125 C, wcs | cold start-up at -40 C | tail and reference branch at typ |
|---|---|---|---|
| as landed | 1.762 uA | 1.80 us | 5.022 and 5.019 uA |
| one common footer (earlier attempt, operating point only) | 0.79 uA static, diodes leaking backwards | not run | not run |
| no bias-tree leakage at all (its NMOS outputs and the divider cut removed, a floor only) | 0.763 uA | not run | not run |
| drain switches between each cascode and its sink, two in series under vb_pcas, two 8u/0.13u divider cuts in series | 0.503 uA static (operating point) | not run | not run |
| the same with a 4u/0.5u divider cut | not run | not run | 5.003 and 5.000 uA (-0.38%) |
| the same with matching switches in the diode stack | 0.780 uA | 2.08 us (missed) | 5.021 and 5.017 uA |
| footers on every mirror device (kept) | 0.792 uA | 1.85 us | 5.021 and 5.018 uA |

The drain switches cut the bias tree's own leakage to about 17 nA, but their gates follow the supply ramp through enable and their sources sit 0.2 to 0.34 V above vss, so the sinks started only near the top of the ramp and the start-up at cold took 2.08 us (the same with the old divider cut, so the switches alone caused it). The footers have vss at their sources and conduct as soon as enable passes a threshold. They leave about 30 nA in the bias tree at the crossing, because a footer open at the bottom of a stack holds its node low.

The same deck with the footers gives 0.123 uA at typ, 0.231 uA at slow and 0.150 uA at fast. At cold its operating point in power-down did not converge (timestep too small at ibias), because the footer nodes have only femtoamps of leakage at -40 C; with rshunt = 1e12 it gave 0.103 uA. The whole-circuit runs, which start enabled, converged at cold.

The function bench at the crossing on the extracted bias tree and calibration switches (`signoff sim` on a private copy of the configuration with the corner ff_hot_wcs) now reads 0.844 uA of analog power-down current, against 1.83 uA before, and the bench adds a logic share of 0.469 uA, so the row reads 1.313 uA against 1 uA and stays listed. About 0.76 uA of the analog figure lies outside the bias tree: trim_ref's copy device through xpark_dac (104 nA), the preamp's folding sinks carrying the tail and pair leakage (117 nA), the latch clock's buf_4 (60 nA), the DAC's code inverters (42 nA), the switching of the gating cell and latch clock (about 0.15 uA) and the kit buffers on the inputs (0.147 uA). An analog figure of 0.6 uA therefore needs changes in those blocks as well.

## The logic's share

Verilator draws no current, so the function runs take the logic block's power-down current from the routed block instead. The free clock reaches only the first of two gating cells in the logic (rtl/palisade_ctrl.sv), whose enable is enable itself or any state that still needs a clock, and the rest of the logic sits behind the second. With enable low and the inputs still, only that first cell's clock input toggles, and everything else leaks. `make flow` runs OpenSTA's report_power on the routed netlist with its parasitics, every input held and the first gate's output held still, once with each of the kit's typical, slow and fast Liberty files, and writes the currents to flow/logic_power_down.toml: 0.21, 0.47 and 0.28 uA. Most of it is leakage of the 443 cells, and about 0.12 uA at slow is the first gating cell's own clock inverters. The function runs add the largest (0.47 uA) at every corner, and the sar_flow bench holds the committed file to a fresh flow run (own row logic_power_down_share).

A first version had a single gate behind the synchronizer. The same report then gave 8.2 uW at slow (7.6 uA), because the clock tree synthesis put five sg13g2_buf_8 on the free clock to balance the synchronizer's flops against the gated ones, and each flop alone took 0.42 uW. So the synchronizer itself sits behind a gate now, and enable opens that gate without waiting for a clock.

With every cell extracted, the function run at slow gives 0.375 uA for the analog top and kit buffers, so the row reads 0.846 uA against 1 uA there (`signoff sim signoff/palisade.toml function --corner slow`).

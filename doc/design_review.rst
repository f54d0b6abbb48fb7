Design review
=============

The plan was reviewed before design work, and each fault below was shown by a concrete case worked through it.
A second reading of the plan and the specification added two cases (C1 and C2).
The table keeps each fault that held, with its fix and the run that covers it.
The first cut (D1 to D3) and the built specification (E1 to E3) were read again in the same way, and so was the plan
beyond the specification (M1 to M5, the modes now built), the design with the trim path drawn (F1 to F6) and the plan for drawing every
cell and the macro (P1 to P4). F1 to F6, P2 and P4 are answered. P1 is answered as far as the drawn cells go, and it
stays open with P3 for the macro and the behavioural view, both listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - At slow (step 1.34 mV) a seed 0.1 mV past a rounding boundary, with the model 0.2 mV low, lands one code apart.
       The codes agree within a step but the residuals differ by 1.14 mV, above the 1 mV agreement row.
     - The model takes each seed's trip point from the transistors to 5 uV, measures each bit's weight, models the
       preamp settling between trials and compares with decision noise off. A seed that still parts stays a listed miss.
     - model bench, rows model_trim_code and model_residual, 3 samples at 4 corners. In the final CI run all
       12 codes agreed and the residuals agreed within 0.133 mV, so no sample is a listed miss.
   * - R2
     - high
     - At cold the summing resistors are 5.5 MOhm each. With 120 to 150 fF across them the output common mode takes
       2.6 to 3.1 us to settle within 10 mV, against 2.0 us.
     - cmim of 30 to 50 fF (R x C at most 0.25 us) and a CMFB crossover above 5 MHz.
     - startup bench at every corner at -40 C and 125 C, run at cold first
   * - R3
     - high
     - At slow with the input alternating by 2 mV every clock, the output pole passes only about 1 mV to the latch,
       and no code puts the trip point at zero, so one polarity is never decided.
     - Output load of about 130 fF with Rout at most 700 kOhm. The delay bench holds the input 2 mV about the bench's
       own trip point for 6 clocks, and the open-loop benches sit at that trip point through a DC servo.
     - delay row at slow at both vcm ends; gain row
   * - R4
     - medium
     - At slow and vcm 0.3 V, +3 mV after a run of -3 mV against a 0.67 mV residual, with the input changed on the
       falling edge, leaves -0.07 mV at the sampling edge.
     - Inputs change just after a rising edge, and the function pattern holds runs of four and single-clock
       alternations.
     - function_typ and function rows
   * - R5
     - medium
     - A replica pair of a quarter of the input pair's area has 1.7 to 2 mV of offset against its 20 mV drive,
       so a -2 sigma die at fast keeps only 27 to 29 mV of range.
     - Replica gate area equal to the pair's, a 25 mV drive, long-channel subtraction mirrors and a 1.3 mV typical step.
     - trim_range rows; the model's own trim range row (3 samples at 4 corners) and the statistics of
       `make model`, which draw the step per sample and put 0.11% of dice at fast below 30 mV
   * - R6
     - medium
     - The sign-off CPU time comes to 230 to 290 CPU minutes before layout checks, and twice that if a cal run takes
       6 minutes instead of 3.
     - A short staircase (0.5 mV steps outside +-1 mV, 0.1 mV inside), a short drift run, faults aimed at short
       benches, and the CPU time of one cal run recorded.
     - README, CPU time of one cal run and the sign-off wall time
   * - C1
     - high
     - At slow with a 100 ns output time constant, a die with a +1.2 mV residual sees -3 mV for four clocks, then
       +3 mV for one clock. At the next edge the preamp output stands for only +0.79 mV, below the trip point.
     - Output time constant at most 65 ns at every corner (Rout at most about 500 kOhm with 130 fF), printed by the
       gain bench. A mismatched die with a large residual runs the function pattern.
     - gain bench figure tau_ns; function pattern with a single +3 mV clock after four at -3 mV
   * - C2
     - medium
     - The delay bench holds each input for 6 clocks and times the last edge, where out no longer changes. Pairing
       that edge with the earlier rise of out gives a negative delay that passes the 15 ns maximum.
     - After each input change the clock is held low until the preamp has settled, then restarted. The first rising
       edge is timed to the change of out, for both polarities, and a missing or negative delay fails.
     - delay row at slow at both vcm ends
   * - D1
     - high
     - The start-up bench timed the last 10 mV crossing about the run's own final common mode. With the error
       amplifier's inputs swapped, at cold and -40 C, the outputs sat at the rail and the row read met at 0.99 us.
     - The bench settles against vcm_ref, and prints 1000 us when the final common mode is more than 20 mV from
       vcm_ref or the preamp's own supply current is outside 40 to 90 uA. With the inputs swapped it prints 1000 us at
       cold at both temperature ends (outputs at 1.080 V at -40 C and 0.017 V at 125 C).
     - bias_startup at every corner and both temperature ends; the fault cmfb_polarity_startup
   * - D2
     - medium
     - The residual staircase had 0.1 mV steps only inside +-1 mV. A die at +1.55 mV with 0.075 mV of settling lag
       after a 0.5 mV step read 1.75 mV up and 1.25 mV down, so exactly 1.500 mV, and passed.
     - 0.1 mV steps out to +-2 mV, so the lag after a step is about 0.015 mV. The staircase grows from 57 to 89
       clocks.
     - residual_offset; the offset tests with synthetic dies at +-1.55 mV, with and without lag
   * - D3
     - medium
     - function_residual ran at slow only, but cold has the longer output time constant and the smaller linear range,
       so the case it exists for (C1) was never run where it is hardest.
     - The row runs at slow and cold. At cold the schematic gave 0 wrong decisions with the pattern shifted by
       -1.2 mV and by +1.2 mV (`signoff sim signoff/palisade.toml function --corner cold`).
     - function_residual
   * - E1
     - high
     - The model bench took each seed's trip point and bit weights from its own transistors, so its rows compared
       only the SAR's arithmetic. The equations behind every statistic were never compared with a transistor, and
       dropping the sinks' term from the raw offset left every row unchanged.
     - model_range reads each sample's device deltas at its servo operating point, finds the devices by their nets,
       and compares the model's raw offset and mid-scale step with the same sample's servo. The comparison added a
       cascode term and fixed the sign of the unit diode's error. Over the 12 samples of the final CI run (the three
       drawn blocks extracted) the raw offset agreed within 0.50 mV and the step within 1.0%, and the planted fault
       without the sinks' term missed by 1.2 to 2.4 mV on all of them. The statistics' trim range without mismatch
       now equals the trim bench's at every corner, because the fit servos the end codes as that bench does.
     - own rows model_raw_offset (0.6 mV) and model_step (3%), 3 samples at 4 corners; the planted fault
       model_no_sinks on model_raw_offset
   * - E2
     - medium
     - At ss, 1.08 V, -40 C with bcs passives the trim range was 34.66 mV against 38.1 mV at fast, with a step
       spread of 5 to 7%, so 0.3 to 3% of dice had less than 30 mV there, and the statistics never ran at that
       crossing.
     - The replica tracked the input pair within 1.5% at every corner. The copy mirror did not, because its cascode
       left its drain 0.10 V under the diode's at that crossing. The replica is now 20.8u by 2u fingers on an 8 uA
       tail, the subtraction and copy mirrors are 8u by 8u fingers in a common-centroid row pair, and the copy sets
       a step of 1.43 mV at typ (was 1.27 mV). trim_ref and trim_dac are drawn and every whole-circuit row simulates
       their extraction. In `make model` the range at the crossing is 42.0 mV with a sigma of 1.66 mV, 7.2 sigma above
       30 mV, and none of a million samples a corner ends outside 1.5 mV.
     - own corner ss_cold_bcs and row model_trim_range_crossing (3 samples); `make model` at that corner; the
       design note Trim step at the cold, low-rppd crossing
   * - E3
     - medium
     - The start-up bench refused a final common-mode error only above 20 mV, so 10 to 20 mV off vcm_ref read met.
       At 125 C the error was 6.1 to 7.5 mV, from the CMFB amplifier's 1u/1u NMOS output mirror, whose diode sat
       0.1 V below the sink gate voltage.
     - The bench fails any final error above 10 mV, and the mirror is 0.3u/3u. Every corner at -40 C and 125 C then
       ended within 0.24 mV of vcm_ref (`signoff sim signoff/palisade.toml startup --corner typ,slow,fast,cold
       --at temp=-40,125`).
     - bias_startup; the design note Static common-mode error of the CMFB loop
   * - M1
     - high
     - A calibration was about 195 clocks. With the wait cut to 10 clocks, 5 clocks a bit and no idle clocks it would
       still be 148, so fewer clocks alone brought the whole-circuit runs only from about 178 to about 138 CPU
       minutes, over a 130-minute budget before anything else.
     - One calibration run at typ was budgeted first (see the design note on the CPU time of the whole-circuit
       transients). Every such deck was simulated twice in batch mode, and now ends its control block with `quit`.
       The sequence is 15 wait clocks and 5 clocks a bit, with reset released after the first edge and the staircase
       one clock after done (137 clocks against 185). The transients run trapezoidal at a charge tolerance of 1e-13 C
       with a 25 ns largest step, which takes a clock from about 93 timepoints to 44. One calibration run went from
       229 to 33 CPU seconds, and its residual moved by 4.5 uV. The bench clock is now a PWL with every corner written
       out, because the looser tolerance let a timestep cross a clock edge whose PULSE breakpoint ngspice had dropped.
     - the CPU time of a clean clone's `.ci/run`, in the README: 188.4, 221.0 and 292.5 CPU minutes (27.6, 32.8 and
       42.7 minutes of wall time on 8 cores) in three CI runs on the same circuits and benches, over the 180-minute
       ceiling, which stays listed in signoff/pending.
       Extraction made every whole-circuit transient about half again as dear (213 CPU minutes in the first run), and
       ngspice's KLU solver took most of that back (design note on the CPU time of the whole-circuit transients)
   * - M2
     - high
     - Reset released with enable low: the latch clock is gated, the SAR reads a stale decision for every bit and ends
       on code 0 or 63, and on wake-up the code is kept and ready rises.
     - palisade_ctrl holds the SAR at its start until power is up, and power follows enable through two flip-flops.
       Enable low before done aborts the search and marks the code invalid, a wake-up without a valid code runs the
       whole calibration, and recal and trim_load that arrive while enable is low take effect at the wake-up.
     - the logic's testbench: enable falling in the wait, in each bit, on the round and done edges and inside a
       recalibration, and reset released with enable low (sar bench, 0 failures); the function runs at every corner
       end with a power-down and a wake-up on the transistors (rows power_down_current and wake_up)
   * - M3
     - high
     - Hysteresis of 4 steps keyed on the raw decision, 1 mV below the threshold: a 20 mV spike under blank flips the
       decision, the trip point moves 5 mV down and the flag rises falsely and stays up.
     - Hysteresis follows the filtered and blanked flag, and decisions are discarded while blank is high and for 2
       clocks after it falls (one for the read latency, one for the preamp's recovery).
     - the logic's testbench (blank over opposite decisions, 0 to 2 of them after blank falls) and the planted fault
       hyst_raw_decision, which it fails; the function runs at slow and cold with a blanked 20 mV, 200 ns spike
       (rows blanked_spike, no false flag, and blank_recovery, 1 disturbed read against the 2 discarded)
   * - M4
     - medium
     - trim_code read back with hysteresis on gives c+-1 or c+-2 without the round bit, so reloading it leaves 2.5 to
       3.0 mV of offset.
     - trim_code reads the frozen base code, which only a finished search and trim_load write, and hysteresis is
       applied after that register.
     - the logic's testbench: a code read back with hysteresis of 1, 2 and 4 steps and loaded again gives the same
       applied codes (sar bench, 0 failures)
   * - M5
     - medium
     - Pulling the mirror gate to vss in power-down leaves the bench current in the diode cascodes, and a series
       switch instead pushes it into a node with only junctions on it.
     - The bench current is steered from ibias to vss by an NMOS switch (ibias then sits 5 to 11 mV above vss), and
       the mirror and NMOS cascode gates are pulled to vss and the PMOS gates to vdd (design note on power-down).
     - the power-down current row at every corner, with the steered bench current and the ibias level printed apart
   * - F1
     - high
     - The model's mid-scale step against each sample's servo reads at most 0.99% on CI's 12 samples, but reached 4.96%
       at fast and 3.04% at cold on other samples, so the equations miss a term of the step. When the power-down
       switches redrew every sample, CI's fast sample 3 missed too (3.46%).
     - Seven terms were found by zeroing groups of device deltas in a sample's servo deck and added to the per-sample
       prediction and the statistics alike: the bias tree's mirror diodes, each device's current against its width
       and length, the replica's and the pair's transfer slopes, the DAC's switches, the rppd step pieces and the
       replica's shared tail. The planted fault model_no_mirror_sizes drops the two largest.
     - model_step on CI's samples (at most 0.82% in the final CI run); 17 samples other than CI's at fast and at
       cold, worst 0.99% and 0.88% against 4.20% and 4.12% before (`signoff sim signoff/palisade.toml model_range
       --corner fast,cold --samples 20`, the design note on the model's equations against each sample)
   * - F2
     - medium
     - The trim_ref bench's replica is the old 41.6u, L=1u device and its step one 49.7u resistor, while the block's
       replica is 83.2u, L=2u, so unit_tracking reads 1.061 to 1.144 where the block's own device gives 1.073 to 1.154.
     - The bench's replica is the block's xmplus line (83.2u, L=2u, four fingers) and its step the block's four
       12.425u rppd pieces in series, and a test compares the bench's lines with the block's. unit_tracking then read
       1.056 (ss_cold_bcs) to 1.132, 1.111 at typ, on the extracted block, and 1.064 to 1.136 after F3's fix.
     - unit_tracking (`signoff run signoff/trim_ref.toml`); tests/test_benches.py
   * - F3
     - medium
     - trim_ref's copy cascode is in triode at cold (vds 0.092 V against a vdsat of 0.130 V) and at fs, 1.08 V, -40 C
       with wcs passives.
     - Taking the cascode out moves unit_tracking from 1.06 to 1.14 to 1.09 to 1.32 over the corners, so it stays.
       Its gate now comes from a diode of its own size on two 1 uA fingers of the reference mirror, over a 124 kOhm
       rppd string, so the NMOS threshold cancels and the copy's drain sits at 0.21 to 0.29 V. Over 40 crossings of
       process, supply, temperature and passives the worst spare is 55 mV for the copy and 75 mV for the cascode,
       against 32 and -65 mV before.
     - unit_tracking on the extracted block at every corner (1.064 to 1.136); the design note on trim_ref's copy
       cascode, with the crossings' operating points
   * - F4
     - medium
     - The SAR's constraints put comp's earliest change 0.5 ns after the clock, but the comparator moves 0.22 ns after
       the edge at fast.
     - The SDC holds comp's earliest change at 0.25 ns, under the 0.36 ns that the delay bench gives at fast with the
       gated latch clock. The flow repairs hold against it (worst hold slack 0.100 ns), and the datasheet gives the
       delay bench's figures.
     - sar_hold_slack (`make flow`)
   * - F5
     - medium
     - dac_msb_half is caught by 0.03 mV (29.97 mV against 30 mV at ss_cold_bcs), so any gain in range leaves it
       uncaught. With the power-down switches every sample was drawn anew, and the model's trim range then caught it
       on no sample.
     - The fault is now dac_msb_four_units: the MSB keeps only its four middle-row unit fingers, in the layout and
       the schematic alike, so LVS matches while the range falls to about 55%. Its two entries stay. A first choice,
       the MSB's steering gates swapped, collapsed the range to a step, but the model's servo did not converge on
       one sample of it, and a run that gives no figure catches nothing.
     - the faults dac_msb_four_units_range (trim_range_plus, 22.49 mV at ss_cold_bcs and vcm 0.05 V) and
       dac_msb_four_units_model (model_trim_range, 22.5 to 29.4 mV, all 12 samples under 30 mV), in the final CI run
   * - F6
     - low
     - `make cal VCM=0.9` ends in a traceback, and `make cal CORNER=ss_cold_bcs` is refused.
     - The calibration command refuses a common mode outside 0.05 to 0.3 V with a plain message before it writes or
       simulates anything, and `make cal` leaves the corner to the command, which knows the project's own corners.
     - tests/test_cal_command.py
   * - P1
     - high
     - With the top listed as the one layout, the flat extraction renumbers devices and names inner nets by position,
       so model_range no longer finds its device roles.
     - The tail role moved with the tail into the drawn core, and every drawn cell labels the inner nets that a role
       names (x_p, x_n and tail in the latch, the mirror nets and footers in the bias tree), so model_range finds every
       role in the leaf extractions. The macro, with its flat extraction, is not built yet and stays listed in
       signoff/pending.
     - model_range at every corner on every cell extracted; the macro's rows (not built yet)
   * - P2
     - medium
     - A separate tail and capacitor cell would add about 5.9 fF of output routing a side, which takes the time constant
       at ss, 1.32 V, -40 C past 65 ns in wiring that no netlist holds.
     - The tail's eight units sit in one row on the core's axis and the four cmim capacitors over the cascode column,
       each output reaching its bottom plates by a via stack straight up from its climb. The core's rows run with the
       drawn StrongARM as the load: 62.42 ns against 65 ns at ss, 1.32 V, -40 C.
     - core_time_constant_crossing (`signoff run signoff/preamp_core.toml`)
   * - P3
     - medium
     - A behavioural view checked on the +-3 mV function pattern passes with any trip point within about 2.1 mV of the
       die's, sign flipped included.
     - Open: the view is checked on the 0.1 mV staircase with the sample's trip point and on a run with enable
       toggled, with a planted fault that flips the sign. Listed in signoff/pending.
     - the behavioural view's own row and fault (not built yet)
   * - P4
     - medium
     - The kit's clock-gating cell still draws about 0.12 uA with its gate low at 10 MHz, and the logic's flops go on
       taking the free clock in power-down, which Verilator does not count.
     - The logic runs on two gated clocks. The free clock reaches only the first gating cell, whose enable is enable
       itself or any state that needs a clock, and which clocks the synchronizer; the second, behind it, clocks the rest
       and opens only once enable has been synchronized, so a short pulse from the unsynchronized enable can reach only
       the synchronizer. In power-down both stop, and only the first cell's clock input toggles. The flow's power
       report at 10 MHz with every input still gives the logic 0.21 uA (typ), 0.47 uA (slow) and 0.28 uA (fast), most
       of it leakage, and the function runs add the largest, 0.47 uA, to the analog figure, which holds the gating
       cells of the latch clock.
     - the power-down row at every corner; the logic's testbench checks that both gated clocks stop in power-down
       (sar bench); the own row logic_power_down_share holds the committed share to the routed netlist's power report
   * - G1
     - medium
     - Gain 39.53 dB at ff, 1.08 V, 125 C with bcs passives, the folded nodes on the sinks' knee.
     - Sinks 30u/1u, NMOS cascodes 0.18 um long, Miller capacitors 10.8 fF.
     - preamp_gain_crossing at our own corner ff_hot_bcs
   * - G2
     - low
     - Decisions up to 0.599 us after enable can be wrong while the preamp's common mode recovers.
     - Documents: decisions are used once ready has risen.
     - wake_up at the crossings

Changes since the review
------------------------

The first cut departs from the reviewed plan in three places.

- The input pair is twice as wide (4 x 26 um by 0.5 um a side) and its n-well is tied to vdd rather than to the tail.
  The body effect gives the pair the headroom that it lacked at vcm 0.05 V and 125 C, and the tail keeps 0.28 V at
  cold with vcm 0.3 V. The trim replica pair follows both changes, so its gate area still equals the pair's.
- The common-mode feedback integrates on the sink gates, with about 11 fF from the sink gates to each output, because a
  proportional loop could not absorb the trim DAC's 16 uA without 0.2 V of common-mode error.
- The gain window between 40 dB and a 65 ns output time constant is narrow over temperature (see the design note on
  the preamp gain window).

The first cut was then read again from its netlists, benches and runners, with the gain bench run at the four
corners and five crossings, operating points at cold and slow, one start-up with the error amplifier's inputs
swapped, a trim DAC mismatch probe over 12 seeds and two overload transients. Cases D1 to D3 above came from that
reading. It found no ideal element inside the IP, no CMFB wind-up after a 250 mV overload, and the DAC's carry step
at 0.63 to 1.23 of the mean over 12 seeds.

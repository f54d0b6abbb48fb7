Design review
=============

The plan was reviewed before design work, and each fault below was shown by a concrete case worked through it.
A second reading of the plan and the specification added two cases (C1 and C2).
The table keeps each fault that held, with its fix and the run that covers it.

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
     - model bench, rows model_trim_code and model_residual (not built yet)
   * - R2
     - high
     - At cold the summing resistors are 5.0 MOhm each. With 120 to 150 fF across them the output common mode takes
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
     - trim_range rows; the replica's area and step at typical are in the trim bench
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

Changes since the review
------------------------

The first cut departs from the reviewed plan in three places. They have not been through a review of their own.

- The input pair is twice as wide (4 x 26 um by 0.5 um a side) and its n-well is tied to vdd rather than to the tail.
  The body effect gives the pair the headroom that it lacked at vcm 0.05 V and 125 C, and the tail keeps 0.28 V at
  cold with vcm 0.3 V. The trim replica pair follows both changes, so its gate area still equals the pair's.
- The common-mode feedback integrates on the sink gates, with 12 fF from the sink gates to each output, because a
  proportional loop could not absorb the trim DAC's 16 uA without 0.2 V of common-mode error.
- The gain window between 40 dB and a 65 ns output time constant is narrow over temperature (see the design note on
  the preamp gain window). The ff, 1.08 V, 125 C crossing gives 40.5 dB at vcm 0.05 V.

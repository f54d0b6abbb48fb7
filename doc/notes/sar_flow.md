# sar_cal through the stock flow

`flow/run_flow.py` runs the kit's stock ORFS flow on `rtl/sar_cal.sv` with `flow/config.mk` and `flow/sar_cal.sdc`, then the flow's own KLayout DRC (`make drc`, the platform's sg13g2_minimal deck), and reads the reports. The slow and fast Liberty corners are loaded together (CORNERS = slow fast), so the flow repairs both and its final report gives the worst path over the two, with the 5% derate from the SDC. The script refuses reports whose final SDC lacks the derate or whose report stage did not read both corners.

The run of `python3 flow/run_flow.py` (what `make flow` calls) into build/flow took 99 s of wall time with NUM_CORES=2 and printed 0 violations, a setup slack of 78.3 ns and a hold slack of 0.095 ns. `signoff sim signoff/palisade.toml sar_flow` took 86 s and 109 s in two runs, and the second, with the final report parser, printed the same figures. These figures come from the routed layout with OpenRCX parasitics. The block has 135 cells (20 flip-flops) on a 121 by 121 um die.

## Violations

The figure `violations` adds up the detailed router's DRC markers, antenna net violations, the KLayout DRC markers and the slew, capacitance and fanout violations of the final report.

The first run gave 15 KLayout markers, and every one was a density rule: the global density of Activ, GatPoly, Metal1 to Metal5 and both top metals, and their coverage in 800 um windows. A 120 um block can't meet these on its own, because they are met by fill over the whole chip. The script therefore lists the density rules by name on every run and leaves them out of the count. It picks them out by the rule's description in the report (density or coverage), so a new rule of another kind is always counted. The flow's own metal fill (USE_FILL) only cleared the two top-metal markers, and it is not used.

## Hold

The worst hold paths are short register-to-register paths at the fast corner, and the flow repairs them to about HOLD_SLACK_MARGIN (0.1 ns). With the setup uncertainty of 0.25 ns also applied to hold, the first run needed 64 repair buffers in a block of about 90 logic cells, so the SDC gives hold its own uncertainty of 0.1 ns and the flow now inserts 23.

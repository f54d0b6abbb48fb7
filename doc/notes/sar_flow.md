# The mode logic through the stock flow

`flow/run_flow.py` runs the kit's stock ORFS flow on the whole logic block (`rtl/palisade_ctrl.sv` with `rtl/sar_cal.sv` inside it) with `flow/config.mk` and `flow/palisade_ctrl.sdc`, then the flow's own KLayout DRC (`make drc`, the platform's sg13g2_minimal deck), and reads the reports. The slow and fast Liberty corners are loaded together (CORNERS = slow fast), so the flow repairs both and its final report gives the worst path over the two, with the 5% derate from the SDC. The script refuses reports whose final SDC lacks the derate or whose report stage did not read both corners.

With the mode logic, `python3 flow/run_flow.py` (what `make flow` calls) took about 3 minutes and printed 0 violations, a setup slack of 77.2 ns and a hold slack of 0.095 ns, from the routed layout with OpenRCX parasitics. The block has 350 cells, 53 of them flip-flops. sar_cal alone had 135 cells (20 flip-flops) and gave 78.3 ns and 0.095 ns.

## Violations

The figure `violations` adds up the detailed router's DRC markers, antenna net violations, the KLayout DRC markers and the slew, capacitance and fanout violations of the final report.

The first run gave 15 KLayout markers, and every one was a density rule: the global density of Activ, GatPoly, Metal1 to Metal5 and both top metals, and their coverage in 800 um windows. A 120 um block can't meet these on its own, because they are met by fill over the whole chip. The script therefore lists the density rules by name on every run and leaves them out of the count. It picks them out by the rule's description in the report (density or coverage), so a new rule of another kind is always counted. The flow's own metal fill (USE_FILL) only cleared the two top-metal markers, and it is not used.

## Hold

The worst hold paths are short register-to-register paths at the fast corner, and the flow repairs them to about HOLD_SLACK_MARGIN (0.1 ns). With the setup uncertainty of 0.25 ns also applied to hold, the first run needed 64 repair buffers in a block of about 90 logic cells, so the SDC gives hold its own uncertainty of 0.1 ns and the flow now inserts 23.

* trim_ref unit current against its replica's transconductance times its gate step
* signoff supplies trim_ref as extracted from the layout. The bench's own replica
* device and rppd step are the block's sizes at their design currents. The figure
* is 8 units over gm times the step, 1.12 at typ, and it stays put while the
* step tracks the pair.

vsupply vdd 0 {vdd}
vground vss 0 0
iref ib_ref 0 5u
xref vdd vss ib_ref vb_dac trim_ref

* one DAC unit on the gate line, its drain at the steering switches' level
xunit unit_drain vb_dac vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vunit unit_drain 0 0.55

* replica side at half the 8 uA tail, gates and drains near the block's levels
irep vdd rep_source 4u
xrep rep_drain rep_gate rep_source vdd sg13_lv_pmos w=41.6u l=1u ng=4 as=14.14p ad=14.14p ps=85.9u pd=85.9u
vgate rep_gate 0 0.22
vdrain rep_drain 0 0.33

* gate step at the 1 uA drive
istep 0 step_top 1u
xstep step_top 0 vss rppd w=0.5u l=49.7u b=0

.control
op
let gm_replica = @n.xrep.nsg13_lv_pmos[gm]
let step_v = v(step_top)
let unit_na = i(vunit) * 1e9
let unit_tracking = 8 * i(vunit) / (gm_replica * step_v)
print unit_na
print unit_tracking
quit
.endc
.end

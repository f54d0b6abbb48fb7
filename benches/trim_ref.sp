* trim_ref unit current against its replica's transconductance times its gate step
* signoff supplies trim_ref as extracted from the layout. The bench's own replica
* device and rppd step copy the block's at their design currents. The figure
* is 8 units over gm times the step, 1.13 at typ, and it stays put while the
* step tracks the pair.

vsupply vdd 0 {vdd}
vground vss 0 0
iref ib_ref 0 5u
xref vdd vss ib_ref vb_dac trim_ref

* one DAC unit on the gate line, its drain at the steering switches' level
xunit unit_drain vb_dac vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vunit unit_drain 0 0.55

* replica side at half the 8 uA tail, gates and drains near the block's levels
* The device and the step's pieces are the block's own lines (xmplus, xrstep1 to xrstep4).
irep vdd rep_source 4u
xrep rep_drain rep_gate rep_source vdd sg13_lv_pmos w=83.2u l=2u ng=4 as=28.28p ad=28.28p ps=169.1u pd=169.1u
vgate rep_gate 0 0.22
vdrain rep_drain 0 0.33

* gate step at the 1 uA drive
istep 0 step_top 1u
xstep1 step_top step1 vss rppd w=0.5u l=12.425u b=0
xstep2 step1 step2 vss rppd w=0.5u l=12.425u b=0
xstep3 step2 step3 vss rppd w=0.5u l=12.425u b=0
xstep4 step3 0 vss rppd w=0.5u l=12.425u b=0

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

preamp DC gain and output time constant with the extracted preamp core
* signoff supplies preamp_core, with the tail and the capacitors in it, and the StrongARM as
* extracted from their layouts; the CMFB amplifier, bias and trim cells come from their schematics.
.include $ROOT/spice/preamp.spice
.include $ROOT/spice/cmfb_amp.spice
.include $ROOT/spice/bias_tree.spice
.include $ROOT/spice/trim_ref.spice
.include $ROOT/spice/trim_dac.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vcm=0.3

.include $ROOT/benches/preamp_gain.spice
.end

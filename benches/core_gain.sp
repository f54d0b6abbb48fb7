preamp DC gain and output time constant with the extracted preamp core
* The tail, CMFB amplifier, bias and trim cells and the latch come from their schematics;
* signoff supplies preamp_core as extracted from the layout.
.include $ROOT/spice/preamp.spice
.include $ROOT/spice/cmfb_amp.spice
.include $ROOT/spice/bias_tree.spice
.include $ROOT/spice/trim_ref.spice
.include $ROOT/spice/trim_dac.spice
.include $ROOT/spice/strongarm.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vcm=0.3

.include $ROOT/benches/preamp_gain.spice
.end

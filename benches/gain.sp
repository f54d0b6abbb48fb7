preamp differential gain and output time constant
.include $ROOT/spice/preamp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vcm=0.3

.include $ROOT/benches/preamp_gain.spice
.end

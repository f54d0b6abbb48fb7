* mode inputs of a run that only calibrates and decides: enabled with the supply, every mode off
venable enable_in 0 pwl(0 0 1u {vdd})
vrecal recal_in 0 0
vblank blank_in 0 0
vtrim_load trim_load_in 0 0
vhyst1 hyst1_in 0 0
vhyst0 hyst0_in 0 0
vfilter1 filter1_in 0 0
vfilter0 filter0_in 0 0
vtrim5 trim5_in 0 0
vtrim4 trim4_in 0 0
vtrim3 trim3_in 0 0
vtrim2 trim2_in 0 0
vtrim1 trim1_in 0 0
vtrim0 trim0_in 0 0

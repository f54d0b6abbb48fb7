# palisade_ctrl timing at the 10 MHz comparator clock

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# comp changes after each rising edge, at most 15 ns later (the specification's delay limit).
# The delay bench at the fast corner gives 0.36 ns at the earliest, and we hold 0.25 ns.
set_input_delay -clock clk -max 15.0 [get_ports comp]
set_input_delay -clock clk -min 0.25 [get_ports comp]

# rst_n timed against clk, so that recovery and removal are checked
set_input_delay -clock clk -max 20.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.5 [get_ports rst_n]

# Mode inputs come from the chip's logic on the same clock. We give its flops and wiring 20 ns,
# as for rst_n, and take 0.5 ns as the earliest change after the edge.
set modes [get_ports {recal hyst[*] filter[*] blank trim_load trim_in[*]}]
set_input_delay -clock clk -max 20.0 $modes
set_input_delay -clock clk -min 0.5 $modes
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {comp rst_n recal hyst[*] filter[*] blank trim_load trim_in[*] enable}]

# enable is asynchronous and feeds only the first flop of its synchronizer. Its input delay
# only keeps the port from being reported as unconstrained.
set_input_delay -clock clk 0.0 [get_ports enable]
set_false_path -from [get_ports enable]

# power, cal, code and round drive the kit buffers in front of the analog blocks, the rest the chip's logic
set outputs [get_ports {power cal code[*] round done ready flag trim_code[*]}]
set_output_delay -clock clk -max 20.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_load 0.01 $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05

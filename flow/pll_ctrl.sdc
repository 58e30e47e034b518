# PLL control constraints

# Clocks
create_clock -name clk100 -period 10.0 [get_ports clk100]
create_clock -name fb -period 4.3 [get_ports fb]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate cells and nets by 5%
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port groups
set register_inputs [get_ports {addr[*] wdata[*] we}]
set count_inputs [get_ports {count[*]}]
set async_inputs [get_ports {rst_n pe_flag vc_lo vc_hi}]
set fb_outputs [get_ports ref_lost]
set clk100_outputs [get_ports {band[*] icp[*] nsel cp_en preset ptap[*] gate clr pe_clear
  out_en hold dcc_en lock lol cal_fail rdata[*]}]

# Count port delays from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set at_clk100 [at_mean_arrival clk100]
set at_fb [at_mean_arrival fb]

# Register port
set_input_delay {*}$at_clk100 -max 2.0 $register_inputs
set_input_delay {*}$at_clk100 -min 0.1 $register_inputs

# Counter, settled within half a period of the edge that drops gate
set_input_delay {*}$at_clk100 -max 5.0 $count_inputs
set_input_delay {*}$at_clk100 -min 0.1 $count_inputs

# Outputs to the analog blocks and the register port
set_output_delay {*}$at_clk100 -max 2.0 $clk100_outputs
set_output_delay {*}$at_clk100 -min 0.0 $clk100_outputs
set_output_delay {*}$at_fb -max 0.8 $fb_outputs
set_output_delay {*}$at_fb -min 0.0 $fb_outputs

# Asynchronous inputs
# rst_n only clears the reset synchronizers, and the comparator and flag inputs
# each enter a two-stage synchronizer, so they keep a bound and no hold check.
set_input_delay -clock clk100 0.0 $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Crossings between clk100 and fb
# ref_toggle and ref_lost each cross as one bit into a two-stage synchronizer.
# ref_lost and ref_lost_d also gate out_en, cp_en, lock and hold and raise the
# sequencer's reset at once, since clk100 may be stopped; all are held to one
# fb period and none has a hold check.
set_max_delay 4.3 -ignore_clock_latency -from [get_clocks clk100] -to [get_clocks fb]
set_max_delay 4.3 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk100]
set_false_path -hold -from [get_clocks clk100] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk100]

# Counter reading
# The counter stops when gate falls and is read two clk100 cycles later, so
# count[10:0] gets two cycles for setup and keeps its hold check at the edge
# that drops gate.
set_multicycle_path 2 -setup -from $count_inputs
set_multicycle_path 1 -hold -from $count_inputs

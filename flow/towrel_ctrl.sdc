# ================================================================
# towrel_ctrl.sdc  timing constraints of the PLL control logic
# ================================================================

current_design towrel_ctrl

# ---------------------------------------------------------------- clocks

set ref_period 20.0

# The ring's band 0 reaches 3.5 GHz at the fast corner and the divider's
# least ratio is 16, so FB runs at 219 MHz at most. Its period is rounded
# down from 4.57 ns.
set fb_period 4.5

create_clock -name clk -period $ref_period [get_ports clk]
create_clock -name fb  -period $fb_period  [get_ports fb]

# vwin_clk is REF inverted and forwarded to the window comparators, so it
# is a clock on its output port and carries no output delay.
create_generated_clock -name vwin_clk -source [get_ports clk] -divide_by 1 -invert [get_ports vwin_clk]

# ---------------------------------------------------------------- derates

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- drive and load

set data_inputs  [get_ports {rst_n whi wlo reg_sel reg_write reg_addr* reg_wdata*}]
set data_outputs [get_ports {reg_rdata* en pfd_en preset bt* bf* s* icode* locked lol cal_fail}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# ---------------------------------------------------------------- ports

set io_max [expr {0.2 * $ref_period}]

set register_inputs [get_ports {reg_sel reg_write reg_addr* reg_wdata*}]
set_input_delay -clock clk -max $io_max $register_inputs
set_input_delay -clock clk -min 0       $register_inputs

# The comparators switch after vwin_clk rises, which is REF's fall, and
# the two flops behind them sample on the fall too.
set_input_delay -clock clk -clock_fall -max $io_max [get_ports {whi wlo}]
set_input_delay -clock clk -clock_fall -min 0       [get_ports {whi wlo}]

set_output_delay -clock clk -max $io_max $data_outputs
set_output_delay -clock clk -min 0       $data_outputs

# rst_n clears both reset synchronisers at once and is released through
# them on their own clocks, so the port itself is not timed.
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# ---------------------------------------------------------------- crossings

# FB and REF are asynchronous. Each path between them is held to one FB
# period with no hold check, so that the Gray count's bits stay within one
# count of each other at the REF sampler and each handshake toggle is seen
# in the FB domain before the next.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb]  -to [get_clocks clk]
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb]  -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks fb]

# A lost reference clears pfd_en, locked and lol from the FB domain while
# REF is missing. These ports get one REF period from the FB register
# beside their output delay, so the SoC's next REF edge sees the change.
set_max_delay [expr {$ref_period + $io_max}] -ignore_clock_latency -from [get_clocks fb] -to [get_ports {pfd_en locked lol}]

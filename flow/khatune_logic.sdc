current_design khatune_logic

# clocks
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]

# the divider output at its fastest, the 1.2 GHz ring over modulus 8 (6.67 ns), rounded down
create_clock -name div -period 6.6 [get_ports div]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# on-chip variation
set derate_pct 5
set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1.0 + $derate_pct / 100.0}]

# port environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets
source $::env(KHATUNE_SDC_HELPERS)
set outside [at_mean_arrival ref_clk]

set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay {*}$outside -max 3.0 $apb_inputs
set_input_delay {*}$outside -min 0.5 $apb_inputs
set_output_delay {*}$outside -max 3.0 [get_ports {prdata[*] pready pslverr}]
set_output_delay {*}$outside -min 0.0 [get_ports {prdata[*] pready pslverr}]

# the reset is asserted at any time but released on a reference edge by the chip's reset synchroniser
set_input_delay {*}$outside -max 3.0 [get_ports presetn]
set_input_delay {*}$outside -min 0.5 [get_ports presetn]

set block_outputs [get_ports {mim[*] mid[*] fine[*] dith[*] p[*] rst_div rst_pfd hold en oen}]
set_output_delay {*}$outside -max 2.0 $block_outputs
set_output_delay {*}$outside -min 0.0 $block_outputs

# crossings
# The Gray count is sampled by the first flop of a two-flop synchroniser. Its setup and hold against ref_clk mean
# nothing, so they are replaced by a bound under one divider period, which keeps the bits' skew below one count.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks div] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks div] -to [get_clocks ref_clk]

# wide, hi and lo come from analog comparators with no clock and enter through two-flop synchronisers. An input
# delay of zero only starts their paths, and the bound then holds the wire from each port to its first flop.
set flags [get_ports {wide hi lo}]
set_input_delay 0.0 -clock ref_clk $flags
set_max_delay 5.0 -ignore_clock_latency -from $flags
set_false_path -hold -from $flags

# The reset is released on a reference edge, at any phase of div. Only differences of the count are used, so a
# first divider edge that is missed or a count disturbed at the release does no harm, and the release into the
# divider domain is left untimed.
set_false_path -from [get_ports presetn] -to [get_clocks div]

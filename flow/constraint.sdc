current_design pumice_logic

# CLOCKS
create_clock -name ref_clk -period 4000 [get_ports ref_clk]
create_clock -name div_clk -period 1600 [get_ports div_clk]

set_timing_derate -late 1.05
set_timing_derate -early 0.95

# PORTS
set ref_inputs [get_ports {rst_n psel penable pwrite paddr[*] pwdata[*] rc_done}]
set ref_outputs [get_ports {prdata[*] pready band[*] trim[*] ctrim[*] force_tap[*] en_bias en_ldo en_clk rc_start}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [concat $ref_inputs [get_ports modout]]
set_load 2.0 [all_outputs]

# rc_done enters through rc_done_synchroniser, yet it keeps the ref_clk budget of the other inputs and
# its hold check, which bound its path more tightly than the synchroniser needs
set_input_delay 800 -clock ref_clk $ref_inputs
set_input_delay 320 -clock div_clk [get_ports modout]
set_output_delay 800 -clock ref_clk $ref_outputs
set_output_delay 320 -clock div_clk [get_ports {p[*]}]

# CROSSINGS
# Each crossing between ref_clk and div_clk is bounded by one div_clk period from launch to capture,
# clock latency aside, and has no hold check. The receiving synchroniser or the held word takes up
# an edge that comes early or late.

# rst_n releases the div_clk reset synchroniser, whose D is tied high
set_max_delay 1600 -ignore_clock_latency -from [get_ports rst_n] -to [get_cells {div_rst_meta* div_rst_n*}]
set_false_path -hold -from [get_ports rst_n] -to [get_cells {div_rst_meta* div_rst_n*}]

# the word crossing's toggle and the MASH's run level, into their div_clk synchronisers
set div_synchronisers [get_cells {mash_word_crossing.toggle_synchroniser.meta* mash_run_synchroniser.meta*}]
set_max_delay 1600 -ignore_clock_latency -from [get_clocks ref_clk] -to $div_synchronisers
set_false_path -hold -from [get_clocks ref_clk] -to $div_synchronisers

# held is loaded with the toggle and read at least two div_clk cycles after the toggle flips
set_max_delay 1600 -ignore_clock_latency -from [get_cells mash_word_crossing.held*] -to [get_cells mash_word_crossing.word_out*]
set_false_path -hold -from [get_cells mash_word_crossing.held*] -to [get_cells mash_word_crossing.word_out*]

# The Gray count changes one bit a div_clk cycle, so its bits must land within one cycle of each other.
# Synthesis merges the top Gray bit with the binary count's, so the start is the clock, not the register.
set_max_delay 1600 -ignore_clock_latency -from [get_clocks div_clk] -to [get_cells divider_count.gray_meta*]
set_false_path -hold -from [get_clocks div_clk] -to [get_cells divider_count.gray_meta*]

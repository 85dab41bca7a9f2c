set period 8.0

create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# sources of 50 ohm with 100 ps edges
set_input_transition 0.1 [all_inputs]

# en and rst_n are launched 0.5 ns after a rising edge of clk at the pins
set_input_delay -clock clk -min 0.5 [get_ports {en rst_n}]
set_input_delay -clock clk -max 0.6 [get_ports {en rst_n}]

# outputs feed analog blocks and must settle within a period
set_output_delay -clock clk 0 [all_outputs]

# 40 fF of wire and the gates of ldd_bias and ldd_inbuf, 0.2 pF MIM on fast_charge
set_load 0.065 [get_ports bias_en]
set_load 0.40 [get_ports fast_charge]
set_load 0.045 [get_ports mute]

current_design pa_cal

set period 125.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# the comparator answers within half a cycle of its strobe
set_input_delay [expr {0.5 * $period}] -clock clk [get_ports {cmp valid}]

# en, lp, pd and rst_n are asynchronous. They reach two-flop, reset or set inputs, and the wake flag, which rst_n
# clears at the clock edges of a reset.
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {en lp pd rst_n}]

set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_input_transition 0.5 [all_inputs]

# Housekeeping block.  clk at 100 MHz; every input-to-output path must fit in 4 ns: the
# inputs arrive 3 ns after the edge and the outputs are needed 3 ns before the next one
# (10 - 3 - 3 = 4 ns), and register-to-register paths get the whole period.
create_clock -name clk -period 10.0 [get_ports clk]
# snap opens the alarm latch (tuf_dlhr_1, transparent while snap = 1): its enable, timed as
# a clock of the same period
create_clock -name snap -period 10.0 [get_ports snap]
set_input_delay  3.0 -clock clk [delete_from_list [all_inputs] [get_ports {clk snap}]]
set_output_delay 3.0 -clock clk [all_outputs]
set_input_transition 0.2 [all_inputs]
# outputs leave the block on wires to the detector / bus logic
set_load 0.02 [all_outputs]
set_load 0.08 [get_ports {irq irq_n}]

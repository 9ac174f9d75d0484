# Housekeeping block (combinational): every input-to-output path must fit in 4 ns.
# Stated as a virtual 100 MHz clock with 3 ns of the period spent outside the block
# on either side (10 - 3 - 3 = 4 ns), so the same constraint holds once the
# hardened flip-flops land and capture these outputs.
create_clock -name vclk -period 10.0
set_input_delay  3.0 -clock vclk [all_inputs]
set_output_delay 3.0 -clock vclk [all_outputs]
set_input_transition 0.2 [all_inputs]
# outputs leave the block on wires to the detector / bus logic
set_load 0.02 [all_outputs]
set_load 0.08 [get_ports {irq irq_n}]

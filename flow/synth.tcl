# Yosys (yosys -c flow/synth.tcl): the housekeeping RTL onto the Tufrad Liberty.
# Environment: TUF_LIB (typ Liberty), TUF_RTL, TUF_OUT (mapped Verilog), TUF_STAT.
yosys -import
set lib $::env(TUF_LIB)
read_liberty -lib $lib
read_verilog -sv $::env(TUF_RTL)
hierarchy -check -top housekeeping
synth -top housekeeping -flatten
opt -purge
# flip-flops onto the library's (the hardened tuf_dfhr_1), then the logic
dfflibmap -liberty $lib
opt -purge
abc -liberty $lib
# one tie cell per constant bit: each output of the ID word gets its own driver
hilomap -hicell tuf_tiehi HI -locell tuf_tielo LO
splitnets
opt_clean -purge
# no assign statements: every output driven by a cell pin (buffers where an output equals a net)
insbuf -buf tuf_buf_2 A X
check -assert
tee -o $::env(TUF_STAT) stat -liberty $lib
write_verilog -noattr -noexpr -nodec -defparam $::env(TUF_OUT)

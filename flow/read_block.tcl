# Reads the structural netlist of the test block and flattens it. Nothing is mapped or optimised.
yosys -import

read_verilog $::env(BLOCK_SOURCE)
read_liberty -lib $::env(BLOCK_LIB)
hierarchy -check -top $::env(BLOCK_TOP)
flatten -separator _
# Ports one bit each, so that the flat netlist needs no assign statements for OpenROAD
splitnets -ports
opt_clean -purge
write_verilog -noattr -noexpr $::env(BLOCK_NETLIST)

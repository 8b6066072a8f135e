# Reads the structural netlists of the test block and flattens them. Nothing is mapped or optimised.
yosys -import

foreach source [split $::env(BLOCK_SOURCES) "\n"] {
  read_verilog $source
}
read_liberty -lib $::env(BLOCK_LIB)
hierarchy -check -top $::env(BLOCK_TOP)
flatten -separator _
# Side terms whose outputs are left open are loads that the datapath places on purpose, and
# opt_clean would remove them with nothing to keep them
setattr -set keep 1 t:isthmus__*
# Ports one bit each, so that the flat netlist needs no assign statements for OpenROAD
splitnets -ports
opt_clean -purge
write_verilog -noattr -noexpr $::env(BLOCK_NETLIST)

# The tiler's DEF read into OpenROAD with the kit's technology LEF and the abstracts of our cells,
# for python -m isthmus_slice.datapath readback, which reads the lines that begin with readback.
foreach lef [split $::env(READBACK_LEFS) "\n"] {
  read_lef $lef
}
read_def $::env(READBACK_DEF)

set block [ord::get_db_block]
puts "readback instances [llength [$block getInsts]]"
foreach net [$block getNets] {
  set wired [expr {[$net getWire] ne "NULL"}]
  puts "readback net [$net getName] [$net getSigType] [llength [$net getITerms]] [llength [$net getBTerms]] $wired [llength [$net getSWires]]"
}
puts "readback done"

# Routed test block on isthmus12t. python -m isthmus_slice.block starts this script and passes
# the inputs and the run folder in the environment.

proc setting {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "block: $name is not set"
  }
  return $::env($name)
}

# Every row cell that was read must have an instance. Before placement the fill cell, whose
# type is left out, has none yet.
proc check_row_cells {site {left_out {}}} {
  set used [dict create]
  foreach inst [[ord::get_db_block] getInsts] {
    dict set used [[$inst getMaster] getName] 1
  }
  set row_cells {}
  foreach lib [[ord::get_db] getLibs] {
    foreach master [$lib getMasters] {
      set master_site [$master getSite]
      if {$master_site ne "NULL" && [$master_site getName] eq $site
          && [lsearch -exact $left_out [$master getType]] < 0} {
        lappend row_cells [$master getName]
      }
    }
  }
  if {[llength $row_cells] == 0} {
    error "block: no row cell on site $site was read"
  }
  set unused {}
  foreach name [lsort $row_cells] {
    if {![dict exists $used $name]} {
      lappend unused $name
    }
  }
  if {[llength $unused] > 0} {
    error "block: row cells unused in the block: [join $unused {, }]"
  }
  puts "block: all [llength $row_cells] row cells are used"
}

proc microns_to_dbu {value} {
  return [expr {round($value * [[ord::get_db_tech] getDbUnitsPerMicron])}]
}

proc to_microns {value} {
  return [expr {double($value) / [[ord::get_db_tech] getDbUnitsPerMicron]}]
}

set settings [setting BLOCK_SETTINGS]
set netlist [setting BLOCK_NETLIST]
set lef_folder [setting BLOCK_LEF]
set liberty [setting BLOCK_LIB]
set out [setting BLOCK_OUT]
set top [setting BLOCK_TOP]
set threads [setting BLOCK_THREADS]
set seed [setting BLOCK_SEED]
set tech_lef [setting BLOCK_TECH_LEF]

source $settings
file mkdir $out
set_thread_count $threads

# Views
read_lef $tech_lef
read_lef $lef_folder/$site.lef
foreach lef [lsort [glob -nocomplain $lef_folder/*.lef]] {
  if {[file tail $lef] ne "$site.lef"} {
    read_lef $lef
  }
}
read_liberty $liberty
read_verilog $netlist
link_design $top

# Floorplan
set utilization 0.45
# The core is a whole number of rows high and of met4 pitches wide, and its corner lies on
# the met3 and met4 grids, so that every cell's own tracks fall on the block's tracks.
set cell_area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight]}]
}
set row_dbu [microns_to_dbu $row_height]
set column_dbu [microns_to_dbu [lindex [dict get $tracks met4] 0]]
set core_area [expr {$cell_area / $utilization}]
set rows [expr {int(ceil(sqrt($core_area) / $row_dbu))}]
set core_width [expr {int(ceil($core_area / ($rows * $row_dbu) / $column_dbu)) * $column_dbu}]
set core_height [expr {$rows * $row_dbu}]
set margin_x [expr {5 * $column_dbu}]
set margin_y [expr {1 * $row_dbu}]
initialize_floorplan -site $site \
  -die_area [list 0 0 [to_microns [expr {$core_width + 2 * $margin_x}]] \
               [to_microns [expr {$core_height + 2 * $margin_y}]]] \
  -core_area [list [to_microns $margin_x] [to_microns $margin_y] \
                [to_microns [expr {$margin_x + $core_width}]] \
                [to_microns [expr {$margin_y + $core_height}]]]
foreach {layer grid} $tracks {
  lassign $grid x_pitch x_offset y_pitch y_offset
  make_tracks $layer -x_pitch $x_pitch -x_offset $x_offset -y_pitch $y_pitch -y_offset $y_offset
}
puts "block: $rows rows, core [to_microns $core_width] by [to_microns $core_height] um"

# Taps
tapcell -tapcell_master $tap_cell -distance $tap_distance
check_row_cells $site {CORE_SPACER}
write_db $out/2_floorplan.odb

# Supply grid
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
# Body ports join the rails here, since no row cell but the tap ties its wells
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins {met5}
add_pdn_stripe -grid core -layer met1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer met4 -width $strap_width -pitch $strap_met4_pitch \
  -offset $strap_met4_offset
add_pdn_stripe -grid core -layer met5 -width $strap_width -pitch $strap_met5_pitch \
  -offset $strap_met5_offset
add_pdn_connect -grid core -layers {met1 met4}
add_pdn_connect -grid core -layers {met4 met5}
pdngen

# Placement
set_routing_layers -signal met1-met5
global_placement -skip_io
place_pins -hor_layers met3 -ver_layers met2
global_placement
detailed_placement
filler_placement $fill_cell
check_placement -verbose
check_row_cells $site
write_db $out/3_place.odb

# Routing
global_route
detailed_route -or_seed $seed -output_drc $out/5_route_drc.rpt
# The router writes an empty report when it leaves no violation
if {![file exists $out/5_route_drc.rpt]} {
  error "block: the detailed router wrote no report"
}
if {[file size $out/5_route_drc.rpt] > 0} {
  error "block: the detailed router left violations, see $out/5_route_drc.rpt"
}

write_db $out/6_final.odb
write_def $out/6_final.def
write_verilog $out/6_final.v
puts "block: routed $top"

# One stage of the GDS round trip through Magic, for python -m isthmus_slice.studies.round_trip, which sets
# stage, layout, top and output before it sources this file and reads the lines that begin with @@.
# The save stage runs in the scratch folder that the write stage, a fresh session, reads from.

crashbackups stop
if {[catch {
    if {$stage eq "save"} {
        # GDS to .mag
        # A read-only GDS would be written back from the file as it was, which would hide the trip.
        gds readonly false
        gds read $layout
        if {[cellname list exists $top] eq 0} { error "no cell $top in $layout" }
        set saved {}
        foreach cell [cellname list allcells] {
            if {$cell ne "(UNNAMED)"} { lappend saved $cell }
        }
        writeall force {*}$saved
        foreach cell $saved {
            if {![file exists $cell.mag]} { error "$cell.mag was not written" }
            puts "@@saved $cell"
        }
    } else {
        # .mag to GDS
        if {![file exists $top.mag]} { error "no $top.mag to load" }
        load $top
        cif ostyle gdsii
        puts "@@ostyle [cif list ostyle]"
        gds write $output
        if {![file exists $output]} { error "gds write wrote no $output" }
    }
} message]} { puts "@@error [string map {"\n" " "} $message]" } else { puts "@@finished" }
quit -noprompt

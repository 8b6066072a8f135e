# Magic DRC of one GDS and top cell, for python -m isthmus_slice.studies.magic_drc, which sets layout, top,
# margin and limit before it sources this file and reads the lines that begin with @@.

crashbackups stop
if {[catch {
    gds read $layout
    if {[cellname list exists $top] eq 0} { error "no cell $top in $layout" }
    load $top
    select top cell
    drc euclidean on
    drc style drc(full)
    puts "@@style [drc list style]"

    # Check
    # A parent takes copies of its subcells' errors when it is checked. From a GDS that lists the
    # parent first, the parent is checked before its subcells on the first pass and takes none, so a
    # hierarchy is checked again until its counts stay the same. Magic lists the cells in no fixed
    # order, so the lists are sorted before they are compared.
    set passes 0
    set tiles {}
    while 1 {
        drc check
        drc catchup
        incr passes
        set previous $tiles
        set tiles [lsort [drc listall count]]
        if {[llength [cellname list children $top]] == 0 || ($passes > 1 && $tiles eq $previous)} { break }
        if {$passes == $limit} { error "the counts still change after $limit passes of drc check" }
    }
    puts "@@passes $passes"

    # Count
    puts "@@count"
    drc count total
    puts "@@counted"
    foreach pair [drc listall count] { puts "@@tiles [lindex $pair 0] [lindex $pair 1]" }

    # Rules
    # A marker lies beside the edge it judges, so the box is grown past the cell by more than the
    # longest rule distance that our layers can meet.
    units microns
    select top cell
    box grow c $margin
    foreach {why areas} [drc listall why] {
        foreach area $areas { puts "@@why {$area} $why" }
    }

    # Subcells alone
    foreach pair [drc listall count] {
        set cell [lindex $pair 0]
        if {$cell eq $top} { continue }
        load $cell
        select top cell
        box grow c $margin
        foreach {why areas} [drc listall why] {
            foreach area $areas { puts "@@heldwhy $cell {$area} $why" }
        }
    }
} message]} { puts "@@error [string map {"\n" " "} $message]" } else { puts "@@finished" }
quit -noprompt

# Flow helpers

proc step {text} {
    puts "routed: $text"
}

proc dbu_to_um {value} {
    return [expr {double($value) / [[ord::get_db_block] getDbUnitsPerMicron]}]
}

proc master_width {name} {
    set master [[ord::get_db] findMaster $name]
    if {$master eq "NULL"} { error "no LEF macro $name" }
    return [expr {double([$master getWidth]) / [[ord::get_db_tech] getDbUnitsPerMicron]}]
}

proc master_names {block} {
    return [lmap inst [$block getInsts] {[$inst getMaster] getName}]
}

proc site_size {name} {
    set units [[ord::get_db_tech] getDbUnitsPerMicron]
    foreach lib [[ord::get_db] getLibs] {
        set site [$lib findSite $name]
        if {$site ne "NULL"} {
            return [list [expr {double([$site getWidth]) / $units}] [expr {double([$site getHeight]) / $units}]]
        }
    }
    error "no LEF site $name"
}

# Return each stretch of a row that no instance covers, as row: x1-x2 in um
proc row_gaps {block} {
    set gaps {}
    foreach row [$block getRows] {
        lassign [$row getOrigin] row_x row_y
        set row_end [expr {$row_x + [$row getSiteCount] * [$row getSpacing]}]
        set spans {}
        foreach inst [$block getInsts] {
            set box [$inst getBBox]
            if {[$box yMin] == $row_y} { lappend spans [list [$box xMin] [$box xMax]] }
        }
        set x $row_x
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span x1 x2
            if {$x1 > $x} { lappend gaps "[$row getName]: [dbu_to_um $x]-[dbu_to_um $x1]" }
            set x [expr {max($x, $x2)}]
        }
        if {$x < $row_end} { lappend gaps "[$row getName]: [dbu_to_um $x]-[dbu_to_um $row_end]" }
    }
    return $gaps
}

# Count the lines of a router's marker report that hold anything
# Every such line counts, so that no unread form of marker passes.
proc marker_lines {path} {
    if {![file exists $path]} {
        error "detailed routing wrote no marker report at $path"
    }
    set handle [open $path]
    set count [regexp -all -line {^.*\S.*$} [read $handle]]
    close $handle
    return $count
}

# Return the signal nets with two or more ends and no wire
proc unrouted_nets {block} {
    set unrouted {}
    foreach net [$block getNets] {
        if {[$net isSpecial]} { continue }
        set ends [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
        if {$ends > 1 && [$net getWire] eq "NULL"} { lappend unrouted [$net getName] }
    }
    return $unrouted
}

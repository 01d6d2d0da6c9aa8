# Tie slices along a row

# Keep the round-off of um sums from moving a slice by a site
set tie_tolerance 1e-6

proc snap_down {x origin site} {
    global tie_tolerance
    return [expr {$origin + floor(($x - $origin) / $site + $tie_tolerance) * $site}]
}

proc snap_nearest {x origin site} {
    return [expr {$origin + round(($x - $origin) / $site) * $site}]
}

# Say whether tap edges keep every tie within pitch of the next, with no slice on another
proc taps_fit {edges first last lowest highest tap_width pitch} {
    global tie_tolerance
    set centres [list $first]
    set previous [expr {$lowest - $tap_width}]
    foreach edge $edges {
        if {$edge < $previous + $tap_width - $tie_tolerance || $edge > $highest + $tie_tolerance} { return 0 }
        lappend centres [expr {$edge + $tap_width / 2.0}]
        set previous $edge
    }
    lappend centres $last
    foreach a [lrange $centres 0 end-1] b [lrange $centres 1 end] {
        if {$b - $a > $pitch + $tie_tolerance} { return 0 }
    }
    return 1
}

# Return the left edges of the tap slices of a row, with ties at most pitch apart
# Distances run between slice centres, end slices included. The count is the least
# that the site grid allows, and the taps spread evenly where the grid lets them.
proc tap_positions {row_x row_length end_width tap_width site pitch} {
    global tie_tolerance
    if {$row_length + $tie_tolerance < 2 * $end_width} {
        error "row at x $row_x of $row_length um has no room for its two end slices of $end_width um"
    }
    set first [expr {$row_x + $end_width / 2.0}]
    set last [expr {$row_x + $row_length - $end_width / 2.0}]
    set lowest [expr {$row_x + $end_width}]
    set highest [expr {$row_x + $row_length - $end_width - $tap_width}]

    # Find the fewest taps, each as far from the last tie as the pitch allows
    set reach {}
    set centre $first
    while {$last - $centre > $pitch + $tie_tolerance} {
        set edge [snap_down [expr {$centre + $pitch - $tap_width / 2.0}] $row_x $site]
        set edge [expr {min($edge, $highest)}]
        set previous [expr {[llength $reach] ? [lindex $reach end] + $tap_width : $lowest}]
        if {$edge + $tap_width / 2.0 <= $centre + $tie_tolerance || $edge < $previous - $tie_tolerance} {
            error "row at x $row_x of $row_length um has no room for a tap slice within $pitch um of the last tie"
        }
        lappend reach $edge
        set centre [expr {$edge + $tap_width / 2.0}]
    }

    # Spread the same count evenly where the grid allows
    set count [llength $reach]
    set spread {}
    for {set k 1} {$k <= $count} {incr k} {
        set centre [expr {$first + $k * ($last - $first) / ($count + 1)}]
        lappend spread [snap_nearest [expr {$centre - $tap_width / 2.0}] $row_x $site]
    }
    set chosen [expr {[taps_fit $spread $first $last $lowest $highest $tap_width $pitch] ? $spread : $reach}]
    return [lmap edge $chosen {format %.3f $edge}]
}

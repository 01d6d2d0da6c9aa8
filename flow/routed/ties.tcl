# Tie slices along a row

# Keep the round-off of um sums from moving a slice by a site
set tie_tolerance 1e-6

# Return the left edges of the tap slices of a row, with ties at most pitch apart
# Distances run between slice centres, end slices included. Taps spread evenly over the
# row and snap down to the site grid; where snapping stretches a gap past the pitch,
# the row gets one more tap.
proc tap_positions {row_x row_length end_width tap_width site pitch} {
    global tie_tolerance
    if {$row_length + $tie_tolerance < 2 * $end_width} {
        error "row at x $row_x of $row_length um has no room for its two end slices of $end_width um"
    }
    set first [expr {$row_x + $end_width / 2.0}]
    set last [expr {$row_x + $row_length - $end_width / 2.0}]
    set span [expr {$last - $first}]
    set count [expr {max(0, int(ceil($span / $pitch - $tie_tolerance)) - 1)}]

    while {1} {
        # Stop once the taps no longer fit between the ends
        set room [expr {$row_length - 2 * $end_width}]
        if {$count * $tap_width > $room + $tie_tolerance} {
            error "row at x $row_x of $row_length um has no room for $count tap slices between its ends"
        }

        # Spread the taps and snap each left edge down to a site
        set edges {}
        set centres [list $first]
        for {set k 1} {$k <= $count} {incr k} {
            set centre [expr {$first + $k * $span / ($count + 1)}]
            set sites [expr {int(floor(($centre - $tap_width / 2.0 - $row_x) / $site + $tie_tolerance))}]
            set edge [expr {$row_x + $sites * $site}]
            lappend edges [format %.3f $edge]
            lappend centres [expr {$edge + $tap_width / 2.0}]
        }
        lappend centres $last

        # Accept the spread when no gap exceeds the pitch and no slice overlaps the next
        set fits 1
        set previous_right [expr {$row_x + $end_width}]
        foreach edge $edges {
            if {$edge + $tie_tolerance < $previous_right} { set fits 0 }
            set previous_right [expr {$edge + $tap_width}]
        }
        if {$previous_right > $row_x + $row_length - $end_width + $tie_tolerance} { set fits 0 }
        foreach a [lrange $centres 0 end-1] b [lrange $centres 1 end] {
            if {$b - $a > $pitch + $tie_tolerance} { set fits 0 }
        }
        if {$fits} { return $edges }
        incr count
    }
}

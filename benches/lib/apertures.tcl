namespace eval apertures {
    namespace export *
}

# APERTURE FROM A SWEEP
# delays is an evenly spaced, rising list of input-pair delays after the
# clock edge, and passed the matching list of 1 (the latch read the pair as
# crossed) and 0. A latch reads a crossing as passed when it comes early
# enough, so the aperture is where the ones end. Counting the ones, rather
# than looking for the first zero, keeps a stray metastable read near the
# aperture from moving the result by more than a step. Returns the aperture,
# or below or above when it lies outside the sweep.
proc apertures::from_sweep {delays passed} {
    set count [llength $delays]
    if {$count < 3} {
        error "a sweep needs at least three delays, not $count"
    }
    if {[llength $passed] != $count} {
        error "[llength $passed] decisions for $count delays"
    }
    foreach value $delays {
        if {![string is double -strict $value]} {
            error "'$value' is not a delay"
        }
    }
    set step [expr {([lindex $delays end] - [lindex $delays 0]) / ($count - 1)}]
    if {$step <= 0} {
        error "the sweep's delays do not rise"
    }
    for {set i 1} {$i < $count} {incr i} {
        set gap [expr {[lindex $delays $i] - [lindex $delays [expr {$i - 1}]]}]
        if {abs($gap - $step) > 1e-3 * $step} {
            error "the sweep's delays are not evenly spaced"
        }
    }
    set ones 0
    foreach decision $passed {
        if {$decision ni {0 1}} {
            error "'$decision' is not a decision"
        }
        incr ones $decision
    }
    if {$ones == 0} {
        return below
    }
    if {$ones == $count} {
        return above
    }
    return [expr {[lindex $delays 0] + ($ones - 0.5) * $step}]
}

# SPREAD
# Largest less smallest aperture, as {spread exact}. A latch outside the
# sweep lies more than the sweep's reach from the reference latch, whose
# aperture is inside it, so the spread is then a lower bound: the distance
# from the innermost aperture on the other side to the sweep's end, and
# exact is 0.
proc apertures::spread {values first last} {
    if {![llength $values]} {
        error "no apertures to take the spread of"
    }
    set inside {}
    set outside {}
    foreach value $values {
        if {$value in {below above}} {
            lappend outside $value
        } elseif {[string is double -strict $value]} {
            lappend inside $value
        } else {
            error "'$value' is not an aperture"
        }
    }
    if {![llength $inside]} {
        error "no aperture lies inside the sweep"
    }
    set sorted [lsort -real $inside]
    set low [lindex $sorted 0]
    set high [lindex $sorted end]
    if {![llength $outside]} {
        return [list [expr {$high - $low}] 1]
    }
    if {"below" in $outside} {
        set low $first
    }
    if {"above" in $outside} {
        set high $last
    }
    return [list [expr {$high - $low}] 0]
}

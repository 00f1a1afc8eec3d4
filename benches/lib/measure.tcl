namespace eval measure {
    namespace export *
}

# READING
# A table as written by ngspice's wrdata with wr_singlescale and
# wr_vecnames set: one header line of names, then one row per time point.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "waveform file $path is missing"
    }
    set handle [open $path r]
    set header [gets $handle]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2} {
        close $handle
        error "waveform file $path has no header of vector names"
    }
    set count [llength $names]
    foreach name $names {
        set column($name) {}
    }
    set row 1
    while {[gets $handle line] >= 0} {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != $count} {
            close $handle
            error "waveform file $path, line $row: [llength $fields] fields where the header has $count"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                close $handle
                error "waveform file $path, line $row: '$value' is not a number"
            }
            lappend column($name) $value
        }
    }
    close $handle
    if {![llength $column([lindex $names 0])]} {
        error "waveform file $path holds no data"
    }
    set table [dict create]
    foreach name $names {
        dict set table $name $column($name)
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no vector '$name' in the waveform table (it has [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# EDGES
# Times where the signal crosses level, rising or falling, interpolated
# linearly between samples.
proc measure::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not '$direction'"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "crossings need two equal lists of at least two samples"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set crossed [expr {$previous < $level && $value >= $level}]
        } else {
            set crossed [expr {$previous > $level && $value <= $level}]
        }
        if {$crossed} {
            set share [expr {($level - $previous) / ($value - $previous)}]
            lappend found [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# PHASE ERRORS
# edges holds one list of edge times for each phase 0..N. For every edge of
# phase 0 that has an edge of each phase within half a step of its ideal
# place, the result holds {t0 e1 e2 ... eN}: each phase's time from that
# phase-0 edge less k times the ideal step.
proc measure::phase_errors {edges step {from -1e99} {to 1e99}} {
    if {[llength $edges] < 2} {
        error "phase errors need the edges of phase 0 and at least one more phase"
    }
    if {!($step > 0)} {
        error "the phase step must be positive"
    }
    foreach list $edges {
        if {![llength $list]} {
            error "a phase has no edges"
        }
    }
    set result {}
    foreach t0 [lindex $edges 0] {
        if {$t0 < $from || $t0 > $to} {
            continue
        }
        set errors [list $t0]
        set complete 1
        for {set k 1} {$k < [llength $edges]} {incr k} {
            set ideal [expr {$t0 + $k * $step}]
            set best {}
            foreach time [lindex $edges $k] {
                if {abs($time - $ideal) < $step / 2.0} {
                    set best $time
                    break
                }
            }
            if {$best eq {}} {
                set complete 0
                break
            }
            lappend errors [expr {$best - $ideal}]
        }
        if {$complete} {
            lappend result $errors
        }
    }
    return $result
}

# The entry of largest magnitude, returned with its sign.
proc measure::worst {values} {
    if {![llength $values]} {
        error "no values to take the worst of"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# SETTLING
# The first time after which every later sample lies within limit. A
# signal that is still outside at its last sample never settled.
proc measure::settle_time {times values limit} {
    if {[llength $times] != [llength $values] || ![llength $times]} {
        error "settling needs two equal, non-empty lists"
    }
    if {abs([lindex $values end]) >= $limit} {
        error "the last sample, [lindex $values end], is still outside $limit"
    }
    set settled [lindex $times 0]
    foreach time $times value $values {
        if {abs($value) >= $limit} {
            set settled {}
        } elseif {$settled eq {}} {
            set settled $time
        }
    }
    return $settled
}

# CODES
# Error of each code against interval / lsb, with the offset taken as the
# midpoint of the largest and smallest error.
proc measure::code_errors {codes intervals lsb} {
    if {[llength $codes] != [llength $intervals] || ![llength $codes]} {
        error "codes and intervals must be two equal, non-empty lists"
    }
    if {!($lsb > 0)} {
        error "the LSB must be positive"
    }
    set raw {}
    foreach code $codes interval $intervals {
        if {![string is integer -strict $code]} {
            error "'$code' is not a code"
        }
        lappend raw [expr {$code - $interval / $lsb}]
    }
    set sorted [lsort -real $raw]
    set offset [expr {([lindex $sorted 0] + [lindex $sorted end]) / 2.0}]
    set errors {}
    foreach value $raw {
        lappend errors [expr {$value - $offset}]
    }
    return [dict create raw $raw offset $offset errors $errors worst [expr {abs([worst $errors])}]]
}

# AVERAGES
# Mean of a sampled signal over [from, to], by the trapezoid rule, with the
# window's ends interpolated. The window must lie inside the samples.
proc measure::average {times values from to} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "an average needs two equal lists of at least two samples"
    }
    if {!($to > $from)} {
        error "the window must have a positive length"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "the window $from to $to lies outside the samples"
    }
    set area 0.0
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {}} {
            set left [expr {max($previous_time, $from)}]
            set right [expr {min($time, $to)}]
            if {$right > $left} {
                set slope [expr {($value - $previous) / ($time - $previous_time)}]
                set at_left [expr {$previous + $slope * ($left - $previous_time)}]
                set at_right [expr {$previous + $slope * ($right - $previous_time)}]
                set area [expr {$area + ($at_left + $at_right) / 2.0 * ($right - $left)}]
            }
        }
        set previous_time $time
        set previous $value
    }
    return [expr {$area / ($to - $from)}]
}

# The value at one time, interpolated.
proc measure::value_at {times values at} {
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "time $at lies outside the samples"
    }
    set previous_time {}
    foreach time $times value $values {
        if {$time >= $at} {
            if {$previous_time eq {} || $time == $previous_time} {
                return $value
            }
            return [expr {$previous + ($value - $previous) * ($at - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
}

# For each reference edge r, the nearest other edge to r + delay, as
# {r offset} pairs where offset = other - r - delay. Reference edges with no
# other edge within window of r + delay are left out.
proc measure::offsets {references others delay window} {
    if {![llength $references] || ![llength $others]} {
        error "offsets need reference edges and other edges"
    }
    set result {}
    set index 0
    set count [llength $others]
    foreach reference $references {
        set target [expr {$reference + $delay}]
        while {$index < $count - 1 && [lindex $others [expr {$index + 1}]] <= $target} {
            incr index
        }
        set best {}
        foreach candidate [lrange $others $index [expr {$index + 1}]] {
            set offset [expr {$candidate - $target}]
            if {abs($offset) <= $window && ($best eq {} || abs($offset) < abs($best))} {
                set best $offset
            }
        }
        if {$best ne {}} {
            lappend result [list $reference $best]
        }
    }
    return $result
}

# For each event time, the value of the last {time value} pair at or before
# it: the state of a quantity sampled once a period when each event came.
# The pairs must be in rising order of time, and an event before the first
# pair has no value.
proc measure::at_events {pairs events} {
    if {![llength $pairs] || ![llength $events]} {
        error "values at events need pairs and events"
    }
    set last -1e99
    foreach pair $pairs {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]] ||
            ![string is double -strict [lindex $pair 1]] || [lindex $pair 0] <= $last} {
            error "values at events need {time value} pairs in rising order of time, not '$pair'"
        }
        set last [lindex $pair 0]
    }
    set result {}
    foreach event $events {
        if {![string is double -strict $event] || $event < [lindex $pairs 0 0]} {
            error "event '$event' comes before the first sample or is not a time"
        }
        set value {}
        foreach pair $pairs {
            if {[lindex $pair 0] > $event} {
                break
            }
            set value [lindex $pair 1]
        }
        lappend result $value
    }
    return $result
}

# For each reference edge r, the first other edge after r, as {r delay}
# pairs: the delay of an edge through a line shorter than the time between
# reference edges. Reference edges with no later other edge are left out.
proc measure::delays {references others} {
    if {![llength $references] || ![llength $others]} {
        error "delays need reference edges and other edges"
    }
    foreach list [list $references $others] {
        set last -1e99
        foreach edge $list {
            if {![string is double -strict $edge] || $edge <= $last} {
                error "delays need edge times in rising order, not '$edge' after '$last'"
            }
            set last $edge
        }
    }
    set result {}
    set index 0
    set count [llength $others]
    foreach reference $references {
        while {$index < $count && [lindex $others $index] <= $reference} {
            incr index
        }
        if {$index == $count} {
            break
        }
        lappend result [list $reference [expr {[lindex $others $index] - $reference}]]
    }
    return $result
}

# Mean change per entry over each run of span entries: the growth per period
# of a quantity sampled once a period.
proc measure::steps {values span} {
    if {$span < 1 || [llength $values] <= $span} {
        error "steps need more than $span values"
    }
    set result {}
    for {set index 0} {$index + $span < [llength $values]} {incr index} {
        lappend result [expr {([lindex $values [expr {$index + $span}]] - [lindex $values $index]) / double($span)}]
    }
    return $result
}

proc measure::median {values} {
    if {![llength $values]} {
        error "no values to take the median of"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

# Mean of each phase's error over the rows of phase_errors, phase 1 first.
proc measure::tap_means {rows} {
    if {![llength $rows]} {
        error "no rows of phase errors to average"
    }
    set width [llength [lindex $rows 0]]
    if {$width < 2} {
        error "a row of phase errors needs its phase-0 time and at least one error"
    }
    set sums [lrepeat [expr {$width - 1}] 0.0]
    foreach row $rows {
        if {[llength $row] != $width} {
            error "rows of phase errors differ in length ([llength $row] against $width)"
        }
        set index 0
        foreach value [lrange $row 1 end] {
            if {![string is double -strict $value]} {
                error "'$value' is not a phase error"
            }
            lset sums $index [expr {[lindex $sums $index] + $value}]
            incr index
        }
    }
    set means {}
    foreach sum $sums {
        lappend means [expr {$sum / [llength $rows]}]
    }
    return $means
}

# The entry of largest magnitude in first minus second, with its sign: the
# largest change between two equal lists such as two sets of tap delays.
proc measure::largest_difference {first second} {
    if {![llength $first] || [llength $first] != [llength $second]} {
        error "a difference needs two equal, non-empty lists"
    }
    set differences {}
    foreach a $first b $second {
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            error "'$a' or '$b' is not a number"
        }
        lappend differences [expr {$a - $b}]
    }
    return [worst $differences]
}

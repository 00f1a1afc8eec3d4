namespace eval capacitance {
    namespace export *
}

# SPICE VALUES
proc capacitance::value {text} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 a 1e-18}
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[afpnum])f?$} $text -> number suffix] && [string is double -strict $number]} {
        set suffix [string tolower $suffix]
        if {$suffix eq "meg"} {
            return [expr {$number * 1e6}]
        }
        return [expr {$number * $scale($suffix)}]
    }
    error "'$text' is not a capacitance"
}

# CAPACITORS
# Every capacitor of the subcircuit as {net net farads}.
proc capacitance::capacitors {path subcircuit} {
    if {![file readable $path]} {
        error "netlist $path is missing"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    set inside 0
    set found 0
    set capacitors {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq $subcircuit}]
            incr found $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match c* $first]} {
            continue
        }
        if {[llength $fields] < 4} {
            error "netlist $path: capacitor line '$line' has no value"
        }
        lappend capacitors [list {*}[lrange $fields 1 2] [capacitance::value [lindex $fields 3]]]
    }
    if {!$found} {
        error "netlist $path has no subcircuit $subcircuit"
    }
    return $capacitors
}

# WHOLE NET CAPACITANCE
# Every capacitor of the subcircuit counts in full on each net it touches,
# coupling as well as ground, and the result is in farads per net.
proc capacitance::read {path subcircuit} {
    set totals [dict create]
    foreach capacitor [capacitance::capacitors $path $subcircuit] {
        lassign $capacitor first second farads
        foreach net [list $first $second] {
            dict set totals $net [expr {[dict exists $totals $net] ? [dict get $totals $net] + $farads : $farads}]
        }
    }
    return $totals
}

# Capacitance between each pair of the named nets, as a sorted list of
# {net net farads}, the pair in the order of names.
proc capacitance::between {path subcircuit names} {
    set pairs [dict create]
    foreach capacitor [capacitance::capacitors $path $subcircuit] {
        lassign $capacitor first second farads
        set a [lsearch -exact $names $first]
        set b [lsearch -exact $names $second]
        if {$a < 0 || $b < 0 || $a == $b} {
            continue
        }
        set key [lsort -integer [list $a $b]]
        dict set pairs $key [expr {[dict exists $pairs $key] ? [dict get $pairs $key] + $farads : $farads}]
    }
    set result {}
    foreach key [lsort -dictionary [dict keys $pairs]] {
        lassign $key a b
        lappend result [list [lindex $names $a] [lindex $names $b] [dict get $pairs $key]]
    }
    return $result
}

proc capacitance::of {totals net} {
    if {![dict exists $totals $net]} {
        error "no capacitance extracted on net $net"
    }
    return [dict get $totals $net]
}

# Largest less smallest.
proc capacitance::spread {values} {
    if {![llength $values]} {
        error "no values to take the spread of"
    }
    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# Whole capacitance of each named net of a subcircuit, as {drawn values} in
# farads. A subcircuit with no capacitor at all is a schematic: drawn is 0
# and every net reads zero. In an extraction every named net must have
# some.
proc capacitance::nets {path subcircuit names} {
    set totals [capacitance::read $path $subcircuit]
    if {![dict size $totals]} {
        return [list 0 [lrepeat [llength $names] 0.0]]
    }
    return [list 1 [lmap net $names {capacitance::of $totals $net}]]
}

# Net by net, a core's capacitance plus that of count stacked banks.
proc capacitance::stacked {core bank count} {
    if {[llength $core] != [llength $bank]} {
        error "[llength $core] core nets against [llength $bank] bank nets"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "a stack needs at least one bank, not '$count'"
    }
    return [lmap own $core each $bank {expr {$own + $count * $each}}]
}

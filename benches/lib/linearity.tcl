namespace eval linearity {
    namespace export *
}

# HISTOGRAM
# As the code-density run writes it: comment lines that start with #, then
# one line "code count" per code, from code 0 up without a gap.
proc linearity::read_histogram {path} {
    if {![file readable $path]} {
        error "histogram $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set counts {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string match #* $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "histogram $path, line $number: '$line' is not 'code count'"
        }
        lassign $fields code count
        if {![string is digit -strict $code] || ![string is digit -strict $count]} {
            error "histogram $path, line $number: '$line' is not two whole numbers"
        }
        if {[scan $code %d] != [llength $counts]} {
            error "histogram $path, line $number: code $code where code [llength $counts] was due"
        }
        lappend counts [scan $count %d]
    }
    if {![llength $counts]} {
        error "histogram $path holds no codes"
    }
    return $counts
}

# DNL AND INL
# The first and last codes of the histogram are left out. The density run
# spreads the interval from zero to the top of the range, so code 0 gets
# about half the hits of a full code, and the top code loses whatever part
# of it a phase error pushes past the end of the spread. DNL is each kept
# code's count over their mean, less one. INL is the running sum of DNL
# from the first kept code, so it ends at zero.
proc linearity::dnl {counts} {
    if {[llength $counts] < 3} {
        error "a histogram of [llength $counts] codes leaves none once its two end codes are left out"
    }
    set kept [lrange $counts 1 end-1]
    set total 0
    foreach count $kept {
        incr total $count
    }
    if {$total <= 0} {
        error "the histogram has no hits between its end codes"
    }
    set mean [expr {double($total) / [llength $kept]}]
    return [lmap count $kept {expr {$count / $mean - 1.0}}]
}

proc linearity::inl {dnl} {
    set sum 0.0
    return [lmap value $dnl {set sum [expr {$sum + $value}]}]
}

proc linearity::rms {values} {
    if {![llength $values]} {
        error "no values to take the rms of"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

# The entry of largest magnitude, with its sign
proc linearity::worst {values} {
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

# Figures in % LSB, with the range of codes kept
proc linearity::figures {counts} {
    set dnl [linearity::dnl $counts]
    set inl [linearity::inl $dnl]
    return [dict create \
        dnl_rms_pct [expr {100.0 * [linearity::rms $dnl]}] \
        inl_rms_pct [expr {100.0 * [linearity::rms $inl]}] \
        dnl_worst_pct [expr {100.0 * [linearity::worst $dnl]}] \
        inl_worst_pct [expr {100.0 * [linearity::worst $inl]}] \
        first_code 1 last_code [expr {[llength $counts] - 2}]]
}

namespace eval logic {
    namespace export *
}

# MODEL BENCH OUTPUT
# Returns the failed frames of one run and passes on its case lines and
# comments. A line of any other kind, a missing end line or a case count
# that differs from the end line voids the run.
proc logic::failed_frames {output label} {
    set cases 0
    set end {}
    foreach line [split $output \n] {
        if {[regexp {^(not )?ok - } $line]} {
            puts $line
            incr cases
        } elseif {[regexp {^# finished (\d+) cases, (\d+) failed, (\d+) of (\d+) frames failed$} $line -> announced failed frames_failed frames]} {
            set end [list $announced $failed $frames_failed $frames]
            puts $line
        } elseif {[string match "#*" $line]} {
            puts $line
        } elseif {$line ne "" && ![regexp {: \$finish called at \d+} $line]} {
            error "$label printed a line that is neither a case nor a comment: $line"
        }
    }
    if {$end eq ""} {
        error "$label gave no end line"
    }
    lassign $end announced failed frames_failed frames
    if {$cases == 0 || $announced != $cases} {
        error "$label printed $cases cases and its end line $announced"
    }
    if {$frames == 0 || $frames_failed > $frames} {
        error "$label ran $frames frames with $frames_failed failed"
    }
    return $frames_failed
}

# RESET TEST OUTPUT
proc logic::unknown_outputs {output} {
    set count {}
    foreach line [split $output \n] {
        if {[string match "#*" $line]} {
            puts $line
        }
        if {[regexp {^# (\d+) output samples, (\d+) unknown output bits$} $line -> samples unknown]} {
            if {$samples == 0} {
                error "the reset test took no samples"
            }
            set count $unknown
        }
    }
    if {$count eq ""} {
        error "the reset test gave no count of unknown outputs"
    }
    return $count
}

namespace eval locked_start {
    namespace export *
}

# Initial conditions for a loop that starts locked: the control node at the
# searched voltage, dll_control in its locked state (s2 s1 s0 = 110, counter
# clear, set on each flip-flop's slave latch), the monitor agreeing and the
# taps as a locked line holds them just before tap 0 rises. The reference
# must rise at time zero, so that the monitor's first sample of tap 12
# already reads a locked line. prefix is the instance path of the channel
# ("" when the blocks sit at the top of the deck).
proc locked_start::initial {prefix vdd control} {
    set initial [list "v(${prefix}vctrl)=$control" "v(${prefix}mon)=$vdd" "v(${prefix}xcore.xmon.qb)=0"]
    for {set k 0} {$k <= 17} {incr k} {
        set was_high [expr {fmod($k * 0.25, 4.0) > 2.0}]
        lappend initial "v(${prefix}xcore.tap$k)=[expr {($was_high ^ ($k % 2)) ? $vdd : 0}]"
    }
    foreach {flop level} {xs2 1 xs1 1 xs0 0 xc0 0 xc1 0 xc2 0} {
        lappend initial {*}[locked_start::flop ${prefix}xcontrol.$flop $level $vdd]
    }
    return $initial
}

# The slave latch of a sky130_fd_sc_hd__dfrtp_1 holding level.
proc locked_start::flop {node level vdd} {
    if {$level} {
        return [list "v($node.a_1108_47#)=$vdd" "v($node.a_1283_21#)=0"]
    }
    return [list "v($node.a_1108_47#)=0" "v($node.a_1283_21#)=$vdd"]
}

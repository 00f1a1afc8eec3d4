namespace eval locked_start {
    namespace export *
}

# Initial conditions for a loop that starts locked: the control node at the
# searched voltage, dll_control in its locked state (s2 s1 s0 = 110, counter
# clear, set on each flip-flop's slave latch), the monitor agreeing and the
# taps as a locked line holds them just before tap 0 rises. The reference
# must rise at time zero, so that the monitor's first sample of tap 11
# already reads a locked line. prefix is the instance path of the channel
# ("" when the blocks sit at the top of the deck). Without with_control the
# state of dll_control is left out, for a deck that holds it locked by
# other means.
proc locked_start::initial {prefix vdd control {with_control 1}} {
    set initial [list "v(${prefix}vctrl)=$control" "v(${prefix}mon)=$vdd"]
    for {set k 0} {$k <= 17} {incr k} {
        set was_high [expr {fmod($k * 0.25, 4.0) > 2.0}]
        lappend initial "v(${prefix}xcore.tap$k)=[expr {($was_high ^ ($k % 2)) ? $vdd : 0}]"
    }
    foreach {flop level} [expr {$with_control ? {s2 1 s1 1 s0 0 c2 0 c1 0 c0 0} : {}}] {
        set high [expr {$level ? $vdd : 0}]
        set low [expr {$level ? 0 : $vdd}]
        lappend initial "v(${prefix}xcontrol.$flop)=$high" "v(${prefix}xcontrol.${flop}_b)=$low"
    }
    return $initial
}

namespace eval jitter {
    namespace export *
}

# TAP JITTER ESTIMATE
# ngspice has no periodic noise analysis and its devices are silent in a
# transient, so the jitter is an estimate. Stage 0 of the line is held at
# its switching point by a source on clk_line, with the control at the
# locked value. .noise gives the output noise of tap 0 from 1 MHz, below
# which the loop tracks the line, to 100 GHz, well past the stage's
# bandwidth. A short transient of the running line gives the slew of the
# middle taps at vdd/2. The stage's edge error is the noise over the slew,
# and tap 16 adds sixteen independent stages. Both decks take the line with
# its tap loads from lock_search::circuit.

# Writes and runs both decks in folder and returns a dict with the stage's
# output noise (V rms), the slew (V/s), the stage's edge error and that of
# tap 16 (s).
proc jitter::estimate {folder control {load input_stage}} {
    set noise_deck [jitter::noise_deck $folder $control $load]
    set slew_deck [file join $folder jitter_slew.sp]
    set handle [open $slew_deck w]
    puts $handle "Tap jitter estimate, slew of the running line
.include [bench::setting header]
.include [bench::setting netlist]
[lock_search::circuit $load $control]
vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclock clock_source clk_ref 50
xcb clk_ref enable clk_line vdd 0 clock_buffer
.options klu
.tran 20p 14n
.control
set num_threads=1
run
[jitter::slew_lines]
.endc
.end"
    close $handle

    lassign [bench::ngspice_all [list $noise_deck $slew_deck]] noise_log slew_log
    set cpu [bench::cpu_seconds]
    set result [jitter::from_logs $noise_log $slew_log]
    dict set result cpu_s $cpu
    return $result
}

# The stage's noise at its switching point, as a deck in folder.
proc jitter::noise_deck {folder control {load input_stage}} {
    set half "{vdd / 2}"
    set deck [file join $folder jitter_noise.sp]
    set handle [open $deck w]
    puts $handle "Tap jitter estimate, stage noise at its switching point
.include [bench::setting header]
.include [bench::setting netlist]
[lock_search::circuit $load $control]
vin clk_line 0 dc 0.9 ac 1
.control
set num_threads=1
dc vin 0.3 1.5 5m
meas dc trip when v(xcore.tap0)=$half
echo trip_v = \$&trip
alter vin dc = \$&trip
noise v(xcore.tap0) vin dec 20 1e6 1e11
setplot noise2
echo output_noise_v = \$&onoise_total
.endc
.end"
    close $handle
    return $deck
}

# Control lines that, after a transient of the running line, echo the
# slews of taps 4 to 12 at half on their second rising and falling edges.
# The transient must keep xcore.tap4 to xcore.tap12, and the node vdd as
# well where half is left as {vdd / 2}.
proc jitter::slew_lines {{half "{vdd / 2}"}} {
    set names {}
    set lines {}
    foreach k {4 5 6 7 8 9 10 11 12} {
        lappend lines "let slope$k = deriv(v(xcore.tap$k))" \
            "meas tran rise$k find slope$k when v(xcore.tap$k)=$half rise=2" \
            "meas tran fall$k find slope$k when v(xcore.tap$k)=$half fall=2"
        lappend names "\$&rise$k" "\$&fall$k"
    }
    lappend lines "echo slew_v_per_s = [join $names]"
    return [join $lines \n]
}

# The estimate from the logs of a noise deck and of a run with the slew
# lines.
proc jitter::from_logs {noise_log slew_log} {
    set noise [jitter::read_values $noise_log output_noise_v]
    set slews [jitter::read_values $slew_log slew_v_per_s]
    return [jitter::combine [lindex $noise 0] $slews 16]
}

# Values echoed under a name, as numbers; anything else is an error.
proc jitter::read_values {log name} {
    if {![regexp -line "^$name = (.*)\$" $log -> text]} {
        error "no line '$name = ...' in the jitter run"
    }
    set values [regexp -all -inline {\S+} $text]
    if {![llength $values]} {
        error "'$name' has no value in the jitter run"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$name' holds '$value', not a number"
        }
    }
    return $values
}

# A finite number above zero; Tcl refuses NaN in arithmetic.
proc jitter::positive {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {$value > 0 && $value < 1e300}} above] && $above}]
}

# The slowest edge sets the stage's error: the mean of the slews' magnitudes
# would hide a slow rise behind a fast fall.
proc jitter::combine {noise slews stages} {
    if {![jitter::positive $noise]} {
        error "output noise '$noise' is not a positive number"
    }
    if {![llength $slews]} {
        error "no slew was measured"
    }
    set slowest {}
    foreach slew $slews {
        if {![jitter::positive [string trimleft $slew -]]} {
            error "slew '$slew' is not a non-zero number"
        }
        set slew [expr {abs($slew)}]
        if {$slowest eq {} || $slew < $slowest} {
            set slowest $slew
        }
    }
    set stage [expr {$noise / $slowest}]
    return [dict create noise_v $noise slew_v_per_s $slowest stage_s $stage \
        tap16_s [expr {$stage * sqrt($stages)}]]
}

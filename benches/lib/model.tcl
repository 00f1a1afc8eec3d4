namespace eval model {
    namespace export *
}

set model::build [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] build model]

# PARAMETERS
# A parameter dict holds times in seconds, as the benches measure them:
# period, start_delay, stop_delay, clock_offset, metastable_window, and
# lists of sixteen for edge_time, start_offset, stop_offset and jitter. The
# file takes them in ns.
proc model::ideal {period} {
    set zeros [lrepeat 16 0.0]
    set edges {}
    for {set k 0} {$k < 16} {incr k} {
        lappend edges [expr {$k * $period / 16.0}]
    }
    return [dict create period $period start_delay 0.0 stop_delay 0.0 clock_offset 0.0 \
        metastable_window 0.0 edge_time $edges start_offset $zeros stop_offset $zeros jitter $zeros]
}

# Edge of phase k from tap 0, given the mean error of phases 1 to 16 from
# their ideal places (measure::tap_means). Phase 16 is the next period's
# phase 0, which the clock places, so its error is not used.
proc model::edge_times {period errors} {
    if {[llength $errors] < 15} {
        error "phase edges need the errors of phases 1 to 15, not [llength $errors] values"
    }
    set edges [list 0.0]
    for {set k 1} {$k < 16} {incr k} {
        lappend edges [expr {$k * $period / 16.0 + [lindex $errors [expr {$k - 1}]]}]
    }
    return $edges
}

proc model::write_params {path params} {
    set text {}
    foreach key {period start_delay stop_delay clock_offset metastable_window} {
        if {![dict exists $params $key]} {
            error "model parameters have no $key"
        }
        append text [format "%s %.9g\n" $key [expr {[dict get $params $key] * 1e9}]]
    }
    foreach key {edge_time start_offset stop_offset jitter} {
        if {![dict exists $params $key]} {
            error "model parameters have no $key"
        }
        if {[llength [dict get $params $key]] != 16} {
            error "model parameter $key has [llength [dict get $params $key]] values, not 16"
        }
        append text $key [join [lmap value [dict get $params $key] {format " %.9g" [expr {$value * 1e9}]}] {}] \n
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# RUNS
# Runs one of the model's binaries and returns its processor time. A
# missing binary, a non-zero exit or a missing output file stops the bench.
proc model::run {name arguments output} {
    set binary [file join $model::build $name]
    if {![file executable $binary]} {
        error "$binary is missing; run make first"
    }
    file delete -force $output
    set command [join [lmap word [concat [list $binary] $arguments] {string cat ' $word '}]]
    set pipe [open "|bash -c {$command > '$output.log' 2>&1; status=\$?; times; exit \$status}" r]
    set times [read $pipe]
    if {[catch {close $pipe}]} {
        error "$name failed (see $output.log)"
    }
    if {![file exists $output]} {
        error "$name wrote no $output (see $output.log)"
    }
    set lines [split $times \n]
    if {[llength $lines] < 2 ||
        ![regexp {(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s} [lindex $lines 1] -> um us sm ss]} {
        error "no processor time for $name"
    }
    return [expr {60 * $um + $us + 60 * $sm + $ss}]
}

# Code-density run on one parameter set. Returns the histogram's counts and
# the processor time.
proc model::density {folder params} {
    set params_path [file join $folder model.params]
    set histogram [file join $folder histogram.txt]
    model::write_params $params_path $params
    set cpu [model::run code_density [list +params=$params_path +histogram=$histogram] $histogram]
    return [list [linearity::read_histogram $histogram] $cpu]
}

# The model's codes for START and STOP times in seconds from a phase-0
# edge, with the processor time.
proc model::codes {folder params events} {
    set params_path [file join $folder model.params]
    set events_path [file join $folder model_events.txt]
    set codes_path [file join $folder model_codes.txt]
    model::write_params $params_path $params
    set handle [open $events_path w]
    foreach {start stop} $events {
        puts $handle [format "%.6f %.6f" [expr {$start * 1e9}] [expr {$stop * 1e9}]]
    }
    close $handle
    set cpu [model::run event_codes [list +params=$params_path +events=$events_path +codes=$codes_path] $codes_path]
    set handle [open $codes_path]
    set codes [regexp -all -inline {\S+} [read $handle]]
    close $handle
    if {[llength $codes] != [llength $events] / 2} {
        error "the model gave [llength $codes] codes for [expr {[llength $events] / 2}] events"
    }
    return [list $codes $cpu]
}

# HELPERS
# A SPICE value with an optional scale suffix (f, p, n, u, m, k, meg, g),
# as a bridge model states its delays.
proc model::spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$} $text -> number suffix]} {
        error "'$text' is not a SPICE number"
    }
    set scale [dict create {} 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9]
    return [expr {$number * [dict get $scale [string tolower $suffix]]}]
}

proc model::mean {values} {
    if {![llength $values]} {
        error "no values to average"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Rms of model code less transistor code over the conversions that the
# transistors gave as valid. A model that gives no code for one of them
# stops the bench.
proc model::agreement {model_codes codes valid} {
    set squares 0.0
    set count 0
    foreach model_code $model_codes code $codes flag $valid {
        if {!$flag} {
            continue
        }
        if {$model_code < 0 || $model_code > 1023} {
            error "the model gives no valid code ($model_code) where the transistors give $code"
        }
        set squares [expr {$squares + ($model_code - $code) ** 2}]
        incr count
    }
    if {!$count} {
        error "no valid conversion to compare the model with"
    }
    return [expr {sqrt($squares / $count)}]
}

# LATCH APERTURE
# Each sampling latch compares tb of its phase with tb of the phase eight
# away, its complement (model::pair_inputs), so its boundary is the
# crossing of the two and, at every boundary, the positive input rises as
# the negative one falls. The latch reads the boundary as passed if the
# crossing comes before the latch clock plus its aperture; the aperture is
# measured from the clock's crossing of half to the pair's crossing. The
# model takes minus the aperture as the latch's offset.

# Tap numbers on the positive and negative inputs of the latch of phase k:
# tb k and tb k+8 (mod 16), tb k on the positive input for odd k, since the
# tap buffers invert and the latch reads phase k high once passed.
proc model::pair_inputs {k} {
    if {![string is integer -strict $k] || $k < 0 || $k > 15} {
        error "a phase is 0 to 15, not '$k'"
    }
    set other [expr {($k + 8) % 16}]
    return [expr {$k % 2 ? [list $k $other] : [list $other $k]}]
}

# Crossings of one input over the other, where inp - inn rises through 0.
proc model::pair_crossings {times inp inn} {
    if {[llength $inp] != [llength $times] || [llength $inn] != [llength $times]} {
        error "a latch input pair needs two waveforms as long as the time list"
    }
    set difference [lmap a $inp b $inn {expr {$a - $b}}]
    return [measure::crossings $times $difference 0.0 rise]
}

# The sixteen phase boundaries as the latches see them: for each phase k,
# the times at which its latch's inputs cross in the passing direction.
# waveforms holds the values of tb0 to tb15, in that order.
proc model::boundaries {times waveforms} {
    if {[llength $waveforms] != 16} {
        error "boundaries need the waveforms of tb0 to tb15, not [llength $waveforms]"
    }
    set result {}
    for {set k 0} {$k < 16} {incr k} {
        lassign [model::pair_inputs $k] p n
        lappend result [model::pair_crossings $times [lindex $waveforms $p] [lindex $waveforms $n]]
    }
    return $result
}

# An edge shape is a list {time value ...} with time zero at a crossing.
# model::edge_shape cuts one out of a waveform around its own crossing of
# half, from its second edge unless told otherwise.
proc model::edge_shape {times values half direction {which 1} {before 300e-12} {after 500e-12}} {
    set crossings [measure::crossings $times $values $half $direction]
    if {[llength $crossings] <= $which} {
        error "fewer than [expr {$which + 1}] $direction edges to take an edge shape from"
    }
    return [model::cut $times $values [lindex $crossings $which] $before $after]
}

# The shapes of both inputs of a latch pair around one crossing of the
# pair, the second unless told otherwise: {positive negative}, with time
# zero at the crossing.
proc model::pair_shapes {times inp inn {which 1} {before 300e-12} {after 500e-12}} {
    set crossings [model::pair_crossings $times $inp $inn]
    if {[llength $crossings] <= $which} {
        error "fewer than [expr {$which + 1}] crossings of the latch inputs to take their shapes from"
    }
    set at [lindex $crossings $which]
    return [list [model::cut $times $inp $at $before $after] [model::cut $times $inn $at $before $after]]
}

proc model::cut {times values at before after} {
    set shape {}
    foreach time $times value $values {
        if {$time >= $at - $before && $time <= $at + $after} {
            lappend shape [expr {$time - $at}] $value
        }
    }
    if {[llength $shape] < 6} {
        error "too few samples around the edge at $at"
    }
    return $shape
}

proc model::shape_pwl {shape shift first last} {
    set points [list 0 $first]
    foreach {time value} $shape {
        lappend points "{[format %.6g $time]+$shift}" [format %.6g $value]
    }
    lappend points 20n $last
    return "pwl([join $points])"
}

# count latches on one clock, each with its own instance and so its own
# mismatch draw, all holding a low decision, with the positive input rising
# and the negative one falling on the pair's shapes. Each aperture is found
# by bisection on the pair's delay from -0.2 to 0.6 ns, reading which of
# the regenerating nodes x and y fell further 0.95 ns after the clock edge,
# just before a 1 ns evaluate pulse would end.
proc model::aperture_deck {path title vdd clock inp inn count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "the aperture deck needs at least one latch, not '$count'"
    }
    set cases {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend cases l$k
    }
    set handle [open $path w]
    puts $handle "$title
.include [bench::setting header]
.include [bench::setting netlist]
.param [join [lmap case $cases {string cat d_$case =0}]]
vdd vdd 0 {vdd}
vclock clock_source 0 [model::shape_pwl $clock 0.5n 0 $vdd]
rclock clock_source clock 10"
    set initial {}
    foreach case $cases {
        puts $handle "vp_$case p_${case}_source 0 [model::shape_pwl $inp "0.5n+d_$case" 0 $vdd]
rp_$case p_${case}_source p_$case 10
vn_$case n_${case}_source 0 [model::shape_pwl $inn "0.5n+d_$case" $vdd 0]
rn_$case n_${case}_source n_$case 10
x$case clock p_$case n_$case q_$case qb_$case vdd 0 sa_latch
cq_$case q_$case 0 10f
cqb_$case qb_$case 0 10f"
        lappend initial "v(q_$case)=0" "v(qb_$case)={vdd}"
    }
    puts $handle ".ic [join $initial]
.options klu
.control"
    # Vectors made before the first analysis live in the const plot, which
    # every later plot sees; a vector first made after an analysis lives in
    # that analysis's plot and is gone from view once the next one runs. So
    # every vector that the searches carry from run to run is made here.
    foreach case $cases {
        puts $handle "let low_$case = -0.2e-9
let high_$case = 0.6e-9
let try_$case = 0
let aperture_$case = 0
let out_$case = 0
let in_$case = 0
let edge_$case = 0"
    }
    puts $handle "let step = 0
while step < 12"
    foreach case $cases {
        puts $handle "  let try_$case = (low_$case + high_$case) / 2
  if step = 0
    let try_$case = low_$case
  end
  if step = 1
    let try_$case = high_$case
  end
  alterparam d_$case = \$&try_$case"
    }
    puts $handle [model::readout_lines $cases]
    foreach case $cases {
        puts $handle "  if step = 0 & x_$case > y_$case
    echo aperture search error: $case, a crossing 0.2 ns before the clock is not read as passed
  end
  if step = 1 & x_$case < y_$case
    echo aperture search error: $case, a crossing 0.6 ns after the clock is read as passed
  end
  if step > 1
    if x_$case < y_$case
      let low_$case = try_$case
    else
      let high_$case = try_$case
    end
  end"
    }
    puts $handle "  let step = step + 1
end"
    foreach case $cases {
        puts $handle "let aperture_$case = (low_$case + high_$case) / 2
echo aperture_$case = \$&aperture_$case"
    }
    # METASTABLE WINDOW
    # Around its aperture a latch has not split x and y by half a supply at
    # the readout. Two more bisections find the delays on either side at
    # which it just has, from 60 ps before and after the aperture. The drawn
    # latch in its bank stays undecided for more than 20 ps after its
    # aperture at ss.
    set split [expr {$vdd / 2.0}]
    foreach side {early late} {
        foreach case $cases {
            if {$side eq "early"} {
                puts $handle "let out_$case = aperture_$case - 60e-12
let in_$case = aperture_$case"
            } else {
                puts $handle "let in_$case = aperture_$case
let out_$case = aperture_$case + 60e-12"
            }
        }
        puts $handle "let step = 0
while step < 9"
        foreach case $cases {
            puts $handle "  let try_$case = (out_$case + in_$case) / 2
  if step = 0
    let try_$case = out_$case
  end
  alterparam d_$case = \$&try_$case"
        }
        puts $handle [model::readout_lines $cases]
        foreach case $cases {
            puts $handle "  let apart_$case = abs(x_$case - y_$case)
  if step = 0 & apart_$case < $split
    echo aperture search error: $case, not decided 60 ps $side of its aperture
  end
  if step > 0
    if apart_$case < $split
      let in_$case = try_$case
    else
      let out_$case = try_$case
    end
  end"
        }
        puts $handle "  let step = step + 1
end"
        foreach case $cases {
            puts $handle "let edge_$case = (out_$case + in_$case) / 2
echo ${side}_$case = \$&edge_$case"
        }
    }
    puts $handle ".endc
.end"
    close $handle
}

# One run of every search: the transient, then each latch's x and y 0.95
# ns after the clock edge. The search moves each input's breakpoints across
# the clock edge, and on one mismatch draw at ss a breakpoint in the clock's
# rise stopped the transient (timestep too small). A 5 ps step limit
# carries it through.
proc model::readout_lines {cases} {
    set lines [list "  reset" "  tran 10p 1.5n 0 5p"]
    foreach case $cases {
        lappend lines "  meas tran x_$case find v(x$case.x) at=1.45n" "  meas tran y_$case find v(x$case.y) at=1.45n"
    }
    return [join $lines \n]
}

# Runs the deck in folder as NAME.sp and returns {apertures windows cpu_s}:
# for each latch its aperture and the width of its metastable window.
proc model::apertures {folder name title vdd clock inp inn {count 1}} {
    set deck [file join $folder $name.sp]
    model::aperture_deck $deck $title $vdd $clock $inp $inn $count
    set log [bench::ngspice $deck]
    if {[regexp -line {^aperture search error: .*$} $log message]} {
        error "$message (see [file rootname $deck].log)"
    }
    set apertures {}
    set windows {}
    for {set k 1} {$k <= $count} {incr k} {
        foreach key {aperture early late} {
            if {![regexp -line "^${key}_l$k = (\\S+)" $log -> value] || ![string is double -strict $value]} {
                error "the aperture search printed no $key for latch $k (see [file rootname $deck].log)"
            }
            set found($key) $value
        }
        lappend apertures $found(aperture)
        lappend windows [model::window $found(early) $found(aperture) $found(late)]
    }
    return [list $apertures $windows [bench::cpu_seconds]]
}

# METASTABLE WINDOW
# A latch whose input pair crosses between its early and late edges has not
# decided by the readout, and its result is taken as random. The window is
# the width between them; both edges must lie on their sides of the
# aperture.
proc model::window {early aperture late} {
    foreach value [list $early $aperture $late] {
        if {![string is double -strict $value]} {
            error "'$value' is not a time"
        }
    }
    if {!($early <= $aperture && $aperture <= $late)} {
        error "the metastable window's edges ($early, $late) do not enclose the aperture $aperture"
    }
    return [expr {$late - $early}]
}

# START LATCH CLOCK
# Where a bench has no latch clock of its own: start_gate passes one START
# and drives one sampler bank. tb0 to tb7 are tied high and tb8 to tb16
# low, so that every latch sees one input at each rail, decides at once and
# never sits at its balance point. Returns {shape cpu_s}, the rising edge's
# shape as model::edge_shape gives it.
proc model::start_clock_shape {folder vdd half} {
    set deck [file join $folder start_clock.sp]
    set handle [open $deck w]
    puts $handle "START latch clock driven by start_gate
.include [bench::setting header]
.include [bench::setting netlist]
vdd vdd 0 {vdd}
vframe frame_source 0 pwl(0 0 0.2n 0 0.4n {vdd})
rframe frame_source frame 200
vstart start_source 0 pwl(0 0 1n 0 1.05n {vdd})
rstart start_source start 200
xgate start frame clock event vdd 0 start_gate
cevent event 0 5f"
    set inputs [concat [lrepeat 8 vdd] [lrepeat 9 0]]
    set outputs [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat q $k}]
    puts $handle "xbank clock [join $inputs] [join $outputs] vdd 0 sampler_bank"
    puts $handle ".options klu
.control
set wr_singlescale
set wr_vecnames
tran 10p 2n
wrdata start_clock.txt v(clock)
.endc
.end"
    close $handle
    bench::ngspice $deck
    set table [measure::read_table [file join $folder start_clock.txt]]
    set times [measure::column $table time]
    set levels [measure::column $table v(clock)]
    return [list [model::edge_shape $times $levels $half rise 0] [bench::cpu_seconds]]
}

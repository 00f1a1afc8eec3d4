set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib apertures.tcl]

set folder [bench::setting dir]
set vdd [bench::setting vdd]
set netlist [bench::setting netlist]
set latches 16
set reference 1
set reach 20e-12
set step 1e-12

# INNER NODE NAMES
# The extraction is flat, so latch k's node x is xbank.xk_x there and
# xbank.xk.x in the schematic.
set handle [open $netlist]
set text [read $handle]
close $handle
if {[regexp -line {^\S+\s.*\mx1_x\M} $text]} {
    set separator _
} elseif {[regexp -nocase -line {^x1\s.*\msa_latch\s*$} $text]} {
    set separator .
} else {
    error "the netlist has neither an extracted nor a schematic sampler_bank with latch x1"
}
proc node {k name} {
    return "v(xbank.x$k$::separator$name)"
}

# POLARITY
# tb0 to tb7 and tb16 rise and tb8 to tb15 fall, so latch k sees its
# positive input rise for odd k below 8 and even k from 8. A latch reads the
# crossing as passed when x falls below y for a rising positive input, and
# above it otherwise.
for {set k 0} {$k < $latches} {incr k} {
    set rising($k) [expr {($k < 8) == ($k % 2 == 1)}]
}
if {!$rising($reference)} {
    error "the reference latch must see a rising positive input"
}

# DECK
# One common pair: every tb net is driven from the rising or the falling
# source, each through its own resistor, so the 16 latches see the same
# crossing at 0.5 ns plus d and the same clock edge at 0.5 ns.
set deck [file join $folder apertures.sp]
set handle [open $deck w]
puts $handle "Sampler bank apertures on one input pair and clock edge
.include [bench::setting header]
.include $netlist
.param d=0
vdd vdd 0 {vdd}
vclock clock_source 0 pwl(0 0 0.45n 0 0.55n {vdd})
rclock clock_source clk 50
vrise rise_source 0 pwl(0 0 {0.44n+d} 0 {0.56n+d} {vdd})
vfall fall_source 0 pwl(0 {vdd} {0.44n+d} {vdd} {0.56n+d} 0)"
for {set k 0} {$k <= 16} {incr k} {
    set source [expr {$k < 8 || $k == 16 ? "rise_source" : "fall_source"}]
    puts $handle "rtb$k $source tb$k 100"
}
set ports {}
for {set k 0} {$k <= 16} {incr k} {
    lappend ports tb$k
}
for {set k 0} {$k < $latches} {incr k} {
    lappend ports q$k
}
puts $handle "xbank clk [join $ports] vdd 0 sampler_bank"
set initial {}
for {set k 0} {$k < $latches} {incr k} {
    puts $handle "cq$k q$k 0 5f"
    lappend initial "v(q$k)=0" "v(xbank.qb$k)={vdd}"
}

# SEARCH
# A bisection on the reference latch finds its aperture, then a sweep of
# the common delay around it reads every latch at each point, 0.95 ns
# after the clock edge, just before a 1 ns evaluate pulse would end.
set readout {  reset
  tran 10p 1.5n 0 5p}
puts $handle ".ic [join $initial]
.options klu
.control
let low = -0.2e-9
let high = 0.6e-9
let try = 0
let centre = 0
let point = 0
let count = 0
while count < 14
  let try = (low + high) / 2
  if count = 0
    let try = low
  end
  if count = 1
    let try = high
  end
  alterparam d = \$&try
$readout
  meas tran x_ref find [node $reference x] at=1.45n
  meas tran y_ref find [node $reference y] at=1.45n
  if count = 0 & x_ref > y_ref
    echo aperture search error: a crossing 0.2 ns before the clock is not read as passed
  end
  if count = 1 & x_ref < y_ref
    echo aperture search error: a crossing 0.6 ns after the clock is read as passed
  end
  if count > 1
    if x_ref < y_ref
      let low = try
    else
      let high = try
    end
  end
  let count = count + 1
end
let centre = (low + high) / 2
echo reference_aperture = \$&centre
let point = 0
while point < [expr {2 * round($reach / $step) + 1}]
  let try = centre - $reach + point * $step
  alterparam d = \$&try
$readout
  echo sweep_delay = \$&try"
for {set k 0} {$k < $latches} {incr k} {
    puts $handle "  meas tran x_$k find [node $k x] at=1.45n
  meas tran y_$k find [node $k y] at=1.45n
  let apart_$k = x_$k - y_$k
  echo sweep_apart_$k = \$&apart_$k"
}
puts $handle "  let point = point + 1
end
.endc
.end"
close $handle

# RUN
set log [bench::ngspice $deck]
if {[regexp -line {^aperture search error: .*$} $log message]} {
    error "$message (see [file rootname $deck].log)"
}
set delays {}
for {set k 0} {$k < $latches} {incr k} {
    set passed($k) {}
}
set expected 0
foreach line [split $log \n] {
    if {[regexp {^sweep_delay = (\S+)$} $line -> delay]} {
        lappend delays $delay
        set expected 0
    } elseif {[regexp {^sweep_apart_(\d+) = (\S+)$} $line -> k apart]} {
        if {$k != $expected || ![string is double -strict $apart]} {
            error "garbled sweep line '$line' (see [file rootname $deck].log)"
        }
        lappend passed($k) [expr {$rising($k) ? $apart < 0 : $apart > 0}]
        incr expected
    }
}
set values {}
for {set k 0} {$k < $latches} {incr k} {
    set aperture [apertures::from_sweep $delays $passed($k)]
    lappend values $aperture
    if {[string is double -strict $aperture]} {
        bench::print aperture_${k}_ps [expr {$aperture * 1e12}]
    } else {
        puts "aperture of latch $k lies $aperture the sweep"
    }
}
lassign [apertures::spread $values [lindex $delays 0] [lindex $delays end]] spread exact
if {!$exact} {
    puts "the spread is a lower bound: a latch lies outside the sweep of [format %.0f [expr {$reach * 1e12}]] ps either side of latch $reference"
}
bench::print aperture_spread_ps [expr {$spread * 1e12}]
bench::print sweep_points [llength $delays]
bench::print cpu_s [bench::cpu_seconds]

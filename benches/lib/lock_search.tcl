namespace eval lock_search {
    namespace export *
}

# TAP LOADS
# What the tb nets drive, as deck lines, for a load of
#   banks: the START and STOP sampler banks, their latch clocks on the nets
#     given (ground holds them idle);
#   input_stage: every latch's input stage (benches/latch_load.spice), the
#     two dummy latch inputs of each bank on tb16, and the wiring of both
#     banks as extracted in this run's netlist;
#   input_stage_unwired: the same without the wiring, for a netlist that
#     holds the core alone.
# Where no latch fires the input stage gives the taps the delays of the
# whole banks, which the load check holds to 1 ps.
proc lock_search::tap_loads {load {clocks {0 0}}} {
    set phases {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16}
    set nets [lmap k $phases {string cat tb $k}]
    switch -- $load {
        banks {
            set text {}
            foreach side {start stop} clock $clocks {
                set outputs [lmap k [lrange $phases 0 15] {string cat ${side}_q $k}]
                append text "x$side $clock [join $nets] [join $outputs] vdd 0 sampler_bank\n"
            }
            return $text
        }
        input_stage - input_stage_unwired {}
        default {
            error "the tap load must be banks, input_stage or input_stage_unwired, not '$load'"
        }
    }

    set text ".include [file join $::bench::root benches latch_load.spice]\n"
    for {set k 0} {$k < 16} {incr k} {
        # Each latch compares tb k with its complement, tb k+8.
        set other tb[expr {($k + 8) % 16}]
        set inputs [expr {$k % 2 ? "tb$k $other" : "$other tb$k"}]
        foreach side {start stop} {
            append text "x$side$k 0 $inputs vdd 0 latch_load\n"
        }
    }
    foreach side {start stop} {
        foreach dummy {a b} {
            append text "x${side}_d16$dummy 0 tb16 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26\n"
        }
    }
    if {$load eq "input_stage"} {
        set wiring [lock_search::bank_wiring]
        foreach net $nets farads [dict get $wiring ground] {
            append text [format "cbank_%s %s 0 %.6gf\n" $net $net [expr {$farads * 1e15}]]
        }
        foreach pair [dict get $wiring between] {
            lassign $pair first second farads
            append text [format "cbank_%s_%s %s %s %.6gf\n" $first $second $first $second [expr {$farads * 1e15}]]
        }
    }
    return $text
}

# BANK WIRING
# Both banks' wiring on tb0 to tb16 from this run's netlist, in farads, as
# a dict: ground holds each net's capacitance to all but the other tb nets,
# and between the capacitors {net net farads} from one tb net to another.
# The coupling between tb nets is kept as it is drawn, because tb nets
# switching at other times load each other unlike a grounded capacitor
# (taken to ground, it left the input stage 1.6 ps off the whole banks at
# ss). A sampler_bank with no capacitor is its schematic, whose wiring is
# zero, as the bench prints; a netlist without one stops the bench. Read
# and printed once a bench.
proc lock_search::bank_wiring {} {
    variable wiring
    if {[info exists wiring]} {
        return $wiring
    }
    set netlist [bench::setting netlist]
    set nets [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {string cat tb $k}]
    lassign [capacitance::nets $netlist sampler_bank $nets] drawn whole
    set ground [lmap farads $whole {expr {2 * $farads}}]
    set between {}
    foreach pair [capacitance::between $netlist sampler_bank $nets] {
        lassign $pair first second farads
        lappend between [list $first $second [expr {2 * $farads}]]
        foreach net [list $first $second] {
            set index [lsearch -exact $nets $net]
            lset ground $index [expr {[lindex $ground $index] - 2 * $farads}]
        }
    }
    set wiring [dict create ground $ground between $between]
    if {$drawn} {
        set totals [lmap farads $whole {expr {2 * $farads}}]
        set shares [lmap total $totals own $ground {expr {$total - $own}}]
        puts [format "Bank wiring on the tb nets, two extracted sampler banks: %.2f to %.2f fF a net, %.2f to %.2f fF of it to other tb nets" \
            [expr {[tcl::mathfunc::min {*}$totals] * 1e15}] [expr {[tcl::mathfunc::max {*}$totals] * 1e15}] \
            [expr {[tcl::mathfunc::min {*}$shares] * 1e15}] [expr {[tcl::mathfunc::max {*}$shares] * 1e15}]]
    } else {
        puts "Bank wiring on the tb nets is zero: sampler_bank in this netlist is its schematic"
    }
    return $wiring
}

# LINE WITH ITS LOADS
# The delay line with its tap loads and the logic pins as capacitors
# (synthesised block, typical Liberty). Without a control voltage, the
# reference drives the line through the clock buffer and vcontrol sets the
# control through 100 ohms and the loop filter (clamp off, pump idle),
# starting at 1 V. With one, an ideal source holds the control there and
# the deck drives clk_line itself (the jitter estimate).
proc lock_search::circuit {load {control {}}} {
    set text "
* SUPPLY
vdd vdd 0 {vdd}
venable enable 0 {vdd}
"
    if {$control eq {}} {
        append text "
* REFERENCE CLOCK
vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclock clock_source clk_ref 50
xcb clk_ref enable clk_line vdd 0 clock_buffer
"
    }
    append text "
* LINE
xcore clk_line enable vctrl vdd 0 early mon
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 clk0 clk8 ck13 ck14 vdd 0 dll_core
"
    if {$control eq {}} {
        append text "xfilter vctrl vdd vdd 0 loop_filter
vcontrol control 0 1
rcontrol control vctrl 100
"
    } else {
        append text "vcontrol vctrl 0 $control\n"
    }
    append text "
* LOGIC PINS
cclk0 clk0 0 7.5f
cclk8 clk8 0 9.3f
cck13 ck13 0 3.4f
cck14 ck14 0 3.4f
cearly early 0 5.1f
cmon mon 0 5.1f

* TAP LOADS
[lock_search::tap_loads $load]"
    return $text
}

# Control lines that find the locked control and leave it in the vector
# vlock.
#
# A secant on the reciprocal of the tap-16 delay first brings tap 16 close
# to one period after tap 0, starting from two controls near lock at every
# corner. A step is kept inside the bracket once there is one, and at most
# 100 mV below the lowest control tried before, so that tap 16 still falls
# inside the window (the line stops near 0.8 V at ss). A bisection on the
# detector's own decision then narrows a bracket of a few millivolts around
# that point: early means the line is short, so the control must come down.
# A bisection that finds no reversal within 126 mV of the secant's point
# prints an error, which stops the bench.
#
# The replica's vp settles with a time constant near two periods after each
# start, and the first edge through the line is 40 to 50 ps short of the
# settled one at ss. So the secant times the fifth edge (a few picoseconds
# short, which the bisection absorbs) and each decision is read after ten
# periods. Tap 0 and tap 16 are taken at their buffers' falling edges,
# which are phase 0 and phase 16.
#
# Every vector is made before the first run. One made later belongs to that
# run's plot and is out of sight once the next run starts.
proc lock_search::search {half} {
    return "
let period = 4e-9
let vlowest = 0.95
let vshort = 10
let vlong = 0
let va = 0.95
let ga = 0
let vb = 1.1
let gb = 0
let vnext = 0
let error16 = 1
let count = 0
let vsecant = 0
let vstep = 2e-3
let vhigh = 0
let vlow = 0
let vlock = 0

* DELAY SECANT
alter vcontrol = $&va
tran 50p 30n
meas tran delay16 trig v(tb0) val=$half fall=5 targ v(tb16) val=$half fall=5
let ga = 1 / delay16 - 1 / period
if ga > 0
  let vshort = va
else
  let vlong = va
end
while abs(error16) > 1e-12 & count < 10
  alter vcontrol = $&vb
  tran 50p 30n
  meas tran delay16 trig v(tb0) val=$half fall=5 targ v(tb16) val=$half fall=5
  let gb = 1 / delay16 - 1 / period
  let error16 = delay16 - period
  if gb > 0
    let vshort = min(vshort, vb)
  else
    let vlong = max(vlong, vb)
  end
  let vlowest = min(vlowest, vb)
  let vnext = vb - gb * (vb - va) / (gb - ga)
  if vnext >= vshort | vnext <= vlong
    if vshort < 10 & vlong > 0
      let vnext = (vshort + vlong) / 2
    end
  end
  if vnext < vlowest - 0.1
    let vnext = vlowest - 0.1
  end
  let va = vb
  let ga = gb
  let vb = vnext
  let count = count + 1
end
let vsecant = va
echo secant_v = $&vsecant
echo secant_runs = $&count

* DETECTOR BISECTION
let vhigh = vsecant
let vlow = vsecant
alter vcontrol = $&vsecant
tran 50p 40n
meas tran early_end find v(early) at=40n
let count = 0
if early_end > $half
  let vlow = vsecant - vstep
  while early_end > $half & count < 6
    alter vcontrol = $&vlow
    tran 50p 40n
    meas tran early_end find v(early) at=40n
    if early_end > $half
      let vhigh = vlow
      let vstep = 2 * vstep
      let vlow = vlow - vstep
    end
    let count = count + 1
  end
  if early_end > $half
    echo search error: the detector reads early down to 126 mV below the secant
  end
else
  let vhigh = vsecant + vstep
  while early_end < $half & count < 6
    alter vcontrol = $&vhigh
    tran 50p 40n
    meas tran early_end find v(early) at=40n
    if early_end < $half
      let vlow = vhigh
      let vstep = 2 * vstep
      let vhigh = vhigh + vstep
    end
    let count = count + 1
  end
  if early_end < $half
    echo search error: the detector reads late up to 126 mV above the secant
  end
end
while vhigh - vlow > 0.15e-3
  let vlock = (vlow + vhigh) / 2
  alter vcontrol = $&vlock
  tran 50p 40n
  meas tran early_end find v(early) at=40n
  if early_end > $half
    let vhigh = vlock
  else
    let vlow = vlock
  end
end
let vlock = (vlow + vhigh) / 2
alter vcontrol = $&vlock
"
}

# Writes and runs search.sp in folder and returns the control voltage at
# which the detector balances at this corner.
proc lock_search::run {folder title half {load input_stage}} {
    set deck [file join $folder search.sp]
    set handle [open $deck w]
    puts $handle "$title
.include [bench::setting header]
.include [bench::setting netlist]
[lock_search::circuit $load]
.options klu bypass=1
.save v(early) v(tb0) v(tb16)
.control
[lock_search::search $half]
echo control_v = \$&vlock
.endc
.end"
    close $handle
    if {![regexp -line {^control_v = (\S+)} [bench::ngspice $deck] -> control]} {
        error "the search printed no control voltage"
    }
    return $control
}

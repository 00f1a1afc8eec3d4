namespace eval lock_search {
    namespace export *
}

# The delay line with its real loads and its control node driven from a
# source: clock buffer, core with the loop filter (clamp off, pump idle), 32
# tap loads with their clocks low, and the logic pins as capacitors
# (synthesised block, typical Liberty). The tap load is either the whole
# sampling latch (sa_latch) or its input stage alone (latch_load), which
# gives the same tap delays where no latch fires.
proc lock_search::circuit {load} {
    switch -- $load {
        sa_latch {
            set include {}
            set outputs {start_q$k start_qb$k}
        }
        latch_load {
            set include ".include [file join $::bench::root benches latch_load.spice]"
            set outputs {}
        }
        default {
            error "the tap load must be sa_latch or latch_load, not '$load'"
        }
    }
    set text "$include

* SUPPLY AND REFERENCE CLOCK
vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclock clock_source clk_ref 50
venable enable 0 {vdd}

* LINE
xcb clk_ref enable clk_line vdd 0 clock_buffer
xcore clk_line enable vctrl vdd 0 early mon
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 clk0 clk8 ck13 ck14 vdd 0 dll_core
xfilter vctrl vdd vdd 0 loop_filter
vcontrol control 0 1
rcontrol control vctrl 100

* LOGIC PINS
cclk0 clk0 0 7.7f
cclk8 clk8 0 9.3f
cck13 ck13 0 3.4f
cck14 ck14 0 3.4f
cearly early 0 5.1f
cmon mon 0 5.1f

* TAP LOADS
"
    for {set k 0} {$k < 16} {incr k} {
        # Each latch compares tb k with its complement, tb k+8.
        set other tb[expr {($k + 8) % 16}]
        if {$k % 2} {
            set inputs "tb$k $other"
        } else {
            set inputs "$other tb$k"
        }
        foreach side {start stop} {
            set pins [string map [list start $side] [subst $outputs]]
            append text "x$side$k 0 $inputs $pins vdd 0 $load\n"
        }
    }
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
meas tran delay16 trig v(tb0) val=$half fall=5 targ v(xcore.tb16) val=$half fall=5
let ga = 1 / delay16 - 1 / period
if ga > 0
  let vshort = va
else
  let vlong = va
end
while abs(error16) > 1e-12 & count < 10
  alter vcontrol = $&vb
  tran 50p 30n
  meas tran delay16 trig v(tb0) val=$half fall=5 targ v(xcore.tb16) val=$half fall=5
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
proc lock_search::run {folder title half {load latch_load}} {
    set deck [file join $folder search.sp]
    set handle [open $deck w]
    puts $handle "$title
.include [bench::setting header]
.include [bench::setting netlist]
[lock_search::circuit $load]
.options klu bypass=1
.save v(early) v(tb0) v(xcore.tb16)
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

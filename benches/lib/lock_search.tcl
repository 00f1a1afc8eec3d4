namespace eval lock_search {
    namespace export *
}

# The delay line with its real loads and its control node driven from a
# source: clock buffer, core with the loop filter (clamp off, pump idle), the
# 32 sampling latches with their clocks low, the bias generator for vref, and
# the logic pins as capacitors (synthesised block, typical Liberty).
proc lock_search::circuit {} {
    set text "
* SUPPLY AND REFERENCE CLOCK
vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclock clock_source clk_ref 50
venable enable 0 {vdd}

* LINE
xbias enable ib_fe vref vdd 0 bias_gen
xfe ib_fe ib_fe 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb clk_ref enable clk_line vdd 0 clock_buffer
xcore clk_line enable vctrl vref vdd 0 early mon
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
"
    for {set k 0} {$k < 16} {incr k} {
        if {$k % 2} {
            set inputs "tb$k vref"
        } else {
            set inputs "vref tb$k"
        }
        append text "xstart$k 0 $inputs start_q$k start_qb$k vdd 0 sa_latch\n"
        append text "xstop$k 0 $inputs stop_q$k stop_qb$k vdd 0 sa_latch\n"
    }
    return $text
}

# Control lines that bisect the control voltage until the detector sits at
# its own balance point: early means the line is short, so the control must
# come down. A line that no longer carries the clock to tap 16 is too long,
# whatever the detector last held. Leaves the result in the vector vlock.
proc lock_search::bisection {low high steps half} {
    return "
let vlow = $low
let vhigh = $high
repeat $steps
  let vlock = (vlow + vhigh) / 2
  alter vcontrol = $&vlock
  tran 50p 48n
  meas tran early_share avg v(early) from=28n to=48n
  meas tran tap_swing pp v(xcore.ck16) from=28n to=48n
  if early_share > $half & tap_swing > $half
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
proc lock_search::run {folder title half} {
    set deck [file join $folder search.sp]
    set handle [open $deck w]
    puts $handle "$title
.include [bench::setting header]
.include [bench::setting netlist]
[lock_search::circuit]
.options klu bypass=1
.save v(early) v(xcore.ck16)
.control
[lock_search::bisection 0.5 1.7 14 $half]
echo control_v = \$&vlock
.endc
.end"
    close $handle
    if {![regexp -line {^control_v = (\S+)} [bench::ngspice $deck] -> control]} {
        error "the search printed no control voltage"
    }
    return $control
}

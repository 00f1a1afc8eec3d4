set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
set harness::tolerance 1e-9
source [file join $root scripts linearity_long.tcl]

proc wide_code {first last name} {
    set counts [linearity::read_histogram [case histogram_wide_code.txt]]
    return [dict get [long_density::figures $counts $first $last] $name]
}

# CODE WINDOW
# One LSB is a sixteenth of the period, so 10 ns at 4 ns is 40 codes at
# each end of 1024, and at 8 ns it is 20.
check "10 ns left out at each end of 1024 codes" {long_density::window 1024 4 10} {40 983}
check "10 ns at twice the period" {long_density::window 1024 8 10} {20 1003}
check "two codes left of ten" {long_density::window 10 4 1} {4 5}
check "nothing left out but the end codes" {long_density::window 1024 4 0} {1 1022}
check "a part of a code rounds to the nearest code" {long_density::window 1024 4 0.3} {1 1022}
fails "a window that leaves no code" {long_density::window 10 4 2} "*leaves none*"
fails "a garbled period" {long_density::window 1024 4n 10} "*not a positive time*"
fails "a period of zero" {long_density::skip_codes 0 10} "*not a positive time*"
fails "a negative time to leave out" {long_density::skip_codes 4 -1} "*not a time to leave out*"

# FIGURES OVER A WINDOW
# Codes 1 to 8 of the wide-code histogram give what linearity::figures
# gives. Over codes 2 to 7 (100 100 150 100 100 100, mean 650/6) DNL is
# 5/13 at code 4 and -1/13 elsewhere, rms sqrt(5)/13, and INL runs -1/13,
# -2/13, 3/13, 2/13, 1/13, 0, rms sqrt(19/6)/13. Codes 5 to 8 leave the
# wide code out.
check "whole histogram as linearity takes it" {wide_code 1 8 dnl_rms_pct} [expr {100 * sqrt(7) / 17}]
check "window DNL rms" {wide_code 2 7 dnl_rms_pct} [expr {100 * sqrt(5) / 13}]
check "window worst DNL" {wide_code 2 7 dnl_worst_pct} [expr {500 / 13.}]
check "window INL rms" {wide_code 2 7 inl_rms_pct} [expr {100 * sqrt(19 / 6.) / 13}]
check "window worst INL" {wide_code 2 7 inl_worst_pct} [expr {300 / 13.}]
check "window codes" {list [wide_code 2 7 first_code] [wide_code 2 7 last_code]} {2 7}
check "window past the wide code" {wide_code 5 8 dnl_rms_pct} 0.0
fails "window takes in code 0" {wide_code 0 8 dnl_rms_pct} "*do not lie within codes 1 to 8*"
fails "window takes in the top code" {wide_code 1 9 dnl_rms_pct} "*do not lie within codes 1 to 8*"
fails "window of one code" {wide_code 5 5 dnl_rms_pct} "*do not lie within*"

# HITS
set counts [linearity::read_histogram [case histogram_hits.txt]]
check "hits per code from the histogram" {dict get [long_density::hits [case histogram_hits.txt] $counts] per_code} 3
check "hits in all, with no result and overflows" {dict get [long_density::hits [case histogram_hits.txt] $counts] total} 12
fails "hits that do not add up" {
    long_density::hits [case histogram_hits_lost.txt] [linearity::read_histogram [case histogram_hits_lost.txt]]
} "*holds 11 hits, not 3 for each of 4 codes*"
fails "histogram without its hit counts" {
    long_density::hits [case histogram_perfect.txt] [linearity::read_histogram [case histogram_perfect.txt]]
} "*does not start with its hit counts*"

# WORST DRAW
# DNL 0.912 against 0.724 in both orders.
check "worst draw is the first" {
    lassign [long_density::worst_draw [case mismatch_first_worst]] folder dnl
    list [file tail $folder] $dnl
} {ss_sample_1 0.912}
check "worst draw is the last" {
    lassign [long_density::worst_draw [case mismatch_last_worst]] folder dnl
    list [file tail $folder] $dnl
} {ss_sample_2 0.912}
fails "no run folders" {long_density::worst_draw [case no_such_run]} "*no dll_mismatch run folders*"
fails "garbled DNL" {long_density::worst_draw [case mismatch_garbled]} "*'0.7l2' is not a number*"
fails "draw without its DNL" {long_density::worst_draw [case mismatch_no_dnl]} "*holds no dnl_rms_pct*"
fails "draw without its parameters" {long_density::worst_draw [case mismatch_no_params]} "*model.params is missing*"

# PARAMETERS
check "period from a parameter file" {long_density::param [case model_ideal.params] period} 4
check "path delay from a parameter file" {long_density::param [case model_ideal.params] start_delay} 0.7
fails "garbled parameter" {long_density::param [case model_garbled.params] clock_offset} "*'0.2O' is not a number*"
fails "row of values taken as one" {long_density::param [case model_ideal.params] edge_time} "*no single value*"
fails "missing parameter file" {long_density::param [case no_such.params] period} "*missing*"

# COMMAND
# Without run folders the command stops before any run, with a message.
set status [catch {exec tclsh [file join $root scripts linearity_long.tcl] [case no_such_run] 2>@1} output]
report [expr {$status && [string match "*no dll_mismatch run folders*" $output]}] \
    "long run stops without run folders" $output

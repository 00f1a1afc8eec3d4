set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
set harness::tolerance 1e-9
source [file join $root benches lib linearity.tcl]

proc figure {path name} {
    return [dict get [linearity::figures [linearity::read_histogram $path]] $name]
}

# READING
check "histogram read in code order" {linearity::read_histogram [case histogram_wide_code.txt]} \
    {60 100 100 100 150 100 100 100 100 30}
fails "missing histogram" {linearity::read_histogram [case no_such_histogram.txt]} "*missing*"
fails "garbled count" {linearity::read_histogram [case histogram_garbled.txt]} "*line 7*whole numbers*"
fails "code missing from the histogram" {linearity::read_histogram [case histogram_gap.txt]} "*code 4 where code 3*"
fails "histogram without hits between its ends" {figure [case histogram_empty.txt] dnl_rms_pct} "*no hits*"
fails "histogram too short to leave out its ends" {linearity::figures {10 20}} "*leaves none*"

# PERFECT CONVERTER
# The end codes (50 and 70 hits) are left out, so every kept code is exact.
check "perfect converter, DNL" {figure [case histogram_perfect.txt] dnl_rms_pct} 0.0
check "perfect converter, INL" {figure [case histogram_perfect.txt] inl_rms_pct} 0.0
check "codes kept" {dict get [linearity::figures [linearity::read_histogram [case histogram_perfect.txt]]] first_code} 1
check "last code kept" {dict get [linearity::figures [linearity::read_histogram [case histogram_perfect.txt]]] last_code} 8

# ONE WIDE CODE
# Codes 1 to 8 hold 100 hits but code 4 holds 150, so the mean is 106.25:
# DNL is 7/17 at code 4 and -1/17 elsewhere, rms sqrt(7)/17. INL runs
# -1/17, -2/17, -3/17, 4/17, 3/17, 2/17, 1/17, 0, rms sqrt(44/8)/17.
check "one wide code, DNL at each code" {linearity::dnl [linearity::read_histogram [case histogram_wide_code.txt]]} \
    [list [expr {-1/17.}] [expr {-1/17.}] [expr {-1/17.}] [expr {7/17.}] [expr {-1/17.}] [expr {-1/17.}] [expr {-1/17.}] [expr {-1/17.}]]
check "one wide code, DNL rms" {figure [case histogram_wide_code.txt] dnl_rms_pct} [expr {100 * sqrt(7) / 17}] 1e-9
check "one wide code, INL rms" {figure [case histogram_wide_code.txt] inl_rms_pct} [expr {100 * sqrt(44 / 8.) / 17}] 1e-9
check "one wide code, worst DNL" {figure [case histogram_wide_code.txt] dnl_worst_pct} [expr {700 / 17.}] 1e-9
check "one wide code, worst INL" {figure [case histogram_wide_code.txt] inl_worst_pct} [expr {400 / 17.}] 1e-9

# WORST IN BOTH ORDERS
# A wide code (130) and a narrower one (60) about a mean of 98.75: the
# narrow code's DNL of -31/79 is the worst whichever comes first, and the
# INL peaks at +30/79 or -30/79 between them.
check "worst DNL, wide code first" {figure [case histogram_wide_then_narrow.txt] dnl_worst_pct} [expr {-3100 / 79.}] 1e-9
check "worst DNL, narrow code first" {figure [case histogram_narrow_then_wide.txt] dnl_worst_pct} [expr {-3100 / 79.}] 1e-9
check "worst INL, wide code first" {figure [case histogram_wide_then_narrow.txt] inl_worst_pct} [expr {3000 / 79.}] 1e-9
check "worst INL, narrow code first" {figure [case histogram_narrow_then_wide.txt] inl_worst_pct} [expr {-3000 / 79.}] 1e-9
check "worst of values, larger magnitude last" {linearity::worst {0.1 -0.3}} -0.3
check "worst of values, larger magnitude first" {linearity::worst {-0.3 0.1}} -0.3

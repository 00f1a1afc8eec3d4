set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
set harness::tolerance 1e-18
source [file join $root benches lib bench.tcl]
source [file join $root benches lib jitter.tcl]

# COMBINATION
# 1 mV of noise over a slowest edge of 1 V/ns is 1 ps a stage, and sixteen
# stages give 4 ps. The falling edge's negative slew counts by its size.
check "stage error is noise over the slowest slew" {
    dict get [jitter::combine 1e-3 {2e9 -1e9 3e9} 16] stage_s
} 1e-12
check "tap 16 adds sixteen stages in quadrature" {
    dict get [jitter::combine 1e-3 {2e9 -1e9 3e9} 16] tap16_s
} 4e-12
check "slowest slew picked with the slow edge first" {
    dict get [jitter::combine 2e-3 {1e9 2e9} 16] slew_v_per_s
} 1e9 1e-3
check "slowest slew picked with the slow edge last" {
    dict get [jitter::combine 2e-3 {2e9 1e9} 16] slew_v_per_s
} 1e9 1e-3
fails "no slew" {jitter::combine 1e-3 {} 16} "no slew*"
fails "zero slew" {jitter::combine 1e-3 {1e9 0} 16} "*not a non-zero number*"
fails "garbled slew" {jitter::combine 1e-3 {1e9 abc} 16} "*not a non-zero number*"
fails "garbled noise" {jitter::combine nan {1e9} 16} "*not a positive number*"
fails "negative noise" {jitter::combine -1e-3 {1e9} 16} "*not a positive number*"

# READING THE LOGS
check "echoed value read" {
    lindex [jitter::read_values "x\noutput_noise_v = 0.0038\ny" output_noise_v] 0
} 0.0038 1e-12
check "echoed list read" {
    lindex [jitter::read_values "slew_v_per_s = 1e9 -2e9 3e9" slew_v_per_s] 1
} -2e9 1e-3
fails "missing line" {jitter::read_values "trip_v = 0.8" output_noise_v} "no line*"
fails "garbled value" {jitter::read_values "slew_v_per_s = 1e9 &rise5" slew_v_per_s} "*not a number*"
fails "empty value" {jitter::read_values "slew_v_per_s = " slew_v_per_s} "*no value*"
fails "garbled slew, not a number" {jitter::combine 1e-3 {1e9 nan} 16} "*not a non-zero number*"

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
set harness::tolerance 1e-15
source [file join $root benches lib apertures.tcl]

# SWEEP
# Delays from -2 to +2 ps in 1 ps steps: a latch that passes the first
# three reads has its aperture halfway between 0 and 1 ps.
set delays {-2e-12 -1e-12 0 1e-12 2e-12}
check "aperture after three passes" {apertures::from_sweep $delays {1 1 1 0 0}} 0.5e-12
check "aperture after one pass" {apertures::from_sweep $delays {1 0 0 0 0}} -1.5e-12
check "stray read counts once" {apertures::from_sweep $delays {1 1 0 1 0}} 0.5e-12
check "never passed" {apertures::from_sweep $delays {0 0 0 0 0}} below
check "always passed" {apertures::from_sweep $delays {1 1 1 1 1}} above
fails "decisions missing" {apertures::from_sweep $delays {1 1 0}} "*3 decisions for 5 delays*"
fails "garbled decision" {apertures::from_sweep $delays {1 1 x 0 0}} "*not a decision*"
fails "garbled delay" {apertures::from_sweep {0 1e-12 zz} {1 0 0}} "*not a delay*"
fails "falling delays" {apertures::from_sweep {2e-12 1e-12 0} {1 0 0}} "*do not rise*"
fails "uneven delays" {apertures::from_sweep {0 1e-12 3e-12} {1 0 0}} "*evenly spaced*"
fails "too short a sweep" {apertures::from_sweep {0 1e-12} {1 0}} "*at least three*"

# SPREAD
check "spread, rising order" {apertures::spread {1e-12 4e-12 2e-12} -20e-12 20e-12} {3e-12 1}
check "spread, falling order" {apertures::spread {4e-12 1e-12 2e-12} -20e-12 20e-12} {3e-12 1}
check "spread with a latch below the sweep" {apertures::spread {1e-12 below 2e-12} -20e-12 20e-12} {22e-12 0}
check "spread with a latch above the sweep" {apertures::spread {1e-12 above 2e-12} -20e-12 20e-12} {19e-12 0}
fails "no apertures" {apertures::spread {} -20e-12 20e-12} "*no apertures*"
fails "every latch outside" {apertures::spread {below above} -20e-12 20e-12} "*no aperture lies inside*"
fails "garbled aperture" {apertures::spread {1e-12 qq} -20e-12 20e-12} "*not an aperture*"

package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech template.tcl]

# ACCESS POINTS
test template-1.1 {horizontal bar with exact enclosure holds two points} -body {
    template::access_points 0.335 2.835 1.105 3.045
} -result {{0.480 2.940} {0.960 2.940}}

test template-1.2 {horizontal bar 0.005 too high holds fewer than two} -body {
    expr {[llength [template::access_points 0.335 2.840 1.105 3.050]] < 2}
} -result 1

test template-1.3 {vertical bar with exact enclosure holds two points} -body {
    template::access_points 0.855 1.535 1.065 2.245
} -result {{0.960 1.680} {0.960 2.100}}

test template-1.4 {vertical bar 0.01 too narrow holds none} -body {
    template::access_points 0.860 1.535 1.060 2.245
} -result {}

# SITES
test template-2.1 {width of two sites} -body {
    template::sites 0.96
} -result 2

test template-2.2 {width that is no multiple of the site} -body {
    template::sites 1.00
} -returnCodes error -result {cell width 1.00 um is not a whole number of 0.48 um sites}

test template-2.3 {width one grid step past two sites} -body {
    template::sites 0.965
} -returnCodes error -result {cell width 0.965 um is not a whole number of 0.48 um sites}

cleanupTests

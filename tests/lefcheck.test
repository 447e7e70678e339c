package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lefcheck.tcl]
set script [file join $root scripts lefcheck.tcl]

proc case {name} {
    return [file join $::root tests cases lef $name]
}

proc pin {file macro name} {
    return [dict get [lefcheck::read [case $file]] $macro pins $name]
}

# Exit code and output of the command-line check, stderr included.
proc check {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# READER
test lefcheck-1.1 {macro size, site and class} -body {
    set cell [dict get [lefcheck::read [case inv_grid.lef]] flsl_inv_1]
    list [dict get $cell size] [dict get $cell site] [dict get $cell class]
} -result {{2.4 3.78} CoreSite CORE}

test lefcheck-1.2 {pins in file order with direction, use and shape} -body {
    set pins [dict get [lefcheck::read [case inv_grid.lef]] flsl_inv_1 pins]
    lmap {name pin} $pins {
        list $name [dict get $pin direction] [dict get $pin use] [dict get $pin shape]
    }
} -result {{A INPUT SIGNAL {}} {A_N INPUT SIGNAL {}} {Y OUTPUT SIGNAL {}} {Y_N OUTPUT SIGNAL {}} {VDD INOUT POWER ABUTMENT} {VSS INOUT GROUND ABUTMENT}}

test lefcheck-1.3 {pin and obstruction rectangles} -body {
    set cell [dict get [lefcheck::read [case inv_grid.lef]] flsl_inv_1]
    list [dict get $cell pins A rects] [dict get $cell obs]
} -result {{{Metal1 0.375 0.695 0.585 1.405}} {{Metal1 0.3 2.2 0.56 3.1} {Metal1 0.9 0.4 1.16 1.2}}}

test lefcheck-1.4 {corners given in either order} -body {
    dict get [pin count.lef count_cases REVERSED] rects
} -result {{Metal1 1.815 0.695 2.025 1.405}}

test lefcheck-1.5 {rectangles of every PORT of a pin} -body {
    dict get [pin count.lef count_cases SPLIT] rects
} -result {{Metal1 0.855 0.695 1.065 0.985} {Metal1 0.855 1.535 1.065 1.825}}

test lefcheck-1.6 {kit cell library} -body {
    set macros [lefcheck::read [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]]
    set pins 0
    set rects 0
    dict for {name cell} $macros {
        incr pins [dict size [dict get $cell pins]]
        incr rects [llength [dict get $cell obs]]
        dict for {pinName pin} [dict get $cell pins] {
            incr rects [llength [dict get $pin rects]]
        }
    }
    set cell [dict get $macros sg13g2_a21o_1]
    list [dict size $macros] $pins $rects [dict get $cell size] [dict get $cell site] \
        [dict get $cell pins A2 rects] [dict get $cell pins VSS use]
} -result {84 451 2856 {3.36 3.78} CoreSite {{Metal1 2.76 0.405 3.11 0.965}} GROUND}

test lefcheck-1.7 {file with no macro} -body {
    lefcheck::read [case empty.lef]
} -result {}

# READER ERRORS
test lefcheck-2.1 {missing file} -body {
    lefcheck::read [case absent.lef]
} -returnCodes error -match glob -result "[case absent.lef]: cannot open *"

test lefcheck-2.2 {directory instead of a file} -body {
    lefcheck::read [file join $root tests cases lef]
} -returnCodes error -match glob -result "[file join $root tests cases lef]: cannot read *"

test lefcheck-2.3 {file ends inside a MACRO} -body {
    lefcheck::read [case truncated_macro.lef]
} -returnCodes error -result "[case truncated_macro.lef]:3: MACRO flsl_inv_1 has no END flsl_inv_1"

test lefcheck-2.4 {file ends inside a RECT} -body {
    lefcheck::read [case truncated_rect.lef]
} -returnCodes error -result "[case truncated_rect.lef]:12: RECT has no closing ';'"

test lefcheck-2.5 {RECT with three numbers} -body {
    lefcheck::read [case rect_three.lef]
} -returnCodes error -result "[case rect_three.lef]:12: RECT needs four numbers, found 3"

test lefcheck-2.6 {RECT with a word for a number} -body {
    lefcheck::read [case rect_word.lef]
} -returnCodes error -result "[case rect_word.lef]:12: RECT value '0.5x5' is not a number"

test lefcheck-2.7 {RECT before any LAYER} -body {
    lefcheck::read [case rect_no_layer.lef]
} -returnCodes error -result "[case rect_no_layer.lef]:11: RECT before any LAYER in PORT"

test lefcheck-2.8 {POLYGON refused} -body {
    lefcheck::read [case polygon.lef]
} -returnCodes error -result "[case polygon.lef]:12: POLYGON in PORT of PIN A on Metal1 is not supported, pin and obstruction shapes must be RECT"

test lefcheck-2.9 {PIN without its END} -body {
    lefcheck::read [case open_pin.lef]
} -returnCodes error -result "[case open_pin.lef]:7: PIN A has no END A"

test lefcheck-2.10 {END names another macro} -body {
    lefcheck::read [case end_mismatch.lef]
} -returnCodes error -result "[case end_mismatch.lef]:24: END flsl_inv_2 inside MACRO flsl_inv_1"

test lefcheck-2.11 {pin defined twice} -body {
    lefcheck::read [case duplicate_pin.lef]
} -returnCodes error -result "[case duplicate_pin.lef]:15: PIN A of MACRO flsl_inv_1 is defined twice"

test lefcheck-2.12 {unterminated string} -body {
    lefcheck::read [case quote.lef]
} -returnCodes error -result "[case quote.lef]:18: unterminated string"

test lefcheck-2.13 {header statement without its semicolon} -body {
    lefcheck::read [case missing_semicolon.lef]
} -returnCodes error -result "[case missing_semicolon.lef]:1: VERSION has no closing ';'"

test lefcheck-2.14 {MACRO without its END before the next MACRO} -body {
    lefcheck::read [case open_macro.lef]
} -returnCodes error -result "[case open_macro.lef]:3: MACRO flsl_inv_1 has no END flsl_inv_1"

test lefcheck-2.15 {POLYGON on Metal2 refused with its pin and layer} -body {
    lefcheck::read [case polygon_metal2.lef]
} -returnCodes error -result "[case polygon_metal2.lef]:12: POLYGON in PORT of PIN A on Metal2 is not supported, pin and obstruction shapes must be RECT"

# ACCESS POINTS
test lefcheck-3.1 {every signal pin of the grid cell holds exactly two points} -body {
    set macros [lefcheck::read [case inv_grid.lef]]
    set counts [lmap name {A A_N Y Y_N} {
        llength [lefcheck::points [dict get $macros flsl_inv_1 pins $name]]
    }]
    list $counts [lefcheck::pin_access $macros]
} -result {{2 2 2 2} {}}

test lefcheck-3.2 {pin 0.005 um off the grid in y keeps one point} -body {
    lefcheck::pin_access [lefcheck::read [case inv_offgrid_y.lef]]
} -result {{flsl_inv_1 pin Y_N: 1 access point, needs 2}}

test lefcheck-3.3 {pin 0.005 um off the grid in x keeps none} -body {
    lefcheck::pin_access [lefcheck::read [case inv_offgrid_x.lef]]
} -result {{flsl_inv_1 pin A: 0 access points, needs 2}}

test lefcheck-3.4 {pin on Metal2} -body {
    lefcheck::pin_access [lefcheck::read [case inv_metal2.lef]]
} -result {{flsl_inv_1 pin A: shape on Metal2, pins must be on Metal1} {flsl_inv_1 pin A: 0 access points, needs 2}}

test lefcheck-3.5 {power and ground pins with no access point} -body {
    set macros [lefcheck::read [case inv_thin_rails.lef]]
    set counts [lmap name {VDD VSS} {
        llength [lefcheck::points [dict get $macros flsl_inv_1 pins $name]]
    }]
    list $counts [lefcheck::pin_access $macros]
} -result {{0 0} {}}

test lefcheck-3.6 {overlapping rectangles on one point count it once} -body {
    lefcheck::points [pin count.lef count_cases SHARED]
} -result {{0.480 0.840}}

test lefcheck-3.7 {points of separate rectangles add up} -body {
    lsort [lefcheck::points [pin count.lef count_cases SPLIT]]
} -result {{0.960 0.840} {0.960 1.680}}

test lefcheck-3.8 {a point needs one rectangle to enclose the via} -body {
    lefcheck::points [pin count.lef count_cases HALVES]
} -result {}

test lefcheck-3.9 {problems of the counting cell} -body {
    lefcheck::pin_access [lefcheck::read [case count.lef]]
} -result {{count_cases pin SHARED: 1 access point, needs 2} {count_cases pin HALVES: 0 access points, needs 2} {count_cases pin BARE: 1 access point, needs 2}}

test lefcheck-3.10 {macro entry without pins} -body {
    lefcheck::pin_access {flsl_inv_1 {size {2.4 3.78} site CoreSite class CORE obs {}}}
} -returnCodes error -match glob -result {key "pins" not known*}

test lefcheck-3.11 {pin shapes beside Metal1 on Metal2 and Metal3} -body {
    lefcheck::pin_access [lefcheck::read [case inv_pin_layers.lef]]
} -result {{flsl_inv_1 pin Y: shape on Metal2, pins must be on Metal1} {flsl_inv_1 pin VDD: shape on Metal3, pins must be on Metal1}}

# COMMAND LINE
test lefcheck-4.1 {clean file} -body {
    check [case inv_grid.lef]
} -result {0 {lefcheck: 1 macros, 6 pins, all reachable}}

test lefcheck-4.2 {two clean files} -body {
    check [case inv_grid.lef] [case inv_thin_rails.lef]
} -result {0 {lefcheck: 2 macros, 12 pins, all reachable}}

test lefcheck-4.3 {clean file then failing file} -body {
    check [case inv_grid.lef] [case inv_offgrid_y.lef]
} -result [list 1 "[case inv_offgrid_y.lef]: flsl_inv_1 pin Y_N: 1 access point, needs 2"]

test lefcheck-4.4 {failing file then clean file} -body {
    check [case inv_offgrid_y.lef] [case inv_grid.lef]
} -result [list 1 "[case inv_offgrid_y.lef]: flsl_inv_1 pin Y_N: 1 access point, needs 2"]

test lefcheck-4.5 {unreadable file among clean ones} -body {
    check [case inv_grid.lef] [case rect_three.lef]
} -result [list 1 "[case rect_three.lef]:12: RECT needs four numbers, found 3"]

test lefcheck-4.6 {missing file} -body {
    check [case absent.lef]
} -match glob -result [list 1 "[case absent.lef]: cannot open *"]

test lefcheck-4.7 {file with no macro} -body {
    check [case empty.lef]
} -result [list 1 "[case empty.lef]: no MACRO found"]

test lefcheck-4.8 {no file given} -body {
    check
} -result {1 {usage: tclsh lefcheck.tcl FILE ...}}

test lefcheck-4.9 {pin on Metal2} -body {
    check [case inv_metal2.lef]
} -result [list 1 [join [list \
    "[case inv_metal2.lef]: flsl_inv_1 pin A: shape on Metal2, pins must be on Metal1" \
    "[case inv_metal2.lef]: flsl_inv_1 pin A: 0 access points, needs 2"] \n]]

test lefcheck-4.10 {Metal2 shape beside a reachable Metal1 pin} -body {
    check [case inv_pin_layers.lef]
} -result [list 1 [join [list \
    "[case inv_pin_layers.lef]: flsl_inv_1 pin Y: shape on Metal2, pins must be on Metal1" \
    "[case inv_pin_layers.lef]: flsl_inv_1 pin VDD: shape on Metal3, pins must be on Metal1"] \n]]

test lefcheck-4.11 {POLYGON pin on Metal2} -body {
    check [case polygon_metal2.lef]
} -result [list 1 "[case polygon_metal2.lef]:12: POLYGON in PORT of PIN A on Metal2 is not supported, pin and obstruction shapes must be RECT"]

# DOUBLE-HEIGHT MACROS
# lefcheck reads the size and site and puts no limit on them or on the
# rails, so a double-height macro is held to the same pin layer and access
# point checks as a single-height one.
test lefcheck-5.1 {double-height size, site and rails} -body {
    set cell [dict get [lefcheck::read [case double_grid.lef]] double_cases]
    list [dict get $cell size] [dict get $cell site] [dict get $cell pins VDD rects] [dict get $cell pins VSS rects]
} -result {{2.880 7.560} FLSLDoubleSite {{Metal1 0.0 3.56 2.88 4.0}} {{Metal1 0.0 -0.22 2.88 0.22} {Metal1 0.0 7.34 2.88 7.78}}}

test lefcheck-5.2 {signal pins in both rows hold exactly two points each} -body {
    set macros [lefcheck::read [case double_grid.lef]]
    set points [lmap name {A Y_N A_N Y} {
        lefcheck::points [dict get $macros double_cases pins $name]
    }]
    list $points [lefcheck::pin_access $macros]
} -result {{{{0.480 2.940} {0.960 2.940}} {{1.440 2.100} {1.920 2.100}} {{0.480 4.620} {0.960 4.620}} {{1.440 5.040} {1.920 5.040}}} {}}

test lefcheck-5.3 {double-height macro passes the command-line check} -body {
    check [case double_grid.lef]
} -result {0 {lefcheck: 1 macros, 6 pins, all reachable}}

test lefcheck-5.4 {upper-row pin 0.005 um short of its second point} -body {
    check [case double_one_point.lef]
} -result [list 1 "[case double_one_point.lef]: double_cases pin A_N: 1 access point, needs 2"]

test lefcheck-5.5 {upper-row pin 0.005 um above its grid line} -body {
    check [case double_offgrid_y.lef]
} -result [list 1 "[case double_offgrid_y.lef]: double_cases pin A_N: 0 access points, needs 2"]

test lefcheck-5.6 {upper-row pin on Metal2} -body {
    check [case double_metal2.lef]
} -result [list 1 [join [list \
    "[case double_metal2.lef]: double_cases pin A_N: shape on Metal2, pins must be on Metal1" \
    "[case double_metal2.lef]: double_cases pin A_N: 0 access points, needs 2"] \n]]

cleanupTests

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
# The generator tests hold their expected values at the start sizes.
set ::env(FLSL_SIZING) [file join $root tests cases start_sizes.tcl]
source [file join $root layout flsl.tcl]
source [file join $root scripts lefcheck.tcl]

namespace eval lef_test {
    variable cells {flsl_inv_1 flsl_nand2_1 flsl_nor2_1}

    proc case {name} {
        return [file join $::root tests cases layout $name]
    }

    proc macro {cell} {
        set macros [lefcheck::read [file join $::root lef $cell.lef]]
        if {[dict keys $macros] ne [list $cell]} {
            error "lef/$cell.lef holds [list [dict keys $macros]], not $cell"
        }
        return [dict get $macros $cell]
    }

    proc text {path} {
        set channel [open $path r]
        try {
            return [read $channel]
        } finally {
            close $channel
        }
    }

    # Class, symmetry and size of one SITE block. Every statement in the block
    # must be one of the three and end with a semicolon.
    proc site {path name} {
        set result [dict create]
        set state before
        set number 0
        foreach line [split [text $path] \n] {
            incr number
            set words [regexp -all -inline {\S+} [regsub {#.*$} $line {}]]
            if {$state eq "before"} {
                if {$words eq [list SITE $name]} {set state inside}
                continue
            }
            if {$words eq [list END $name]} {
                set state closed
                break
            }
            if {[llength $words] == 0} continue
            if {[lindex $words 0] eq "END"} {
                error "$path:$number: SITE $name has no END $name"
            }
            if {[lindex $words end] ne ";"} {
                error "$path:$number: [lindex $words 0] in SITE $name has no closing ';'"
            }
            set values [lrange $words 1 end-1]
            switch -- [lindex $words 0] {
                CLASS - SYMMETRY {
                    dict set result [string tolower [lindex $words 0]] $values
                }
                SIZE {
                    lassign $values width by height
                    if {[llength $values] != 3 || $by ne "BY" ||
                        ![string is double -strict $width] || ![string is double -strict $height]} {
                        error "$path:$number: SIZE must read SIZE width BY height"
                    }
                    dict set result size [list $width $height]
                }
                default {
                    error "$path:$number: unexpected [lindex $words 0] in SITE $name"
                }
            }
        }
        switch -- $state {
            before {error "$path: no SITE $name"}
            inside {error "$path: SITE $name has no END $name"}
        }
        if {![dict exists $result size]} {error "$path: SITE $name has no SIZE"}
        return $result
    }

    # Exit status and output of the LEF clean-up script, stderr included.
    proc clean {args} {
        set script [file join $::root scripts lefclean.tcl]
        set status 0
        if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                return -options $options $output
            }
            set status [lindex $code 2]
            regsub {\nchild process exited abnormally$} $output {} output
        }
        return [list $status $output]
    }

    # Macro LEF files under a directory, the site file left out. Finding none
    # is an error, so that a moved or renamed directory cannot pass.
    proc committed {directory} {
        set files [lsort [glob -nocomplain -directory $directory flsl_*_\[0-9\].lef]]
        if {![llength $files]} {
            error "no macro LEF under $directory"
        }
        return $files
    }

    # Exit status and output of the pin-access check, stderr included.
    proc lefcheck {args} {
        set script [file join $::root scripts lefcheck.tcl]
        set status 0
        if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                return -options $options $output
            }
            set status [lindex $code 2]
            regsub {\nchild process exited abnormally$} $output {} output
        }
        return [list $status $output]
    }

    # Rectangles of a macro by owner and layer: {PIN name layer} or {OBS layer}.
    proc rects {cell} {
        set result {}
        dict for {name pin} [dict get $cell pins] {
            foreach rect [dict get $pin rects] {
                lappend result [list PIN $name {*}$rect]
            }
        }
        foreach rect [dict get $cell obs] {
            lappend result [list OBS {} {*}$rect]
        }
        return $result
    }
}

# CELL LEF FILES
test lef-1.1 {pin access of the committed cell LEFs} -body {
    set problems {}
    foreach cell $lef_test::cells {
        lappend problems {*}[lefcheck::pin_access [dict create $cell [lef_test::macro $cell]]]
    }
    set problems
} -result {}

# The committed LEF against the generator at the committed sizes.
test lef-1.2 {macro size is the generator width by the row height} -setup {
    set saved $::env(FLSL_SIZING)
    unset ::env(FLSL_SIZING)
} -body {
    lmap cell $lef_test::cells {
        set width [source [file join $root layout $cell.tcl]]
        lassign [dict get [lef_test::macro $cell] size] x y
        list $cell [expr {abs($x - $width) < 1e-6 && abs($y - $template::row_height) < 1e-6}] [format %.3f $x]
    }
} -cleanup {
    set ::env(FLSL_SIZING) $saved
    uplevel #0 [list source $saved]
} -result {{flsl_inv_1 1 10.560} {flsl_nand2_1 1 13.920} {flsl_nor2_1 1 14.400}}

test lef-1.3 {site and class} -body {
    lmap cell $lef_test::cells {
        set macro [lef_test::macro $cell]
        list [dict get $macro site] [dict get $macro class]
    }
} -result {{CoreSite CORE} {CoreSite CORE} {CoreSite CORE}}

test lef-1.4 {supply pins} -body {
    lmap cell $lef_test::cells {
        set pins [dict get [lef_test::macro $cell] pins]
        list [dict get $pins VDD use] [dict get $pins VSS use]
    }
} -result {{POWER GROUND} {POWER GROUND} {POWER GROUND}}

test lef-1.5 {pins are exactly the ports of the circuit} -body {
    set differ {}
    foreach cell $lef_test::cells {
        set ports [circuit::ports [circuit::read [file join $root cells $cell.tcl]]]
        set pins [dict keys [dict get [lef_test::macro $cell] pins]]
        if {[lsort $pins] ne [lsort $ports]} {lappend differ $cell $pins $ports}
    }
    set differ
} -result {}

test lef-1.6 {no GatPoly in the committed LEF files} -body {
    set files [lsort [glob -nocomplain [file join $root lef *.lef]]]
    if {[llength $files] == 0} {error "no LEF files under lef/"}
    set found {}
    foreach path $files {
        if {[regexp -nocase {gatpoly} [lef_test::text $path]]} {lappend found [file tail $path]}
    }
    set found
} -result {}

test lef-1.7 {every pin and obstruction rectangle is on Metal1} -body {
    set other {}
    foreach cell $lef_test::cells {
        foreach rect [lef_test::rects [lef_test::macro $cell]] {
            if {[lindex $rect 2] ne "Metal1"} {lappend other "$cell $rect"}
        }
    }
    set other
} -result {}

test lef-1.8 {lefcheck passes every committed macro LEF} -body {
    set files [lef_test::committed [file join $root lef]]
    lassign [lef_test::lefcheck {*}$files] status output
    set pattern "lefcheck: [llength $files] macros, * pins, all reachable"
    expr {$status == 0 && [string match $pattern $output] ? "clean" : [list $status $output]}
} -result clean

test lef-1.9 {every signal pin of every committed macro LEF holds two access points} -body {
    set short {}
    set checked 0
    foreach path [lef_test::committed [file join $root lef]] {
        dict for {macro cell} [lefcheck::read $path] {
            dict for {name pin} [dict get $cell pins] {
                if {[dict get $pin use] in {POWER GROUND}} continue
                incr checked
                set count [llength [lefcheck::points $pin]]
                if {$count < 2} {lappend short "$macro $name $count"}
            }
        }
    }
    list $short [expr {$checked > 0}]
} -result {{} 1}

test lef-1.10 {the committed macro LEFs include every cell of the suite} -body {
    set tails [lmap path [lef_test::committed [file join $root lef]] {file tail $path}]
    set missing {}
    foreach cell $lef_test::cells {
        if {"$cell.lef" ni $tails} {lappend missing $cell}
    }
    list $missing [expr {"flsl_sites.lef" in $tails}]
} -result {{} 0}

test lef-1.11 {directory without a macro LEF} -setup {
    set directory [file join [temporaryDirectory] no_macro_lef]
    file mkdir $directory
    close [open [file join $directory flsl_sites.lef] w]
} -body {
    lef_test::committed $directory
} -cleanup {
    file delete -force $directory
} -returnCodes error -result "no macro LEF under [file join [temporaryDirectory] no_macro_lef]"

# SITE LEF
test lef-2.1 {double-height site} -body {
    lef_test::site [file join $root lef flsl_sites.lef] FLSLDoubleSite
} -result {class CORE symmetry Y size {0.48 7.56}}

test lef-2.2 {double-height site follows the row template} -body {
    lassign [dict get [lef_test::site [file join $root lef flsl_sites.lef] $template::double_site] size] width height
    list [expr {abs($width - $template::site_width) < 1e-9}] \
        [expr {abs($height - $template::double_height) < 1e-9}] \
        [expr {abs($template::double_height - 2 * $template::row_height) < 1e-9}]
} -result {1 1 1}

test lef-2.3 {file without the site} -body {
    lef_test::site [lef_test::case site_missing.lef] FLSLDoubleSite
} -returnCodes error -result "[lef_test::case site_missing.lef]: no SITE FLSLDoubleSite"

test lef-2.4 {site closed by the END of the library} -body {
    lef_test::site [lef_test::case site_open.lef] FLSLDoubleSite
} -returnCodes error -result "[lef_test::case site_open.lef]:7: SITE FLSLDoubleSite has no END FLSLDoubleSite"

test lef-2.5 {file that ends inside the site} -body {
    lef_test::site [lef_test::case site_truncated.lef] FLSLDoubleSite
} -returnCodes error -result "[lef_test::case site_truncated.lef]: SITE FLSLDoubleSite has no END FLSLDoubleSite"

test lef-2.6 {size without BY} -body {
    lef_test::site [lef_test::case site_garbled.lef] FLSLDoubleSite
} -returnCodes error -result "[lef_test::case site_garbled.lef]:5: SIZE must read SIZE width BY height"

test lef-2.7 {size without its semicolon} -body {
    lef_test::site [lef_test::case site_no_semicolon.lef] FLSLDoubleSite
} -returnCodes error -result "[lef_test::case site_no_semicolon.lef]:5: SIZE in SITE FLSLDoubleSite has no closing ';'"

test lef-2.8 {site without a size} -body {
    lef_test::site [lef_test::case site_no_size.lef] FLSLDoubleSite
} -returnCodes error -result "[lef_test::case site_no_size.lef]: SITE FLSLDoubleSite has no SIZE"

test lef-2.9 {missing file} -body {
    lef_test::site [lef_test::case absent.lef] FLSLDoubleSite
} -returnCodes error -match glob -result {couldn't open *absent.lef*}

# LEF CLEAN-UP
test lef-3.1 {GatPoly is dropped and every Metal1 rectangle kept} -setup {
    set out [file join [temporaryDirectory] gatpoly_clean.lef]
} -body {
    set run [lef_test::clean [lef_test::case gatpoly.lef] $out]
    set before [lef_test::rects [dict get [lefcheck::read [lef_test::case gatpoly.lef]] flsl_inv_1]]
    set after [lef_test::rects [dict get [lefcheck::read $out] flsl_inv_1]]
    set metal [lsearch -all -inline -index 2 -exact $before Metal1]
    list $run [llength $before] [expr {$after eq $metal}] [llength $after] \
        [regexp -nocase gatpoly [lef_test::text $out]]
} -cleanup {
    file delete $out
} -result {{0 {}} 12 1 7 0}

test lef-3.2 {pins and their order are kept} -setup {
    set out [file join [temporaryDirectory] gatpoly_clean.lef]
} -body {
    lef_test::clean [lef_test::case gatpoly.lef] $out
    dict keys [dict get [lefcheck::read $out] flsl_inv_1 pins]
} -cleanup {
    file delete $out
} -result {A Y VSS}

test lef-3.3 {file without a macro} -setup {
    set out [file join [temporaryDirectory] no_macro_clean.lef]
} -body {
    list {*}[lef_test::clean [lef_test::case no_macro.lef] $out] [file exists $out]
} -result [list 1 "[lef_test::case no_macro.lef]: no MACRO" 0]

test lef-3.4 {missing input file} -setup {
    set out [file join [temporaryDirectory] absent_clean.lef]
} -body {
    lassign [lef_test::clean [lef_test::case absent.lef] $out] status output
    list [expr {$status != 0}] [string match "*couldn't open*absent.lef*" $output] [file exists $out]
} -result {1 1 0}

test lef-3.6 {a GatPoly polygon is dropped with its layer} -setup {
    set out [file join [temporaryDirectory] polygon_clean.lef]
} -body {
    lef_test::clean [lef_test::case gatpoly_polygon.lef] $out
    set text [lef_test::text $out]
    list [regexp -nocase gatpoly $text] [regexp POLYGON $text] [regexp {RECT 0.335 2.835 1.105 3.045} $text]
} -cleanup {
    file delete $out
} -result {0 0 1}

test lef-3.5 {one argument} -body {
    lef_test::clean [lef_test::case gatpoly.lef]
} -result {2 {usage: tclsh scripts/lefclean.tcl IN.lef OUT.lef}}

unset ::env(FLSL_SIZING)
cleanupTests

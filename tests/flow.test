package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow pnr.tcl]

proc case {name} {
    return [file join $::root tests cases flow $name]
}

# Exit code and output of def2gds.py, stderr included.
proc stream {def gds} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set out [file join [temporaryDirectory] [file rootname [file tail $def]].gds]
    set command [list $python [file join $::root flow def2gds.py] --def $def --top tiny \
        --lef [file join $kit lef sg13g2_tech.lef] [file join $kit lef sg13g2_stdcell.lef] \
        --gds {*}$gds --map [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.map] --out $out]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output $out]
}

proc kit_gds {} {
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
}

# NETLIST MASTERS
test flow-1.1 {own masters in order of first use, kit cells left out} -body {
    ::pnr::own_masters [case masters.v]
} -result {flsl_nor2_1 flsl_inv_1}

test flow-1.2 {the same masters met in the other order} -body {
    ::pnr::own_masters [case masters_reversed.v]
} -result {flsl_inv_1 flsl_nor2_1}

test flow-1.3 {a netlist of kit cells alone fails} -body {
    ::pnr::own_masters [case kit_only.v]
} -returnCodes error -match glob -result {*has no instance of an flsl_ cell}

test flow-1.4 {a missing netlist fails} -body {
    ::pnr::own_masters [case nothing.v]
} -returnCodes error -match glob -result {couldn't open*}

test flow-1.5 {the test block uses every cell of the library} -body {
    set handle [open [file join $::root Makefile]]
    set text [read $handle]
    close $handle
    regexp -line {^CELLS\s*:=\s*(.*)$} $text -> cells
    expr {[lsort [::pnr::own_masters [file join $::root blocks celltest celltest.v]]] eq [lsort $cells]}
} -result 1

# VIEWS
test flow-2.1 {views found in the folder} -body {
    lmap file [::pnr::views {masters kit_only} [case ""] v] {file tail $file}
} -result {masters.v kit_only.v}

test flow-2.2 {a missing view fails and names its master} -body {
    ::pnr::views {masters nothing} [case ""] v
} -returnCodes error -match glob -result {no v view of nothing:*}

# CORE SIZE
test flow-3.1 {core in whole sites and rows, holding the cells at the utilization} -body {
    lassign [::pnr::core_size 100.0 0.5 0.48 3.78] width height
    list [format %.2f $width] [format %.2f $height] [expr {$width * $height >= 200.0}]
} -result {13.44 15.12 1}

test flow-3.2 {utilization of exactly one is accepted} -body {
    lassign [::pnr::core_size 14.2884 1.0 0.48 3.78] width height
    list [format %.2f $width] [format %.2f $height]
} -result {3.84 3.78}

test flow-3.3 {utilization just past one fails} -body {
    ::pnr::core_size 100.0 1.01 0.48 3.78
} -returnCodes error -match glob -result {cannot size a core*}

test flow-3.4 {zero utilization fails} -body {
    ::pnr::core_size 100.0 0 0.48 3.78
} -returnCodes error -match glob -result {cannot size a core*}

test flow-3.5 {no cell area fails} -body {
    ::pnr::core_size 0.0 0.5 0.48 3.78
} -returnCodes error -match glob -result {cannot size a core*}

test flow-3.6 {a garbled utilization fails} -body {
    ::pnr::core_size 100.0 half 0.48 3.78
} -returnCodes error -match glob -result {*}

# GRID
test flow-4.1 {a whole number of pitches is kept} -body {
    format %.2f [::pnr::on_grid 4.80 0.48]
} -result 4.80

test flow-4.2 {just past a pitch goes to the next} -body {
    format %.2f [::pnr::on_grid 4.81 0.48]
} -result 5.28

test flow-4.3 {a margin on whole rows} -body {
    format %.2f [::pnr::on_grid 5.0 3.78]
} -result 7.56

# STREAM OUT
test flow-5.1 {DEF streamed with the kit GDS, port named on drawn Metal2} -body {
    lassign [stream [case tiny.def] [list [kit_gds]]] status output out
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set shapes [exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell("tiny")
metal = layout.find_layer(10, 0)
print(sorted(str(shape.text_string if shape.is_text() else shape.box) for shape in top.shapes(metal).each()))
print(sorted(child.name for child in layout.each_cell() if child.name != "tiny"))
} $out]
    list $status $shapes
} -cleanup {
    file delete $out
} -result {0 {['(1100,7360;1300,7560)', 'a']
['sg13g2_inv_1']}}

test flow-5.2 {a cell with no GDS fails} -body {
    lrange [stream [case tiny.def] [list [file join $::root build gds flsl_inv_1.gds]]] 0 1
} -result {1 {no GDS for sg13g2_inv_1}}

test flow-5.3 {a garbled DEF fails} -body {
    lindex [stream [case garbled.def] [list [kit_gds]]] 0
} -result 1

test flow-5.4 {a truncated DEF fails} -body {
    lindex [stream [case truncated.def] [list [kit_gds]]] 0
} -result 1

test flow-5.5 {a missing input fails and is named} -body {
    lrange [stream [case nothing.def] [list [kit_gds]]] 0 1
} -match glob -result {1 {missing input: *nothing.def}}

cleanupTests

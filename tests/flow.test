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

# FIXED PLACEMENTS
test flow-6.1 {placements on whole sites and rows are kept} -body {
    ::pnr::fixed_placements {{x_aoi1 15.84 22.68 MY} {y_oai1 0 0 R180}} 0.48 3.78
} -result {{x_aoi1 15.84 22.68 MY} {y_oai1 0 0 R180}}

test flow-6.2 {no placement at all} -body {
    ::pnr::fixed_placements {} 0.48 3.78
} -result {}

test flow-6.3 {x just past a whole site fails} -body {
    ::pnr::fixed_placements {{x_aoi1 15.845 22.68 MY}} 0.48 3.78
} -returnCodes error -result {x_aoi1: 15.845 um is not a whole number of 0.48 um}

test flow-6.4 {y just past a whole row fails} -body {
    ::pnr::fixed_placements {{x_aoi1 15.84 22.685 MY}} 0.48 3.78
} -returnCodes error -result {x_aoi1: 22.685 um is not a whole number of 3.78 um}

test flow-6.5 {x one site below zero fails} -body {
    ::pnr::fixed_placements {{x_aoi1 -0.48 22.68 MY}} 0.48 3.78
} -returnCodes error -result {x_aoi1: -0.48 is not a length in um}

test flow-6.6 {a rotated orientation fails} -body {
    ::pnr::fixed_placements {{x_aoi1 15.84 22.68 R90}} 0.48 3.78
} -returnCodes error -result {x_aoi1: orientation R90 is not R0, MX, MY or R180}

test flow-6.7 {a placement without orientation fails} -body {
    ::pnr::fixed_placements {{x_aoi1 15.84 22.68}} 0.48 3.78
} -returnCodes error -result {fixed placement {x_aoi1 15.84 22.68} is not {instance x y orientation}}

test flow-6.8 {a garbled coordinate fails} -body {
    ::pnr::fixed_placements {{x_aoi1 15,84 22.68 MY}} 0.48 3.78
} -returnCodes error -result {x_aoi1: 15,84 is not a length in um}

test flow-6.9 {one instance placed twice fails} -body {
    ::pnr::fixed_placements {{x_aoi1 15.84 22.68 MY} {x_aoi1 30.72 37.80 MY}} 0.48 3.78
} -returnCodes error -result {x_aoi1 has two fixed placements}

test flow-6.10 {orientations of an R0 row} -body {
    ::pnr::row_orientations R0
} -result {R0 MY}

test flow-6.11 {orientations of an MX row} -body {
    ::pnr::row_orientations MX
} -result {MX R180}

test flow-6.12 {a row in any other orientation fails} -body {
    ::pnr::row_orientations MY
} -returnCodes error -result {row orientation MY is not R0 or MX}

# CROSSINGS
test flow-7.1 {crossing offsets are kept} -body {
    ::pnr::crossing_offsets {{x_aoi1 1.965} {y_oai1 0}}
} -result {{x_aoi1 1.965} {y_oai1 0}}

test flow-7.2 {an offset just below zero fails} -body {
    ::pnr::crossing_offsets {{x_aoi1 -0.005}}
} -returnCodes error -result {crossing offset {x_aoi1 -0.005} is not {instance offset}}

test flow-7.3 {an entry without offset fails} -body {
    ::pnr::crossing_offsets {x_aoi1 1.965}
} -returnCodes error -result {crossing offset {x_aoi1} is not {instance offset}}

test flow-7.4 {a garbled offset fails} -body {
    ::pnr::crossing_offsets {{x_aoi1 1.96.5}}
} -returnCodes error -result {crossing offset {x_aoi1 1.96.5} is not {instance offset}}

test flow-7.5 {R0 and MX count the offset from the left edge} -body {
    lmap orientation {R0 MX} {format %.3f [::pnr::crossing_x 15.84 6.72 $orientation 2.355]}
} -result {18.195 18.195}

test flow-7.6 {MY and R180 count the offset from the right edge} -body {
    lmap orientation {MY R180} {format %.3f [::pnr::crossing_x 15.84 6.72 $orientation 2.355]}
} -result {20.205 20.205}

test flow-7.7 {offsets on both cell edges are accepted} -body {
    list [format %.3f [::pnr::crossing_x 15.84 6.72 MY 0]] [format %.3f [::pnr::crossing_x 15.84 6.72 MY 6.72]]
} -result {22.560 15.840}

test flow-7.8 {an offset just past the cell width fails} -body {
    ::pnr::crossing_x 15.84 6.72 R0 6.725
} -returnCodes error -result {offset 6.725 is not inside a cell 6.72 um wide}

test flow-7.9 {an offset just below zero fails} -body {
    ::pnr::crossing_x 15.84 6.72 R0 -0.005
} -returnCodes error -result {offset -0.005 is not inside a cell 6.72 um wide}

test flow-7.10 {a rotated cell fails} -body {
    ::pnr::crossing_x 15.84 6.72 R90 2.355
} -returnCodes error -result {orientation R90 is not R0, MX, MY or R180}

test flow-7.11 {a garbled offset fails} -body {
    ::pnr::crossing_x 15.84 6.72 R0 two
} -returnCodes error -result {offset two is not inside a cell 6.72 um wide}

set straps {{VDD 19.68 0 20.88 64.26} {VSS 29.68 0 30.88 64.26}}

test flow-7.12 {straps cover their edges} -body {
    list [::pnr::covering 19.68 26.46 $::straps] [::pnr::covering 20.88 26.46 $::straps] \
        [::pnr::covering 30.88 64.26 $::straps]
} -result {VDD VDD VSS}

test flow-7.13 {just past the left edge of a strap} -body {
    ::pnr::covering 19.675 26.46 $::straps
} -result {}

test flow-7.14 {just past the right edge of a strap} -body {
    ::pnr::covering 20.885 26.46 $::straps
} -result {}

test flow-7.15 {just past the upper and lower ends of a strap} -body {
    list [::pnr::covering 20.0 64.265 $::straps] [::pnr::covering 20.0 -0.005 $::straps]
} -result {{} {}}

test flow-7.16 {overlapping straps are both named, in either order} -body {
    list [::pnr::covering 20.0 1.0 {{VDD 19.0 0 21.0 5.0} {VSS 19.5 0 20.5 5.0}}] \
        [::pnr::covering 20.0 1.0 {{VSS 19.5 0 20.5 5.0} {VDD 19.0 0 21.0 5.0}}]
} -result {{VDD VSS} {VSS VDD}}

test flow-7.17 {a strap without its upper end fails} -body {
    ::pnr::covering 20.0 1.0 {{VDD 19.68 0 20.88}}
} -returnCodes error -result {strap {VDD 19.68 0 20.88} is not {net x_min y_min x_max y_max}}

test flow-7.18 {a garbled strap fails} -body {
    ::pnr::covering 20.0 1.0 {{VDD 19.68 0 20,88 64.26}}
} -returnCodes error -result {strap {VDD 19.68 0 20,88 64.26} is not {net x_min y_min x_max y_max}}

cleanupTests

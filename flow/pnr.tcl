namespace eval pnr {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Own masters of a structural netlist, in order of first use
    proc own_masters {netlist} {
        set handle [open $netlist]
        set text [read $handle]
        close $handle
        set masters {}
        foreach {- master} [regexp -all -inline -line {^\s*(flsl_\w+)\s+\\?\S+\s*\(} $text] {
            if {$master ni $masters} {
                lappend masters $master
            }
        }
        if {$masters eq {}} {
            error "$netlist has no instance of an flsl_ cell"
        }
        return $masters
    }

    # Views of each own master, failing on the first one missing
    proc views {masters folder extension} {
        set files {}
        foreach master $masters {
            set file [file join $folder $master.$extension]
            if {![file isfile $file]} {
                error "no $extension view of $master: $file is missing (run make layout)"
            }
            lappend files $file
        }
        return $files
    }

    # Core size from cell area, in whole sites and rows
    proc core_size {cell_area utilization site_width row_height} {
        if {$cell_area <= 0 || $utilization <= 0 || $utilization > 1} {
            error "cannot size a core for $cell_area um2 at utilization $utilization"
        }
        set side [expr {sqrt($cell_area / $utilization)}]
        set rows [expr {max(1, int(ceil($side / $row_height)))}]
        set sites [expr {int(ceil($cell_area / $utilization / ($rows * $row_height) / $site_width))}]
        return [list [expr {$sites * $site_width}] [expr {$rows * $row_height}]]
    }

    # Round a length up to a whole number of pitches
    proc on_grid {length pitch} {
        return [expr {int(ceil($length / $pitch - 1e-9)) * $pitch}]
    }

    # Fixed placements {instance x y orientation}, lower left corner on whole sites and rows
    proc fixed_placements {placements site_width row_height} {
        set instances {}
        foreach placement $placements {
            if {[llength $placement] != 4} {
                error "fixed placement {$placement} is not {instance x y orientation}"
            }
            lassign $placement instance x y orientation
            if {$instance in $instances} {
                error "$instance has two fixed placements"
            }
            lappend instances $instance
            if {$orientation ni {R0 MX MY R180}} {
                error "$instance: orientation $orientation is not R0, MX, MY or R180"
            }
            foreach value [list $x $y] pitch [list $site_width $row_height] {
                if {![string is double -strict $value] || $value < 0} {
                    error "$instance: $value is not a length in um"
                }
                set steps [expr {$value / $pitch}]
                if {abs($steps - round($steps)) > 1e-6} {
                    error "$instance: $value um is not a whole number of $pitch um"
                }
            }
        }
        return $placements
    }

    # Orientations that keep the rails of a row
    proc row_orientations {row_orientation} {
        switch -- $row_orientation {
            R0 {
                return {R0 MY}
            }
            MX {
                return {MX R180}
            }
            default {
                error "row orientation $row_orientation is not R0 or MX"
            }
        }
    }

    # Crossing offsets {instance offset}, each offset from the left edge of the cell as drawn
    proc crossing_offsets {offsets} {
        foreach entry $offsets {
            if {[llength $entry] != 2 || ![string is double -strict [lindex $entry 1]] || [lindex $entry 1] < 0} {
                error "crossing offset {$entry} is not {instance offset}"
            }
        }
        return $offsets
    }

    # Die x of an offset inside a placed cell
    proc crossing_x {x width orientation offset} {
        if {![string is double -strict $offset] || $offset < 0 || $offset > $width} {
            error "offset $offset is not inside a cell $width um wide"
        }
        switch -- $orientation {
            R0 - MX {
                return [expr {$x + $offset}]
            }
            MY - R180 {
                return [expr {$x + $width - $offset}]
            }
            default {
                error "orientation $orientation is not R0, MX, MY or R180"
            }
        }
    }

    # Nets of the straps {net x_min y_min x_max y_max} that cover a point
    proc covering {x y straps} {
        set nets {}
        foreach strap $straps {
            if {[llength $strap] != 5} {
                error "strap {$strap} is not {net x_min y_min x_max y_max}"
            }
            lassign $strap net x_min y_min x_max y_max
            foreach value [list $x_min $y_min $x_max $y_max] {
                if {![string is double -strict $value]} {
                    error "strap {$strap} is not {net x_min y_min x_max y_max}"
                }
            }
            if {$x >= $x_min - 1e-6 && $x <= $x_max + 1e-6 && $y >= $y_min - 1e-6 && $y <= $y_max + 1e-6} {
                lappend nets $net
            }
        }
        return $nets
    }
}

# Plain tclsh reads the procedures alone.
if {[info commands read_lef] eq ""} {
    return
}

# SETTINGS
if {![info exists ::env(BLOCK)]} {
    error "set BLOCK to a folder of blocks/, e.g. BLOCK=celltest"
}
set block $::env(BLOCK)
set config [file join $::pnr::root blocks $block config.tcl]
if {![file isfile $config]} {
    error "no block settings: $config is missing"
}
set design $block
set netlist [file join $::pnr::root blocks $block $block.v]
set utilization 0.4
set core_margin 5.0
set density 0.6
set clock_port clk
set clock_period 20.0
set pin_spacing 2
set strap_width 1.2
set strap_pitch 20.0
set route_iterations 64
set cores 2
set fixed_placements {}
set crossing_offsets {}
source $config
if {[info exists ::env(CORES)]} {
    set cores $::env(CORES)
}

set out [file join $::pnr::root build block $block]
file mkdir $out
set started [clock milliseconds]
set_thread_count $cores
source [file join $::pnr::root tech template.tcl]
::pnr::fixed_placements $fixed_placements $::template::site_width $::template::row_height
::pnr::crossing_offsets $crossing_offsets

set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set own [::pnr::own_masters $netlist]
set own_lef [::pnr::views $own [file join $::pnr::root build lef] lef]
set own_gds [::pnr::views $own [file join $::pnr::root build gds] gds]

# READ
read_lef [file join $kit lef sg13g2_tech.lef]
read_lef [file join $kit lef sg13g2_stdcell.lef]
read_lef [file join $::pnr::root lef flsl_sites.lef]
foreach file $own_lef {
    read_lef $file
}
read_liberty [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]
read_verilog $netlist
link_design $design

create_clock -name $clock_port -period $clock_period [get_ports $clock_port]
set_wire_rc -signal -layer Metal3
set_wire_rc -clock -layer Metal3

# CROSSING OFFSETS
set db_block [ord::get_db_block]
set units [$db_block getDbUnitsPerMicron]
foreach entry $crossing_offsets {
    lassign $entry instance offset
    set inst [$db_block findInst $instance]
    if {$inst eq "NULL"} {
        error "crossing offset of $instance: no such instance"
    }
    set master [$inst getMaster]
    if {[$master getHeight] != round($::template::double_height * $units)} {
        error "crossing offset of $instance: [$master getName] is not a double-height cell"
    }
    ::pnr::crossing_x 0 [expr {double([$master getWidth]) / $units}] R0 $offset
}

# FLOORPLAN
set site_width $::template::site_width
set row_height $::template::row_height
set cell_area 0.0
set additional_sites {}
foreach instance [$db_block getInsts] {
    set master [$instance getMaster]
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
    if {[$master getSite] eq "NULL"} {
        error "[$master getName] has no SITE in its LEF"
    }
    set site [[$master getSite] getName]
    if {$site ne $::template::site_name && $site ni $additional_sites} {
        lappend additional_sites $site
    }
}
lassign [::pnr::core_size $cell_area $utilization $site_width $row_height] core_width core_height

# Margins are whole sites and rows so that every cell pin lands on the routing grid.
# OpenROAD snaps the core's lower edge to a whole row in any case.
set margin_x [::pnr::on_grid $core_margin $site_width]
set margin_y [::pnr::on_grid $core_margin $row_height]
set die_width [expr {$core_width + 2 * $margin_x}]
set die_height [expr {$core_height + 2 * $margin_y}]

# Double rows start on every R0 row of CoreSite and alternate R0 and MX themselves,
# so both outer rails of a double row are VSS.
set site_options {}
if {$additional_sites ne {}} {
    set site_options [list -additional_sites $additional_sites]
}
initialize_floorplan -site $::template::site_name {*}$site_options \
    -die_area [list 0 0 $die_width $die_height] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]

# TRACKS
# Metal4 and Metal5 keep the pitches of the ORFS ihp-sg13g2 platform.
set m2_pitch $::template::m2_pitch
set m1_pitch $::template::m1_pitch
make_tracks Metal1 -x_offset 0 -x_pitch $m2_pitch -y_offset 0 -y_pitch $m1_pitch
make_tracks Metal2 -x_offset 0 -x_pitch $m2_pitch -y_offset 0 -y_pitch $m1_pitch
make_tracks Metal3 -x_offset 0 -x_pitch $m2_pitch -y_offset 0 -y_pitch $m1_pitch
make_tracks Metal4 -x_offset 0 -x_pitch 0.42 -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0 -x_pitch 3.48 -y_offset 0 -y_pitch 0.48

# PINS
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance $pin_spacing -min_distance_in_tracks \
    -corner_avoidance [expr {2 * $core_margin}]

# FIXED PLACEMENTS
# FIRM keeps global and detailed placement from moving the instance. check_placement
# accepts a fixed cell whose rails are swapped against its row, so the row is checked here.
foreach placement $fixed_placements {
    lassign $placement instance x y orientation
    place_inst -name $instance -location [list $x $y] -orientation $orientation -status FIRM
    set inst [$db_block findInst $instance]
    set site [[[$inst getMaster] getSite] getName]
    set box [$inst getBBox]
    set row_orientation ""
    foreach row [$db_block getRows] {
        set row_box [$row getBBox]
        if {[[$row getSite] getName] eq $site && [$row_box yMin] == [$box yMin] &&
            [$row_box xMin] <= [$box xMin] && [$box xMax] <= [$row_box xMax]} {
            set row_orientation [$row getOrient]
        }
    }
    if {$row_orientation eq ""} {
        error "$instance: no $site row holds it at $x $y"
    }
    set allowed [::pnr::row_orientations $row_orientation]
    if {$orientation ni $allowed} {
        error "$instance: the $site row at $y um is $row_orientation and takes [join $allowed { or }] only"
    }
}

# POWER GRID
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width $::template::rail_width -followpins
add_pdn_stripe -grid core -layer Metal4 -width $strap_width -pitch $strap_pitch \
    -offset [expr {$strap_pitch / 4.0}] -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# PLACEMENT
global_placement -density $density -skip_io
detailed_placement
check_placement -verbose

# CLOCK TREE
clock_tree_synthesis -root_buf sg13g2_buf_4 -buf_list {sg13g2_buf_2 sg13g2_buf_4}
global_connect
detailed_placement
check_placement -verbose

# ROUTING
set_routing_layers -signal Metal2-Metal5 -clock Metal2-Metal5
set_global_routing_layer_adjustment Metal2-Metal5 0.05
global_route -congestion_iterations 50
set drc_report [file join $out route_drc.rpt]
detailed_route -droute_end_iter $route_iterations -output_drc $drc_report -verbose 1
set violations [detailed_route_num_drvs]
if {$violations != 0} {
    error "detailed routing left $violations violations, listed in $drc_report"
}

# FILL
filler_placement {sg13g2_fill_1 sg13g2_fill_2}
global_connect
check_placement -verbose

# Fixed instances still in place
foreach placement $fixed_placements {
    lassign $placement instance x y orientation
    set inst [$db_block findInst $instance]
    set box [$inst getBBox]
    if {[$box xMin] != round($x * $units) || [$box yMin] != round($y * $units) || [$inst getOrient] ne $orientation} {
        error "$instance left its fixed placement $x $y $orientation"
    }
}

# OUTPUT
write_db [file join $out 6_final.odb]
write_def [file join $out 6_final.def]
write_verilog [file join $out 6_final.v]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
exec $python [file join $::pnr::root flow def2gds.py] \
    --def [file join $out 6_final.def] --top $design \
    --lef [file join $kit lef sg13g2_tech.lef] [file join $kit lef sg13g2_stdcell.lef] \
        [file join $::pnr::root lef flsl_sites.lef] {*}$own_lef \
    --gds [file join $kit gds sg13g2_stdcell.gds] {*}$own_gds \
    --map [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.map] \
    --out [file join $out 6_final.gds] >@ stdout 2>@ stderr

# FIGURES
set counts [dict create]
foreach instance [$db_block getInsts] {
    dict incr counts [[$instance getMaster] getName]
}
puts [format "figure: core_area_um2 %.2f (%.2f x %.2f um)" [expr {$core_width * $core_height}] $core_width $core_height]
puts [format "figure: die_area_um2 %.2f (%.2f x %.2f um)" [expr {$die_width * $die_height}] $die_width $die_height]
foreach master [lsort [dict keys $counts]] {
    puts "figure: instances $master [dict get $counts $master]"
}

# Metal4 straps over the middle VDD rail at each crossing
set straps {}
foreach net {VDD VSS} {
    foreach wire [[$db_block findNet $net] getSWires] {
        foreach box [$wire getWires] {
            if {![$box isVia] && [[$box getTechLayer] getName] eq "Metal4"} {
                lappend straps [list $net {*}[lmap value [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]] {
                    expr {double($value) / $units}
                }]]
            }
        }
    }
}
foreach entry $crossing_offsets {
    lassign $entry instance offset
    set inst [$db_block findInst $instance]
    set master [$inst getMaster]
    set box [$inst getBBox]
    set x [::pnr::crossing_x [expr {double([$box xMin]) / $units}] [expr {double([$master getWidth]) / $units}] \
        [$inst getOrient] $offset]
    set y [expr {double([$box yMin]) / $units + $row_height}]
    set nets [::pnr::covering $x $y $straps]
    puts [format "figure: crossing %s %.3f at x %.3f y %.2f under %s" $instance $offset $x $y \
        [expr {$nets eq {} ? "no strap" : "Metal4 [join $nets {, }]"}]]
}
puts "figure: run_time_s [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] on $cores cores"

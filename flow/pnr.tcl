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
source $config
if {[info exists ::env(CORES)]} {
    set cores $::env(CORES)
}

set out [file join $::pnr::root build block $block]
file mkdir $out
set started [clock milliseconds]
set_thread_count $cores
source [file join $::pnr::root tech template.tcl]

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

# FLOORPLAN
# The double-height site joins -additional_sites once a cell uses it.
set site_width $::template::site_width
set row_height $::template::row_height
set db_block [ord::get_db_block]
set units [$db_block getDbUnitsPerMicron]
set cell_area 0.0
foreach instance [$db_block getInsts] {
    set master [$instance getMaster]
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
lassign [::pnr::core_size $cell_area $utilization $site_width $row_height] core_width core_height

# Margins are whole sites and rows so that every cell pin lands on the routing grid.
# OpenROAD snaps the core's lower edge to a whole row in any case.
set margin_x [::pnr::on_grid $core_margin $site_width]
set margin_y [::pnr::on_grid $core_margin $row_height]
set die_width [expr {$core_width + 2 * $margin_x}]
set die_height [expr {$core_height + 2 * $margin_y}]
initialize_floorplan -site $::template::site_name \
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
puts "figure: run_time_s [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] on $cores cores"

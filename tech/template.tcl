namespace eval template {

    # SITE AND ROWS
    variable site_name     CoreSite
    variable site_width    0.48
    variable row_height    3.78
    variable double_site   FLSLDoubleSite
    variable double_height 7.56          ;# VSS, VDD, VSS rails at 0, row_height, double_height

    # SUPPLY RAILS
    variable rail_layer    Metal1
    variable rail_width    0.44          ;# centred on y = 0 (VSS) and y = row_height (VDD)

    # ROUTING GRID
    variable pin_layer     Metal1
    variable m2_pitch      0.48          ;# Metal2 tracks at x = k * m2_pitch
    variable m1_pitch      0.42          ;# Metal1 and Metal3 tracks at y = k * m1_pitch
    variable via1_size     0.19
    variable via1_side     0.01          ;# V1.c
    variable via1_end      0.05          ;# V1.c1
    variable min_access    2             ;# access points a signal pin must hold

    # WELLS AND IMPLANTS
    variable nwell_y       {1.75 4.17}
    variable nwell_overhang 0.24         ;# beyond each side of the cell
    variable psd_pmos_y    {1.76 3.60}
    variable psd_tap_y     {-0.18 0.18}
    variable psd_overhang  0.07

    # DOUBLE-HEIGHT ROWS
    # The upper row is the lower one mirrored about y = row_height.
    variable double_nwell_y {1.75 5.81}
    variable tie_gap_half   0.33         ;# middle tie Activ cut xc -/+ 0.33 around a left-out contact at xc
    variable crossing_offset 0.195       ;# GatPoly crossings centred at xc -/+ 0.195
    variable crossing_width 0.13

    # TAP STRIPS
    variable tap_height    0.30          ;# Activ strip centred on each rail
    variable tap_cont_x0   0.24          ;# contact centres at tap_cont_x0 + k * site_width
    variable cont_size     0.16

    # FINGERS
    # The link levels clear the end caps of gates up to this width in either
    # band, so a wider device is drawn as parallel stacks of narrower fingers.
    variable finger_width  0.30

    # DEVICE REGIONS
    variable nmos_gate_y   {0.48 1.44}
    variable nmos_activ_y  {0.36 1.44}
    variable pmos_gate_y   {2.06 3.30}
    variable pmos_activ_y  {2.06 3.42}

    # LAYOUT RULES USED BY THE GENERATORS (SG13G2 layout rules)
    variable rule [dict create \
        Act.a 0.15  Act.b 0.21  Act.c 0.23  Act.d 0.122 \
        Gat.a 0.13  Gat.b 0.18  Gat.c 0.18  Gat.d 0.07 \
        Cnt.a 0.16  Cnt.b 0.18  Cnt.c 0.07  Cnt.d 0.07  Cnt.e 0.14  Cnt.f 0.11 \
        M1.a 0.16   M1.b 0.18   M1.c1 0.05  M1.d 0.09  M1.e 0.22 \
        NW.c 0.31   NW.d 0.31   pSD.i 0.30  pSD.j 0.30 \
        grid 0.005]

    proc rule {name} {
        variable rule
        return [dict get $rule $name]
    }

    proc sites {width} {
        variable site_width
        set count [expr {round($width / $site_width)}]
        if {abs($count * $site_width - $width) > 1e-6} {
            error "cell width $width um is not a whole number of $site_width um sites"
        }
        return $count
    }

    # ACCESS POINTS
    # A point (k * m2_pitch, j * m1_pitch) is an access point of a Metal1 pin shape
    # when a Via1 centred there is enclosed by the shape with V1.c on two opposite
    # sides and V1.c1 on the other two.
    proc access_points {x1 y1 x2 y2} {
        variable m2_pitch
        variable m1_pitch
        variable via1_size
        variable via1_side
        variable via1_end
        set half [expr {$via1_size / 2.0}]
        set eps 1e-6
        set points {}
        set kmin [expr {int(ceil(($x1 - $eps) / $m2_pitch))}]
        set kmax [expr {int(floor(($x2 + $eps) / $m2_pitch))}]
        set jmin [expr {int(ceil(($y1 - $eps) / $m1_pitch))}]
        set jmax [expr {int(floor(($y2 + $eps) / $m1_pitch))}]
        for {set k $kmin} {$k <= $kmax} {incr k} {
            set x [expr {$k * $m2_pitch}]
            for {set j $jmin} {$j <= $jmax} {incr j} {
                set y [expr {$j * $m1_pitch}]
                foreach {ex ey} [list $via1_end $via1_side $via1_side $via1_end] {
                    if {$x - $half - $ex >= $x1 - $eps && $x + $half + $ex <= $x2 + $eps &&
                        $y - $half - $ey >= $y1 - $eps && $y + $half + $ey <= $y2 + $eps} {
                        lappend points [list [format %.3f $x] [format %.3f $y]]
                        break
                    }
                }
            }
        }
        return $points
    }
}

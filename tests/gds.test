package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gulls-gds-[pid]]
file mkdir $scratch

# Exit status and output of a script, without the line that exec adds on a
# nonzero exit.
proc script {name args} {
    global python root
    set status [catch {exec $python [file join $root scripts $name] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

proc gdscheck {args} {
    global root
    script gdscheck.py $root {*}$args
}

# A copy of a built cell with one shape moved or cut, written by KLayout.
proc mutate {source target script} {
    global python
    set code "import klayout.db as db\nl = db.Layout()\nl.read('$source')\nc = l.top_cell()\n$script\nl.write('$target')\n"
    exec $python -c $code
}

set cells [lsort [glob -nocomplain [file join $root build gds flsl_*.gds]]]
set inv [file join $root build gds flsl_inv_1.gds]

test gds-1.1 {every built cell matches the row template} -body {
    if {[llength $cells] == 0} {error "no built cell GDS under build/gds: run make first"}
    gdscheck {*}$cells
} -match glob -result {0 {gdscheck: * cells match the row template}}

test gds-1.2 {VSS rail moved up by one grid step} -body {
    mutate $inv [file join $scratch rail.gds] {
m1 = l.layer(8, 0)
for s in list(c.shapes(m1).each()):
    b = s.bbox()
    if b.bottom == -220 and b.top == 220:
        s.box = db.Box(b.left, b.bottom + 5, b.right, b.top + 5)
}
    gdscheck [file join $scratch rail.gds]
} -match glob -result {1 *VSS rail does not cover*}

test gds-1.3 {NWell one grid step short of the template band} -body {
    mutate $inv [file join $scratch nwell.gds] {
nw = l.layer(31, 0)
for s in list(c.shapes(nw).each()):
    b = s.bbox()
    s.box = db.Box(b.left, b.bottom + 5, b.right, b.top)
}
    gdscheck [file join $scratch nwell.gds]
} -match glob -result {1 *NWell does not cover*}

test gds-1.4 {one tie contact missing} -body {
    mutate $inv [file join $scratch tie.gds] {
cont = l.layer(6, 0)
for s in list(c.shapes(cont).each()):
    b = s.bbox()
    if b.left == 160 and b.bottom == -80:
        s.delete()
}
    gdscheck [file join $scratch tie.gds]
} -match glob -result {1 *no tie contact at (0.24, 0.00)*}

test gds-1.5 {width one grid step off the site} -body {
    mutate $inv [file join $scratch width.gds] {
pr = l.layer(189, 4)
for s in list(c.shapes(pr).each()):
    b = s.bbox()
    s.box = db.Box(b.left, b.bottom, b.right + 5, b.top)
}
    gdscheck [file join $scratch width.gds]
} -match glob -result {1 *is not a whole number of 0.48 um sites*}

test gds-1.6 {missing file} -body {
    gdscheck [file join $scratch none.gds]
} -match glob -result {1 *none.gds: cannot be read*}

test gds-1.7 {a good cell after a bad one still fails the run} -body {
    gdscheck [file join $scratch width.gds] $inv
} -match glob -result {1 *width.gds*}

test gds-1.8 {Via1 shape in a single-height cell} -body {
    mutate $inv [file join $scratch via1.gds] {
c.shapes(l.layer(19, 0)).insert(db.Box(2785, 1585, 2975, 1775))
}
    gdscheck [file join $scratch via1.gds]
} -match glob -result {1 {*via1.gds: Via1 (19, 0) drawn: cells carry no Metal2}}

test gds-1.9 {height one grid step short of two rows} -body {
    mutate $inv [file join $scratch height.gds] {
pr = l.layer(189, 4)
for s in list(c.shapes(pr).each()):
    s.box = db.Box(0, 0, s.bbox().right, 7555)
}
    gdscheck [file join $scratch height.gds]
} -match glob -result {1 {*height.gds: height 7.555 is neither one row (3.78) nor two rows (7.56)}}

# DOUBLE-HEIGHT CELLS
# flsl_inv_1 and its mirror image about y = 3.78, with a gap at the middle
# tie contact xc = 1.68 and GatPoly crossings at 1.485 and 1.875.
set double [file join $scratch double.gds]
if {[file exists $inv]} {
    mutate $inv $double {
c.flatten(True)
mirror = db.Trans(db.Trans.M0, 0, 7560)
for index in l.layer_indexes():
    shapes = c.shapes(index)
    for s in list(shapes.each()):
        shapes.insert(s, mirror)
width = c.bbox_per_layer(l.layer(189, 4)).right
c.shapes(l.layer(189, 4)).clear()
c.shapes(l.layer(189, 4)).insert(db.Box(0, 0, width, 7560))
nwell = db.Region(c.shapes(l.layer(31, 0))).merged()
c.shapes(l.layer(31, 0)).clear()
c.shapes(l.layer(31, 0)).insert(nwell)

xc = 1680
for s in list(c.shapes(l.layer(6, 0)).each()):
    if s.bbox().center() == db.Point(xc, 3780):
        s.delete()
activ = db.Region(c.shapes(l.layer(1, 0))) - db.Region(db.Box(xc - 330, 3630, xc + 330, 3930))
c.shapes(l.layer(1, 0)).clear()
c.shapes(l.layer(1, 0)).insert(activ)
for x in (xc - 195, xc + 195):
    c.shapes(l.layer(5, 0)).insert(db.Box(x - 65, 3430, x + 65, 4130))
}
}

# A copy of the double-height cell with a further gap at each listed middle
# tie contact position (x in nm).
proc with_gaps {target positions} {
    global double
    mutate $double $target "
for xc in ([join $positions ,],):
    for s in list(c.shapes(l.layer(6, 0)).each()):
        if s.bbox().center() == db.Point(xc, 3780):
            s.delete()
    activ = db.Region(c.shapes(l.layer(1, 0))) - db.Region(db.Box(xc - 330, 3630, xc + 330, 3930))
    c.shapes(l.layer(1, 0)).clear()
    c.shapes(l.layer(1, 0)).insert(activ)
"
}

test gds-2.1 {double-height cell with one gap and two crossings} -body {
    gdscheck $double
} -result {0 {gdscheck: 1 cells match the row template}}

test gds-2.2 {upper VSS rail moved down by one grid step} -body {
    mutate $double [file join $scratch double_rail.gds] {
m1 = l.layer(8, 0)
for s in list(c.shapes(m1).each()):
    b = s.bbox()
    if b.bottom == 7340 and b.top == 7780:
        s.box = db.Box(b.left, b.bottom - 5, b.right, b.top - 5)
}
    gdscheck [file join $scratch double_rail.gds]
} -match glob -result {1 {*VSS rail does not cover 0..10.56 by 7.340..7.780}}

test gds-2.3 {Metal1 one grid step above the upper VSS rail} -body {
    mutate $double [file join $scratch double_above.gds] {
c.shapes(l.layer(8, 0)).insert(db.Box(1000, 7780, 2000, 7785))
}
    gdscheck [file join $scratch double_above.gds]
} -match glob -result {1 {*double_above.gds: Metal1 outside the cell and its rails}}

test gds-2.4 {NWell top one grid step short of 5.81} -body {
    mutate $double [file join $scratch double_nwell_short.gds] {
nw = l.layer(31, 0)
for s in list(c.shapes(nw).each()):
    b = s.bbox()
    s.box = db.Box(b.left, b.bottom, b.right, b.top - 5)
}
    gdscheck [file join $scratch double_nwell_short.gds]
} -match glob -result {1 {*NWell does not cover -0.24..10.8 by 1.75..5.81}}

test gds-2.5 {NWell top one grid step past 5.81} -body {
    mutate $double [file join $scratch double_nwell_long.gds] {
nw = l.layer(31, 0)
for s in list(c.shapes(nw).each()):
    b = s.bbox()
    s.box = db.Box(b.left, b.bottom, b.right, b.top + 5)
}
    gdscheck [file join $scratch double_nwell_long.gds]
} -match glob -result {1 {*double_nwell_long.gds: NWell reaches beyond the template band}}

test gds-2.6 {upper PMOS pSD band starting one grid step above 3.96} -body {
    mutate $double [file join $scratch double_psd_pmos.gds] {
for s in list(c.shapes(l.layer(14, 0)).each()):
    b = s.bbox()
    if b.bottom == 3960:
        s.box = db.Box(b.left, b.bottom + 5, b.right, b.top)
}
    gdscheck [file join $scratch double_psd_pmos.gds]
} -match glob -result {1 {*double_psd_pmos.gds: pSD does not cover -0.07..10.63 by 3.96..5.80}}

test gds-2.7 {upper tap pSD band ending one grid step below 7.74} -body {
    mutate $double [file join $scratch double_psd_tap.gds] {
for s in list(c.shapes(l.layer(14, 0)).each()):
    b = s.bbox()
    if b.top == 7740:
        s.box = db.Box(b.left, b.bottom, b.right, b.top - 5)
}
    gdscheck [file join $scratch double_psd_tap.gds]
} -match glob -result {1 {*double_psd_tap.gds: pSD does not cover -0.07..10.63 by 7.38..7.74}}

test gds-2.8 {upper tap pSD band overhang one grid step short} -body {
    mutate $double [file join $scratch double_psd_overhang.gds] {
for s in list(c.shapes(l.layer(14, 0)).each()):
    b = s.bbox()
    if b.top == 7740:
        s.box = db.Box(b.left, b.bottom, b.right - 5, b.top)
}
    gdscheck [file join $scratch double_psd_overhang.gds]
} -match glob -result {1 {*double_psd_overhang.gds: pSD does not cover -0.07..10.63 by 7.38..7.74}}

test gds-2.9 {upper tie Activ ending one grid step low} -body {
    mutate $double [file join $scratch double_tie.gds] {
activ = db.Region(c.shapes(l.layer(1, 0))) - db.Region(db.Box(0, 7705, 6240, 7710))
c.shapes(l.layer(1, 0)).clear()
c.shapes(l.layer(1, 0)).insert(activ)
}
    gdscheck [file join $scratch double_tie.gds]
} -match glob -result {1 {*double_tie.gds: tie Activ does not cover 0..10.56 by 7.410..7.710}}

test gds-2.10 {middle tie Activ one grid step low away from the gap} -body {
    mutate $double [file join $scratch double_middle_tie.gds] {
activ = db.Region(c.shapes(l.layer(1, 0))) - db.Region(db.Box(3000, 3925, 6240, 3930))
c.shapes(l.layer(1, 0)).clear()
c.shapes(l.layer(1, 0)).insert(activ)
}
    gdscheck [file join $scratch double_middle_tie.gds]
} -match glob -result {1 {*double_middle_tie.gds: middle tie Activ cut 3.000..6.240 by 3.925..3.930 is not exactly xc-0.33..xc+0.33 around a left-out contact xc}}

test gds-2.11 {upper VSS tie contact one grid step to the right} -body {
    mutate $double [file join $scratch double_contact.gds] {
for s in list(c.shapes(l.layer(6, 0)).each()):
    if s.bbox().center() == db.Point(2640, 7560):
        s.box = s.bbox().moved(5, 0)
}
    gdscheck [file join $scratch double_contact.gds]
} -match glob -result {1 {*double_contact.gds: no tie contact at (2.64, 7.56)}}

test gds-2.12 {middle tie contact left out without a cut} -body {
    mutate $double [file join $scratch double_no_cut.gds] {
for s in list(c.shapes(l.layer(6, 0)).each()):
    if s.bbox().center() == db.Point(2640, 3780):
        s.delete()
}
    gdscheck [file join $scratch double_no_cut.gds]
} -match glob -result {1 {*double_no_cut.gds: no tie contact at (2.64, 3.78) and no Activ cut around it}}

test gds-2.13 {gap cut one grid step wider on the left} -body {
    mutate $double [file join $scratch double_cut_wide.gds] {
activ = db.Region(c.shapes(l.layer(1, 0))) - db.Region(db.Box(1345, 3630, 1350, 3930))
c.shapes(l.layer(1, 0)).clear()
c.shapes(l.layer(1, 0)).insert(activ)
}
    gdscheck [file join $scratch double_cut_wide.gds]
} -match glob -result {1 {*double_cut_wide.gds: middle tie Activ cut 1.345..2.010 by 3.630..3.930 is not exactly xc-0.33..xc+0.33 around a left-out contact xc}}

test gds-2.14 {gap cut one grid step narrower on the right} -body {
    mutate $double [file join $scratch double_cut_narrow.gds] {
c.shapes(l.layer(1, 0)).insert(db.Box(2005, 3630, 2010, 3930))
}
    gdscheck [file join $scratch double_cut_narrow.gds]
} -match glob -result {1 {*double_cut_narrow.gds: middle tie Activ cut 1.350..2.005 by 3.630..3.930 is not exactly xc-0.33..xc+0.33 around a left-out contact xc}}

test gds-2.15 {gap cut around a contact that is still in place} -body {
    mutate $double [file join $scratch double_cut_place.gds] {
activ = db.Region(c.shapes(l.layer(1, 0))) - db.Region(db.Box(3750, 3630, 4410, 3930))
c.shapes(l.layer(1, 0)).clear()
c.shapes(l.layer(1, 0)).insert(activ)
}
    gdscheck [file join $scratch double_cut_place.gds]
} -match glob -result {1 {*double_cut_place.gds: middle tie Activ cut 3.750..4.410 by 3.630..3.930 is not exactly xc-0.33..xc+0.33 around a left-out contact xc}}

test gds-2.16 {crossing one grid step right of xc + 0.195} -body {
    mutate $double [file join $scratch double_crossing.gds] {
for s in list(c.shapes(l.layer(5, 0)).each()):
    if s.bbox() == db.Box(1810, 3430, 1940, 4130):
        s.box = s.bbox().moved(5, 0)
}
    gdscheck [file join $scratch double_crossing.gds]
} -match glob -result {1 {*double_crossing.gds: GatPoly crossing at x = 1.880, y = 3.78 is off the gap centres xc-0.195 and xc+0.195}}

test gds-2.17 {crossing one grid step wider than 0.13} -body {
    mutate $double [file join $scratch double_crossing_wide.gds] {
c.shapes(l.layer(5, 0)).insert(db.Box(1940, 3430, 1945, 4130))
}
    gdscheck [file join $scratch double_crossing_wide.gds]
} -match glob -result {1 {*double_crossing_wide.gds: GatPoly 1.810..1.945 by 3.630..3.930 is not a 0.13 um line across the tie strip at y = 3.78}}

test gds-2.18 {crossing where there is no gap} -body {
    mutate $double [file join $scratch double_crossing_outside.gds] {
c.shapes(l.layer(5, 0)).insert(db.Box(3820, 3430, 3950, 4130))
}
    gdscheck [file join $scratch double_crossing_outside.gds]
} -match glob -result {1 {*double_crossing_outside.gds: GatPoly crossing at x = 3.885, y = 3.78 is outside a gap}}

test gds-2.19 {second cut strands a middle tie piece without a contact} -body {
    mutate $double [file join $scratch double_piece.gds] {
activ = db.Region(c.shapes(l.layer(1, 0))) - db.Region(db.Box(2050, 3630, 2300, 3930))
c.shapes(l.layer(1, 0)).clear()
c.shapes(l.layer(1, 0)).insert(activ)
}
    gdscheck [file join $scratch double_piece.gds]
} -match glob -result {1 {*double_piece.gds: middle tie Activ cut 2.050..2.300 by 3.630..3.930 is not exactly xc-0.33..xc+0.33 around a left-out contact xc
*double_piece.gds: middle tie piece 2.010..2.050 has no tie contact}}

test gds-2.20 {gaps at the first and last contact positions} -body {
    with_gaps [file join $scratch double_ends.gds] {240 10320}
    gdscheck [file join $scratch double_ends.gds]
} -match glob -result {1 {*double_ends.gds: gap at the first tie contact position (0.24, 3.78)
*double_ends.gds: gap at the last tie contact position (10.32, 3.78)}}

test gds-2.21 {gaps at the second and last but one contact positions} -body {
    with_gaps [file join $scratch double_inner.gds] {720 9840}
    gdscheck [file join $scratch double_inner.gds]
} -result {0 {gdscheck: 1 cells match the row template}}

test gds-2.22 {Metal2 shape in a double-height cell} -body {
    mutate $double [file join $scratch double_metal2.gds] {
c.shapes(l.layer(10, 0)).insert(db.Box(2785, 5000, 2975, 6000))
}
    gdscheck [file join $scratch double_metal2.gds]
} -match glob -result {1 {*double_metal2.gds: Metal2 (10, 0) drawn: cells carry no Metal2}}

# PSD BANDS
test gds-3.1 {pSD bands of both rows added to a double-height cell} -body {
    set target [file join $scratch double_no_psd.gds]
    mutate $double $target {
c.shapes(l.layer(14, 0)).clear()
}
    set before [lindex [gdscheck $target] 0]
    list $before [script psd_bands.py $root $target] [gdscheck $target]
} -result {1 {0 {}} {0 {gdscheck: 1 cells match the row template}}}

test gds-3.2 {pSD bands refused for a height of neither one nor two rows} -body {
    script psd_bands.py $root [file join $scratch height.gds]
} -match glob -result {1 {*height.gds: height 7.555 is neither one row (3.78) nor two rows (7.56)}}

# ROW TEMPLATE
test gds-4.1 {row template that tclsh cannot read} -body {
    script gdscheck.py [file join $root tests cases gds broken_root] $inv
} -match glob -result {1 {cannot read the row template */tests/cases/gds/broken_root/tech/template.tcl: missing close-brace}}

file delete -force $scratch
cleanupTests

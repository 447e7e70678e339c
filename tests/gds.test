package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gulls-gds-[pid]]
file mkdir $scratch

proc gdscheck {args} {
    global python root
    set status [catch {exec $python [file join $root scripts gdscheck.py] $root {*}$args 2>@1} output]
    return [list $status $output]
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

file delete -force $scratch
cleanupTests

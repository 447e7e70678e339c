package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval faults_test {
    # Patches named by the [[fault]] entries of the sign-off configuration.
    proc listed {} {
        set channel [open [file join $::root signoff flsl.toml] r]
        set text [read $channel]
        close $channel
        set patches {}
        foreach line [split $text \n] {
            if {[regexp {^patch\s*=\s*"([^"]+)"} $line -> path]} {lappend patches $path}
        }
        if {[llength $patches] == 0} {error "no fault patch in signoff/flsl.toml"}
        return $patches
    }

    # Empty when the patch applies to the work tree, else git's message.
    proc check {path} {
        if {[auto_execok git] eq ""} {error "git not found on PATH"}
        if {![file isfile [file join $::root $path]]} {error "$path: no such patch"}
        if {[catch {exec git -C $::root apply --check [file join $::root $path] 2>@1} message]} {
            return $message
        }
        return {}
    }
}

test faults-1.1 {every listed fault patch applies to the present sources} -body {
    set broken {}
    foreach path [faults_test::listed] {
        if {[faults_test::check $path] ne ""} {lappend broken $path}
    }
    set broken
} -result {}

test faults-1.2 {a patch whose context has gone does not apply} -body {
    expr {[faults_test::check tests/cases/faults/stale.patch] ne ""}
} -result 1

test faults-1.3 {a listed patch that is missing} -body {
    faults_test::check tests/faults/no_such.patch
} -returnCodes error -result {tests/faults/no_such.patch: no such patch}

cleanupTests

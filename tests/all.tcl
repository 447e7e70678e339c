package require tcltest

# Runner state is kept in its own namespace because test files are sourced
# at global level and may set any global variable.
namespace eval runner {
    variable directory [file dirname [file normalize [info script]]]
    variable totals {0 0}
    variable sourced {}
    variable broken {}
    variable depth 0

    # Files from makeFile go to a scratch directory, not the work tree.
    close [file tempfile scratch]
    file delete $scratch
    file mkdir $scratch
}

if {[catch {
    tcltest::configure -testdir $runner::directory -file *.test -notfile {} -singleproc 1 \
        -tmpdir $runner::scratch {*}$argv
} message]} {
    file delete -force $runner::scratch
    puts stderr $message
    exit 1
}

# TOTALS
# The hook runs after every test file and once more at the end of the run,
# each time with the totals so far, so the last call holds the whole run.
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::runner::totals [list $numTests(Passed) $numTests(Failed)]
}

# FILE ERRORS
# A test file that stops with an error or calls exit must still count as a
# failure, so source and exit are wrapped for the length of the run.
rename ::source ::runner::source
proc ::source {args} {
    namespace upvar ::runner sourced sourced broken broken depth depth
    set file [lindex $args end]
    set outer [expr {[incr depth] == 1 && [file extension $file] eq ".test"}]
    if {$outer} {
        lappend sourced $file
    }
    set status [catch {uplevel 1 [list ::runner::source {*}$args]} result options]
    incr depth -1
    if {$status == 1 && $outer} {
        lappend broken $file
    }
    return -options $options $result
}
rename ::exit ::runner::exit
proc ::exit {{code 0}} {
    error "exit $code called from a test file"
}

tcltest::runAllTests

rename ::source {}
rename ::runner::source ::source
rename ::exit {}
rename ::runner::exit ::exit

file delete -force $runner::scratch

# SUMMARY
lassign $runner::totals passed failed
# a file that could not be sourced counts as one failed test
incr failed [llength $runner::broken]
if {[llength $runner::sourced] == 0} {
    puts "no test files matched [tcltest::matchFiles] in [tcltest::testsDirectory]"
}
foreach file $runner::broken {
    puts "could not source [file tail $file]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || [llength $runner::broken] > 0 || [llength $runner::sourced] == 0}]

# Commands run side by side, at most a given number at a time; each result is
# the command's standard output, or an error naming the command that failed.
namespace eval pool {
    variable running 0
    variable results
    variable failures

    proc run {commands count} {
        variable running 0
        variable results
        variable failures
        if {![string is integer -strict $count] || $count < 1} {error "pool size must be a positive count, not \"$count\""}
        array unset results
        set failures {}
        set queue {}
        set index 0
        foreach command $commands {lappend queue [list $index $command]; incr index}
        while {[llength $queue] || $running} {
            while {[llength $queue] && $running < $count} {
                set queue [lassign $queue job]
                start {*}$job
            }
            vwait [namespace current]::running
        }
        if {[llength $failures]} {
            error "[llength $failures] of [llength $commands] runs failed: [join $failures {; }]"
        }
        return [lmap i [lsort -integer [array names results]] {set results($i)}]
    }

    proc start {index command} {
        variable running
        set channel [open |[concat $command [list 2>@1]] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list [namespace current]::collect $index $command $channel ""]
        incr running
    }

    proc collect {index command channel text} {
        variable running
        variable results
        variable failures
        append text [read $channel]
        if {![eof $channel]} {
            fileevent $channel readable [list [namespace current]::collect $index $command $channel $text]
            return
        }
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            lappend failures "[join $command] ([string trim [lindex [split [string trim $text] \n] end]])"
        } else {
            set results($index) $text
        }
        incr running -1
    }
}

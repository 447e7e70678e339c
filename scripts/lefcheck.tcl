namespace eval lefcheck {
    variable here [file dirname [file normalize [info script]]]
}

if {[info commands ::template::access_points] eq ""} {
    source [file join $lefcheck::here .. tech template.tcl]
}

namespace eval lefcheck {

    # TOKENS
    variable file {}
    variable tokens {}
    variable lines {}
    variable position 0

    proc fail {line message} {
        variable file
        error "$file:$line: $message"
    }

    proc tokenize {path} {
        variable file $path
        variable tokens {}
        variable lines {}
        variable position 0
        if {[catch {open $path r} channel]} {
            error "$path: cannot open ($channel)"
        }
        try {
            set text [::read $channel]
        } on error message {
            error "$path: cannot read ($message)"
        } finally {
            close $channel
        }

        set number 0
        foreach line [split $text \n] {
            incr number
            foreach token [regexp -all -inline {"[^"]*"|#.*|;|[^\s;"#]+|"} $line] {
                if {[string index $token 0] eq "#"} {
                    break
                }
                if {$token eq "\""} {
                    fail $number "unterminated string"
                }
                lappend tokens $token
                lappend lines $number
            }
        }
    }

    proc more {} {
        variable tokens
        variable position
        return [expr {$position < [llength $tokens]}]
    }

    proc line {} {
        variable lines
        variable position
        if {$position < [llength $lines]} {
            return [lindex $lines $position]
        }
        return [lindex $lines end]
    }

    proc take {} {
        variable tokens
        variable position
        set token [lindex $tokens $position]
        incr position
        return $token
    }

    proc name {keyword line} {
        if {![more] || [line] != $line} {
            fail $line "$keyword needs a name"
        }
        set token [take]
        if {$token eq ";"} {
            fail $line "$keyword needs a name"
        }
        return $token
    }

    # A statement that runs into END or MACRO has lost its semicolon, and
    # reading on would swallow the block around it.
    proc statement {keyword line} {
        set words {}
        while {[more]} {
            set token [take]
            if {$token eq ";"} {
                return $words
            }
            if {$token in {END MACRO}} {
                break
            }
            lappend words $token
        }
        fail $line "$keyword has no closing ';'"
    }

    proc values {keyword line count} {
        set words [statement $keyword $line]
        if {[llength $words] < $count} {
            fail $line "$keyword needs $count value(s), found [llength $words]"
        }
        return $words
    }

    proc number {keyword line value} {
        if {![string is double -strict $value]} {
            fail $line "$keyword value '$value' is not a number"
        }
        return $value
    }

    # Blocks that hold nothing the check needs, closed by END and their name.
    proc block {keyword name line} {
        while {[more]} {
            if {[take] eq "END" && [more] && [take] eq $name} {
                return
            }
        }
        fail $line "$keyword $name has no END $name"
    }

    # READER
    proc read {path} {
        tokenize $path
        set macros [dict create]
        while {[more]} {
            set line [line]
            set keyword [take]
            switch -- $keyword {
                MACRO {
                    set name [name MACRO $line]
                    if {[dict exists $macros $name]} {
                        fail $line "MACRO $name is defined twice"
                    }
                    dict set macros $name [macro $name $line]
                }
                END {
                    if {[more] && [take] eq "LIBRARY"} {
                        break
                    }
                    fail $line "END outside any block"
                }
                PROPERTYDEFINITIONS - UNITS - SPACING {
                    block $keyword $keyword $line
                }
                SITE - LAYER - VIA - VIARULE - NONDEFAULTRULE {
                    block $keyword [name $keyword $line] $line
                }
                BEGINEXT {
                    while {[more] && [take] ne "ENDEXT"} {}
                }
                default {
                    statement $keyword $line
                }
            }
        }
        return $macros
    }

    proc macro {name start} {
        set result [dict create size {} site {} class {} pins {} obs {}]
        while {[more]} {
            set line [line]
            set keyword [take]
            switch -- $keyword {
                END {
                    set closing [name END $line]
                    if {$closing ne $name} {
                        fail $line "END $closing inside MACRO $name"
                    }
                    return $result
                }
                CLASS {
                    dict set result class [join [values CLASS $line 1]]
                }
                SITE {
                    dict set result site [lindex [values SITE $line 1] 0]
                }
                SIZE {
                    set words [values SIZE $line 3]
                    lassign $words width by height
                    if {[llength $words] != 3 || $by ne "BY"} {
                        fail $line "SIZE must read SIZE width BY height"
                    }
                    dict set result size [list [number SIZE $line $width] [number SIZE $line $height]]
                }
                PIN {
                    set pin [name PIN $line]
                    if {[dict exists $result pins $pin]} {
                        fail $line "PIN $pin of MACRO $name is defined twice"
                    }
                    dict set result pins $pin [pin $pin $line]
                }
                OBS {
                    dict set result obs [concat [dict get $result obs] [geometry OBS $line]]
                }
                DENSITY {
                    while {[more] && [take] ne "END"} {}
                }
                MACRO {
                    fail $start "MACRO $name has no END $name"
                }
                default {
                    statement $keyword $line
                }
            }
        }
        fail $start "MACRO $name has no END $name"
    }

    proc pin {name start} {
        set result [dict create direction {} use {} shape {} rects {}]
        while {[more]} {
            set line [line]
            set keyword [take]
            switch -- $keyword {
                END {
                    set closing [name END $line]
                    if {$closing ne $name} {
                        fail $line "END $closing inside PIN $name"
                    }
                    return $result
                }
                DIRECTION {
                    dict set result direction [join [values DIRECTION $line 1]]
                }
                USE - SHAPE {
                    dict set result [string tolower $keyword] [lindex [values $keyword $line 1] 0]
                }
                PORT {
                    dict set result rects [concat [dict get $result rects] [geometry PORT $line $name]]
                }
                PIN - OBS - MACRO {
                    fail $start "PIN $name has no END $name"
                }
                default {
                    statement $keyword $line
                }
            }
        }
        fail $start "PIN $name has no END $name"
    }

    # Polygons, paths and vias are refused rather than dropped, because a
    # shape left out of the list would hide its access points.
    proc geometry {owner start {pin {}}} {
        set rects {}
        set layer {}
        while {[more]} {
            set line [line]
            set keyword [take]
            switch -- $keyword {
                END {
                    return $rects
                }
                LAYER {
                    set layer [lindex [values LAYER $line 1] 0]
                }
                RECT {
                    set words [statement RECT $line]
                    if {[lindex $words 0] eq "MASK"} {
                        set words [lrange $words 2 end]
                    }
                    if {[llength $words] != 4} {
                        fail $line "RECT needs four numbers, found [llength $words]"
                    }
                    foreach value $words {
                        number RECT $line $value
                    }
                    if {$layer eq ""} {
                        fail $line "RECT before any LAYER in $owner"
                    }
                    lassign $words x1 y1 x2 y2
                    lappend rects [list $layer \
                        [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
                }
                WIDTH - CLASS {
                    statement $keyword $line
                }
                POLYGON - PATH - VIA {
                    set where [expr {$pin eq "" ? $owner : "$owner of PIN $pin"}]
                    if {$keyword ne "VIA" && $layer ne ""} {
                        set where "$where on $layer"
                    }
                    fail $line "$keyword in $where is not supported, pin and obstruction shapes must be RECT"
                }
                default {
                    fail $line "unexpected $keyword in $owner"
                }
            }
        }
        fail $start "$owner has no END"
    }

    # PIN ACCESS
    proc points {pin} {
        set points [dict create]
        foreach rect [dict get $pin rects] {
            lassign $rect layer x1 y1 x2 y2
            if {$layer ne $::template::pin_layer} {
                continue
            }
            foreach point [::template::access_points $x1 $y1 $x2 $y2] {
                dict set points $point {}
            }
        }
        return [dict keys $points]
    }

    proc pin_access {macros} {
        set problems {}
        dict for {macro cell} $macros {
            dict for {name pin} [dict get $cell pins] {
                set layers {}
                foreach rect [dict get $pin rects] {
                    set layer [lindex $rect 0]
                    if {$layer ne $::template::pin_layer && $layer ni $layers} {
                        lappend layers $layer
                        lappend problems "$macro pin $name: shape on $layer, pins must be on $::template::pin_layer"
                    }
                }

                if {[dict get $pin use] in {POWER GROUND}} {
                    continue
                }
                set count [llength [points $pin]]
                if {$count < $::template::min_access} {
                    set noun [expr {$count == 1 ? "point" : "points"}]
                    lappend problems "$macro pin $name: $count access $noun, needs $::template::min_access"
                }
            }
        }
        return $problems
    }

    # COMMAND LINE
    proc main {paths} {
        if {![llength $paths]} {
            puts stderr "usage: tclsh lefcheck.tcl FILE ..."
            return 1
        }
        set failed 0
        set macroCount 0
        set pinCount 0
        foreach path $paths {
            if {[catch {read $path} macros]} {
                puts $macros
                set failed 1
                continue
            }
            if {![dict size $macros]} {
                puts "$path: no MACRO found"
                set failed 1
                continue
            }
            incr macroCount [dict size $macros]
            dict for {name cell} $macros {
                incr pinCount [dict size [dict get $cell pins]]
            }
            foreach problem [pin_access $macros] {
                puts "$path: $problem"
                set failed 1
            }
        }
        if {$failed} {
            return 1
        }
        puts "lefcheck: $macroCount macros, $pinCount pins, all reachable"
        return 0
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [lefcheck::main $::argv]
}

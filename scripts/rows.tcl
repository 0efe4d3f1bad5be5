# Rows of the signoff files

# Read the [[spec]] rows of a signoff file
# Only the keys the record needs are read: name, figure, min, max and the
# markers of rows it leaves out.
proc readSpecs {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set specs {}
    set current {}
    set inSpec 0
    foreach line [concat [split $text \n] {{[end]}}] {
        regsub {#.*$} $line {} line
        set line [string trim $line]
        if {[string match {\[*\]} $line]} {
            if {$inSpec} {
                if {![dict exists $current figure]} {
                    error "$path: a row has no figure"
                }
                lappend specs $current
            }
            set inSpec [expr {$line eq {[[spec]]}}]
            set current {}
        } elseif {$inSpec && [regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            dict set current $key [string trim $value {" }]
        }
    }
    return $specs
}

# Judge a figure against its bounds and the margin kept inside them
proc judge {value limit margin} {
    if {![string is double -strict $value] || ![string is double -strict $margin]} {
        error "not a number: \"$value\" with margin \"$margin\""
    }
    set mark ok
    foreach {key bound} $limit {
        if {$key ni {min max} || ![string is double -strict $bound]} {
            error "not a bound: \"$key $bound\""
        }
        set room [expr {$key eq "min" ? $value - $bound : $bound - $value}]
        if {$room < 0} {
            return miss
        }
        if {$room < $margin} {
            set mark thin
        }
    }
    return $mark
}

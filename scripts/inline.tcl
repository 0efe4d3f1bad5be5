# Include inliner for ngspice decks
#
# ngspice takes no .include inside .control, so every include is replaced by
# the file's text, paths taken relative to the including file. The dict
# replace maps a file's name (its tail) to another path to read instead, or
# to "" to leave that file out. Errors go through the caller's fail proc.

proc readLines {path} {
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        fail "cannot read $path: $message"
    }
    split [string trimright $text \n] \n
}

proc inline {path stack {replace {}}} {
    if {$path in $stack} {
        fail "include loop: [join [concat $stack [list $path]] { -> }]"
    }
    set folder [file dirname $path]
    set result {}
    foreach line [readLines $path] {
        if {![regexp -nocase {^\s*\.inc(?:lude)?\s+(.+?)\s*$} $line -> target]} {
            lappend result $line
            continue
        }
        set target [string trim $target {"'}]
        set included [file normalize [file join $folder $target]]
        if {[dict exists $replace [file tail $included]]} {
            set included [dict get $replace [file tail $included]]
            if {$included eq ""} {
                lappend result "* left out: $target"
                continue
            }
        }
        if {![file isfile $included]} {
            fail "$path: include not found: $target"
        }
        lappend result "* begin $target"
        lappend result {*}[inline $included [concat $stack [list $path]] $replace]
        lappend result "* end $target"
    }
    return $result
}

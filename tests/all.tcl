# Test suite runner

package require tcltest 2.5

# Test files are sourced at global level in this process, so the
# runner keeps its own state in a namespace to stay out of their way.
namespace eval ::suite {
    variable directory [file normalize [file dirname [info script]]]
    variable files [lmap file [glob -nocomplain -directory $directory test_*.tcl] {
        file normalize $file
    }]
    variable brokenFiles {}
    variable totals
    array set totals {Total 0 Passed 0 Skipped 0 Failed 0}

    # Pick a scratch folder
    # tcltest otherwise keeps its temporary files in the working directory
    # and reports anything that appears there meanwhile as left behind.
    variable scratch [file join [expr {
        [info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"
    }] tcltest-[pid]-[clock clicks]]

    # Copy the counters on each cleanup
    # The final cleanupTests resets the counters after printing them, so
    # the copy taken on entry to the last call holds the totals.
    proc keepTotals {args} {
        variable totals
        array set totals [array get ::tcltest::numTests]
    }

    # Note files that stop with an error
    proc noteBrokenFile {command code result operation} {
        variable files
        variable brokenFiles
        set file [file normalize [lindex $command end]]
        if {$code != 0 && $file in $files} {
            lappend brokenFiles [file tail $file]
        }
    }
}

# Configure the run
# Command line options are applied last so that, for example,
# "-verbose bpe" or "-match im3-*" still work.
::tcltest::configure -testdir $::suite::directory -file test_*.tcl \
    -tmpdir $::suite::scratch -singleproc 1 -verbose {body pass error}
::tcltest::configure {*}$argv

# Run every test file
trace add execution ::tcltest::cleanupTests enter ::suite::keepTotals
trace add execution ::source leave ::suite::noteBrokenFile
::tcltest::runAllTests
trace remove execution ::source leave ::suite::noteBrokenFile
trace remove execution ::tcltest::cleanupTests enter ::suite::keepTotals
file delete -force $::suite::scratch

# Report the totals
# A file that stops with an error counts as one failure on top of its
# failed tests, so it cannot pass unnoticed.
namespace eval ::suite {
    variable passed $totals(Passed)
    variable failed [expr {$totals(Failed) + [llength $brokenFiles]}]
    if {[llength $brokenFiles] > 0} {
        puts "Files stopped by an error: [join $brokenFiles {, }]"
    }
    if {$passed + $failed == 0} {
        puts "No tests ran"
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0 || $passed + $failed == 0}]
}

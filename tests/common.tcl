# Measurement test helpers

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure -verbose {body pass error}

set tests_dir [file dirname [file normalize [info script]]]
set cases [file join $tests_dir cases]
set meas_dir [file join [file dirname $tests_dir] benches meas]

# Run a measurement script and keep its exit code, stdout and stderr
proc run {script args} {
    global meas_dir
    lassign [chan pipe] out_read out_write
    lassign [chan pipe] err_read err_write
    set failed [catch {
        exec [info nameofexecutable] [file join $meas_dir $script] {*}$args \
            >@ $out_write 2>@ $err_write
    } message options]
    close $out_write
    close $err_write
    set stdout [read $out_read]
    set stderr [read $err_read]
    close $out_read
    close $err_read

    set code 0
    if {$failed} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            return -code error $message
        }
        set code [lindex $error_code 2]
    }
    return [dict create code $code stdout $stdout stderr $stderr]
}

proc input {name} {
    global cases
    file join $cases $name
}

# Compare the printed figures with expected values
# Each check is a name, a value and a tolerance, absolute or in percent (1%).
proc expect_figures {result checks} {
    set problems {}
    if {[dict get $result code] != 0} {
        return [list "exit code [dict get $result code]: [string trim [dict get $result stderr]]"]
    }
    set figures [dict create]
    foreach line [split [string trim [dict get $result stdout]] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend problems "bad line '$line'"
            continue
        }
        dict set figures $name $value
    }
    foreach {name expected tolerance} $checks {
        if {![dict exists $figures $name]} {
            lappend problems "no $name"
            continue
        }
        set value [dict get $figures $name]
        if {[string match *% $tolerance]} {
            set tolerance [expr {abs($expected) * [string trimright $tolerance %] / 100.0}]
        }
        if {!(abs($value - $expected) <= $tolerance)} {
            lappend problems "$name = $value, expected $expected +- $tolerance"
        }
    }
    return $problems
}

# Check a run failed cleanly, with a message and no figure
proc expect_failure {result} {
    set problems {}
    if {[dict get $result code] == 0} {
        lappend problems "exit code 0"
    }
    if {[string trim [dict get $result stdout]] ne ""} {
        lappend problems "printed '[string trim [dict get $result stdout]]'"
    }
    if {[string trim [dict get $result stderr]] eq ""} {
        lappend problems "no message on stderr"
    }
    return $problems
}

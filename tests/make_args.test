# Make variable and run wrapper tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [file join [file dirname $tests_dir] build make-args-test]
file delete -force $folder
file mkdir $folder

# Expect a clean pass with nothing printed
proc expect_quiet {result} {
    set problems {}
    if {[dict get $result code] != 0} {
        lappend problems "exit code [dict get $result code]: [string trim [dict get $result stderr]]"
    }
    if {[string trim [dict get $result stdout]] ne ""} {
        lappend problems "printed '[string trim [dict get $result stdout]]'"
    }
    return $problems
}

test args-1.1 {skews of the specification and beyond it pass} -body {
    concat [expect_quiet [run ../check_args.tcl skew -15 skew 0 skew 15 skew 40 skew -2.5]]
} -result {}

test args-1.2 {a skew that is not a number fails} -body {
    expect_failure [run ../check_args.tcl skew abc]
} -result {}

test args-1.3 {a skew that removes or doubles the capacitor fails} -body {
    concat [expect_failure [run ../check_args.tcl skew -100]] [expect_failure [run ../check_args.tcl skew 100]]
} -result {}

test args-1.4 {every corner of the limits passes} -body {
    expect_quiet [run ../check_args.tcl corner tt corner ss_cold corner ss_hot corner ff_cold corner ff_hot]
} -result {}

test args-1.5 {an unknown corner fails} -body {
    expect_failure [run ../check_args.tcl corner nokit]
} -result {}

test args-1.6 {light from 0 to 1 nA passes, negative or garbled light fails} -body {
    concat [expect_quiet [run ../check_args.tcl light 0 light 20e-12 light 1e-9]] \
        [expect_failure [run ../check_args.tcl light -1]] \
        [expect_failure [run ../check_args.tcl light 2x]]
} -result {}

test args-1.7 {an odd argument list fails} -body {
    expect_failure [run ../check_args.tcl skew]
} -result {}

test progress-1.1 {a search that ends inside the range passes, and the folder is named} -body {
    set target [file join $folder inside]
    set result [run ../progress.tcl $target sh -c "mkdir -p $target; echo 'channel tt: code=11.0, code_at_limit=0.0, gain=1'"]
    set problems {}
    if {[dict get $result code] != 0} {
        lappend problems "exit code [dict get $result code]"
    }
    if {![string match "*code=11.0*results in $target*" [dict get $result stdout]]} {
        lappend problems "stdout '[dict get $result stdout]'"
    }
    set problems
} -result {}

test progress-1.2 {a search that ends on code 0 or 31 fails with a message} -body {
    set problems {}
    foreach code {0.0 31.0} {
        set target [file join $folder end$code]
        set result [run ../progress.tcl $target sh -c "mkdir -p $target; echo 'channel tt: code=$code, code_at_limit=1.0, gain=1'"]
        if {[dict get $result code] == 0} {
            lappend problems "code $code: exit code 0"
        }
        if {![string match "*end of the trim range*" [dict get $result stderr]]} {
            lappend problems "code $code: stderr '[dict get $result stderr]'"
        }
    }
    set problems
} -result {}

test progress-1.3 {a folder that exists already is refused, and left as it was} -body {
    set target [file join $folder kept]
    file mkdir $target
    set channel [open [file join $target result.txt] w]
    puts $channel "earlier result"
    close $channel
    set result [run ../progress.tcl $target sh -c "echo code=11.0"]
    concat [expect_failure $result] [expr {[file exists [file join $target result.txt]] ? "" : "result removed"}]
} -result {}

test progress-1.4 {a failing command fails} -body {
    set target [file join $folder failing]
    set result [run ../progress.tcl $target sh -c "exit 3"]
    expr {[dict get $result code] == 0 ? "exit code 0" : ""}
} -result {}

cleanupTests

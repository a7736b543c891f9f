# Model driver tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set root [file dirname $tests_dir]
set folder [file join $root build model-test]
file mkdir $folder

# Run a model driver and keep its exit code, stdout and stderr
proc run_driver {script args} {
    global root
    set failed [catch {
        exec [info nameofexecutable] [file join $root model $script] {*}$args \
            2> [file join $::folder stderr.txt]
    } stdout options]
    set channel [open [file join $::folder stderr.txt] r]
    set stderr [read $channel]
    close $channel
    set code 0
    if {$failed} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            return -code error $stdout
        }
        set code [lindex $error_code 2]
        set stdout ""
    }
    return [dict create code $code stdout $stdout stderr $stderr]
}

# Write a copy of the typical parameters with lines dropped and lines added
proc params_with {name drop add} {
    global cases folder
    set channel [open [file join $cases model_tt.params] r]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {$drop eq "" || ![string match "$drop *" $line]} {
            lappend lines $line
        }
    }
    close $channel
    set path [file join $folder $name]
    set channel [open $path w]
    puts $channel [join [concat $lines $add] \n]
    close $channel
    return $path
}

set typical [input model_tt.params]
set out [file join $folder run]

test model-1.1 {typical parameters calibrate near code 11 within 1 % of 10 mV/pA} -body {
    set result [run_driver run_model.tcl $typical --out $out]
    set checks {code 11 1 gain_mv_pa 10 0.1 t_int_us 100 0.001 cal_time_us 123.5 0.001}
    concat [expect_figures $result $checks]
} -result {}

test model-1.2 {a larger fixed capacitor ends on a lower code} -body {
    set result [run_driver run_model.tcl $typical --out $out --cf-skew 15]
    concat [expect_figures $result {code 6 0}]
} -result {}

test model-2.1 {missing parameter fails} -body {
    set path [params_with missing.params g_sf {}]
    expect_failure [run_driver run_model.tcl $path --out $out]
} -result {}

test model-2.2 {unknown parameter fails} -body {
    set path [params_with unknown.params "" {nokit_gain 3}]
    expect_failure [run_driver run_model.tcl $path --out $out]
} -result {}

test model-2.3 {garbled value fails} -body {
    set path [params_with garbled.params vref {vref 0.2x}]
    expect_failure [run_driver run_model.tcl $path --out $out]
} -result {}

test model-2.4 {repeated parameter fails} -body {
    set path [params_with twice.params "" {vref 0.3}]
    expect_failure [run_driver run_model.tcl $path --out $out]
} -result {}

test model-2.5 {missing parameter file fails} -body {
    expect_failure [run_driver run_model.tcl [file join $folder none.params] --out $out]
} -result {}

test model-2.6 {no output folder fails} -body {
    expect_failure [run_driver run_model.tcl $typical]
} -result {}

test model-3.1 {frame with an unknown sigma fails} -body {
    set path [file join $folder bad.sigmas]
    set channel [open $path w]
    puts $channel "sigma_c_unit 0.01\nsigma_i_cal 0.002\nsigma_nokit 1e-3"
    close $channel
    expect_failure [run_driver run_frame.tcl $typical $path --out $out]
} -result {}

test model-4.1 {VREF window of the typical parameters holds the fixture's VREF} -body {
    set result [run_driver vref_window.tcl $typical --out $out --from 0.300 --to 0.312 --step 0.003]
    set problems {}
    if {[dict get $result code] != 0} {
        lappend problems "exit code [dict get $result code]"
    }
    if {![regexp -line {^vref 0\.3030 V: worst \S+ % .*model_tt/0:11 } [dict get $result stdout]]} {
        lappend problems "no code 11 at 0.303 V and cf_skew 0"
    }
    if {![regexp -line {^within 1\.5 % from (\S+) to (\S+) V$} [dict get $result stdout] -> low high]
            || $low > 0.303 || $high < 0.303} {
        lappend problems "0.303 V not inside the window"
    }
    set problems
} -result {}

test model-4.2 {a limit that no VREF meets fails} -body {
    expect_failure [run_driver vref_window.tcl $typical --out $out --from 0.305 --to 0.309 --step 0.002 --limit 0.01]
} -result {}

test model-4.3 {parameters without vref fail} -body {
    set path [params_with novref.params vref {}]
    expect_failure [run_driver vref_window.tcl $path --out $out]
} -result {}

test model-4.4 {a step of zero fails} -body {
    expect_failure [run_driver vref_window.tcl $typical --out $out --step 0]
} -result {}

cleanupTests

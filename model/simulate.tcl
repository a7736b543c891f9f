# BETSI model compile and run helpers

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {
        rtl/betsi_ctrl.sv
        model/betsi_value_file.sv
        model/betsi_params.sv
        model/betsi_cal_source.sv
        model/betsi_ctia.sv
        model/betsi_cds.sv
        model/betsi_follower.sv
        model/betsi_comparator.sv
        model/betsi_channel_model.sv
        model/betsi_sequence.sv
    }
}

# Report, stop and read options as the measurement scripts do
source [file join $model::root benches meas table.tcl]
interp alias {} model::fail {} meas::fail
interp alias {} model::note {} meas::note
interp alias {} model::options {} meas::options

# Check a number given on the command line
proc model::number {text option} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        fail "$option must be a number, not '$text'"
    }
    return $text
}

proc model::readable {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read the $what $path"
    }
    return [file normalize $path]
}

# Make the output folder, which must lie outside the sources
proc model::output_folder {path} {
    variable root
    if {$path eq ""} {
        fail "--out FOLDER is required"
    }
    set path [file normalize $path]
    foreach folder {model rtl tests benches signoff top cells doc layout} {
        set source [file join $root $folder]
        if {$path eq $source || [string first "$source/" $path] == 0} {
            fail "$path is inside the sources; give a folder under build/ or elsewhere"
        }
    }
    file mkdir $path
    return $path
}

# Compile a top from sources named from the project's root
proc model::compile {top image sources} {
    variable root
    set files {}
    foreach source $sources {
        lappend files [file join $root $source]
    }
    note "compiling $top"
    if {[catch {exec iverilog -g2012 -o $image -s $top {*}$files 2>@1} message]} {
        fail "iverilog failed on $top: $message"
    }
    if {![file isfile $image]} {
        fail "iverilog wrote no $image"
    }
}

# Run a compiled image, pass its progress to stderr and keep every line in a log
proc model::simulate {image plusargs log} {
    set command [list vvp -n $image {*}$plusargs]
    if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
        fail "cannot start vvp: $channel"
    }
    set lines {}
    set log_channel [open $log w]
    while {[gets $channel line] >= 0} {
        puts $log_channel $line
        lappend lines $line
        if {![regexp {^\w+ = \S+$} $line]} {
            puts stderr "  $line"
        }
    }
    close $log_channel
    if {[catch {close $channel} message]} {
        fail "vvp failed on [file tail $image]: [string trim $message]; see $log"
    }
    return $lines
}

# Pick the named figures from the printed lines; each must be there once, as a number
proc model::figures {lines names} {
    set found [dict create]
    foreach line $lines {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && $name in $names} {
            if {[dict exists $found $name]} {
                fail "$name printed twice"
            }
            dict set found $name [number $value $name]
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "no $name in the output"
        }
    }
    return $found
}

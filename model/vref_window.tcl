#!/usr/bin/env tclsh
# VREF window of the search on the model

source [file join [file dirname [file normalize [info script]]] simulate.tcl]

set usage "usage: tclsh model/vref_window.tcl PARAMS ... --out FOLDER\
    \[--from V\] \[--to V\] \[--step V\] \[--limit PCT\] \[--light A\]"
lassign [model::options $argv {--out --from --to --step --limit --light}] options files
if {![llength $files]} {
    model::fail $usage
}
set folder ""
if {[dict exists $options --out]} {
    set folder [dict get $options --out]
}
set folder [model::output_folder $folder]
foreach {option name value} {--from from 0.295 --to to 0.320 --step step 0.001 --limit limit 1.5 --light light 0} {
    if {[dict exists $options $option]} {
        set value [model::number [dict get $options $option] $option]
    }
    set $name $value
}
if {$step <= 0 || $to < $from} {
    model::fail "--step must be positive and --to at least --from"
}

# Read each corner's parameters, which must all give vref once, and name the corner by its file
# or, for a model bench's model.params, by its run folder
set corners {}
foreach path $files {
    set path [model::readable $path "parameter file"]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -all -line {^vref\s} $text] != 1} {
        model::fail "$path must give vref exactly once"
    }
    set name [file rootname [file tail $path]]
    if {$name eq "model"} {
        set name [file tail [file dirname $path]]
    }
    lappend corners $name $text
}

# Compile the model once
set image [file join $folder betsi_model.vvp]
model::compile betsi_model_tb $image [concat $model::sources model/betsi_model_tb.sv]

# Run every corner and skew at each VREF, with the worst gain error of each VREF
model::note "[llength $files] parameter files, three skews, VREF from $from to $to V"
set names {code gain_error_signed_pct}
set count [expr {int(round(($to - $from) / $step))}]
set inside {}
for {set index 0} {$index <= $count} {incr index} {
    set vref [format %.4f [expr {$from + $index * $step}]]
    set worst 0.0
    set where ""
    set points {}
    foreach {name text} $corners {
        set copy [file join $folder ${name}_$vref.params]
        set channel [open $copy w]
        puts -nonewline $channel [regsub -line {^vref\s.*$} $text "vref $vref"]
        close $channel
        foreach skew {-15 0 15} {
            set log [file join $folder ${name}_${vref}_$skew.log]
            set lines [model::simulate $image [list +params=$copy +cf_skew=$skew +light=$light] $log]
            set figures [model::figures $lines $names]
            set error [dict get $figures gain_error_signed_pct]
            lappend points "$name/$skew:[expr {int([dict get $figures code])}]"
            if {abs($error) > $worst} {
                set worst [expr {abs($error)}]
                set where "$name, cf_skew $skew"
            }
        }
    }
    puts [format "vref %s V: worst %.2f %% (%s)  %s" $vref $worst $where [join $points " "]]
    lappend inside [expr {$worst <= $limit}] $vref
}

# Report each unbroken VREF range over which every point is within the limit
set ranges {}
set previous 0
foreach {good vref} $inside {
    if {$good && !$previous} {
        lappend ranges $vref $vref
    } elseif {$good} {
        lset ranges end $vref
    }
    set previous $good
}
if {![llength $ranges]} {
    puts "no VREF from $from to $to V keeps every point within $limit %"
    exit 1
}
foreach {low high} $ranges {
    puts "within $limit % from $low to $high V"
}

#!/usr/bin/env tclsh
# BETSI model against the transistors

source [file join [file dirname [file normalize [info script]]] fit.tcl]

measure_parameters

# the whole channel on transistors, at the nominal fixed capacitor
meas::note "$corner: whole channel, calibration and integration"
set text [simulate channel [write_deck [file join $here channel.sp] channel "cf_skew=0"]]
set transistor_code [value $text code channel]
set transistor_gain [value $text gain_mv_pa channel]

# write the parameters, then calibrate and integrate in the model
set params [file join $folder model.params]
write_parameters $params
meas::note "$corner: model, calibration and integration"
if {[catch {exec tclsh [file join $root model run_model.tcl] $params --out [file join $folder model] 2>@ stderr} text]} {
    meas::fail "model failed: $text"
}
set model_code [value $text code model]
set model_gain [value $text gain_mv_pa model]

# report
report_parameters
puts [format "transistor code %d, gain %.4f mV/pA (channel deck, this corner)" \
    [expr {int($transistor_code)}] $transistor_gain]
puts [format "model code %d, gain %.4f mV/pA (model fed by the runs above)" \
    [expr {int($model_code)}] $model_gain]
puts "transistor_code = $transistor_code"
puts "model_code = $model_code"
puts "transistor_gain_mv_pa = $transistor_gain"
puts "model_gain_mv_pa = $model_gain"
puts [format "error_pct = %.4f" [expr {abs($model_gain / $transistor_gain - 1) * 100}]]

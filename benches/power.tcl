#!/usr/bin/env tclsh
# BETSI power of both supplies during integration: the whole channel with its logic in
# d_cosim, plus the logic's own supply on the kit's stdcell transistors

source [file join [file dirname [file normalize [info script]]] fit.tcl]

# the channel: analog blocks, level shifters and the input buffers on transistors
meas::note "$corner: whole channel, calibration and integration"
set text [simulate channel [write_deck [file join $here power.sp] channel "cf_skew=0"]]
set power_channel [value $text power_channel_uw channel]
set power_vdd [value $text power_vdd_uw channel]
set power_vlogic [value $text power_vlogic_uw channel]

# the logic: synthesised onto the kit's cells, then written as a subcircuit of them
meas::note "$corner: control logic synthesised and run on the kit's stdcell transistors"
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set liberty [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]
set cells [file join $kit spice sg13g2_stdcell.spice]
set gates [file join $folder betsi_ctrl_gates.v]
set script [join [list \
    "read_slang [file join $root rtl betsi_ctrl.sv]" \
    "synth -top betsi_ctrl -flatten" \
    "dfflibmap -liberty $liberty" \
    "abc -liberty $liberty" \
    "opt_clean -purge" \
    "stat -liberty $liberty" \
    "write_verilog -noattr -noexpr -nohex -nodec $gates"] "; "]
if {[catch {exec yosys -p $script > [file join $folder synth.log] 2>@1} message]} {
    meas::fail "synthesis failed: $message; see [file join $folder synth.log]"
}
set subckt [file join $folder betsi_ctrl_gates.spice]
if {[catch {exec tclsh [file join $here gates_to_spice.tcl] $gates $cells betsi_ctrl $subckt 2>@1} message]} {
    meas::fail "gates_to_spice failed: $message"
}

lassign [deck_parts [file join $here power_logic.sp]] title body
set text [generated_run logic $title $env(SIGNOFF_HEADER) \
    ".include \"$cells\"\n.include \"$subckt\"\n$body"]
set power_logic [value $text power_logic_uw logic]

puts [format "channel: %.4g uW from VDD, %.4g uW from VLOGIC (power.sp, logic in d_cosim)" \
    $power_vdd $power_vlogic]
puts [format "logic: %.4g uW from its own VLOGIC (power_logic.sp, synthesised cells on transistors)" \
    $power_logic]
puts "power_vdd_uw = $power_vdd"
puts "power_vlogic_uw = $power_vlogic"
puts "power_logic_uw = $power_logic"
puts [format "power_uw = %.6g" [expr {$power_channel + $power_logic}]]
